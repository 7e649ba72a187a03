okaloop dc20: 128-cycle DC averages at +-50% of full scale and integrator swing, 20 MHz mode
.param period=50n halfmode=1 trim=6 release_time=0.1u
.include $ROOT/benches/modulator.inc

* zero input from release, ramp to +50% FS over 32 cycles, settle 32, average 128,
* ramp to -50% FS over 32 cycles, settle 32, average 128
Vinp input_p 0 pwl(0 0.8 1.5u 0.8 3.1u 1.0 11.1u 1.0 12.7u 0.6)
Vinn input_n 0 pwl(0 0.8 1.5u 0.8 3.1u 0.6 11.1u 0.6 12.7u 1.0)

.control
set num_threads=1
tran 0.4n 20.75u 0 4n

* largest integrator output over the whole run
let swing1 = vecmax(abs(v(xdut.x1p) - v(xdut.x1n)))
let swing2 = vecmax(abs(v(xdut.x2p) - v(xdut.x2n)))
let swing = max(swing1, swing2)

* sample the code in the middle of each output period
let ones = (v(d0) + v(d1) + v(d2) + v(d3) + v(d4) + v(d5) + v(d6)) / v(vdd)
linearize ones
let value = (2 * round(ones) - 7) / 7

* windows start 64 cycles into each level: samples 94 to 221 and 286 to 413
let high = mean(value[94,221])
let low = mean(value[286,413])
let error_high = 100 * abs(high - 0.5)
let error_low = 100 * abs(low + 0.5)
let error = max(error_high, error_low)

echo "average at +50% FS: $&high, at -50% FS: $&low (fraction of FS)"
echo "error_pct = $&error"
echo "swing_v = $&swing"
.endc
.end
