okaloop dc40: 128-cycle DC averages at +-50% of full scale and integrator swing, 40 MHz mode
.param period=25n halfmode=0 trim=6 release_time=0.1u
.include $ROOT/benches/modulator.inc

* zero input until the integrators are free (1.09 us at the latest, ss), ramp to +50% FS over
* 16 cycles, settle 4, average 128,
* ramp to -50% FS over 24 cycles, settle 4, average 128
Vinp input_p 0 pwl(0 0.8 1.2u 0.8 1.6u 1.0 4.9u 1.0 5.5u 0.6)
Vinn input_n 0 pwl(0 0.8 1.2u 0.8 1.6u 0.6 4.9u 0.6 5.5u 1.0)

.control
set num_threads=1
tran 25n 8.8u 0 4n

* largest integrator output from power-down release on
let released = time ge 0.1u
let swing1 = vecmax(released * abs(v(xdut.x1p) - v(xdut.x1n)))
let swing2 = vecmax(released * abs(v(xdut.x2p) - v(xdut.x2n)))
let swing = max(swing1, swing2)
let x1_swing = released * abs(v(xdut.x1p) - v(xdut.x1n))
let x2_swing = released * abs(v(xdut.x2p) - v(xdut.x2n))
meas tran x1_peak max x1_swing
meas tran x2_peak max x2_swing
echo "swing_v = $&swing"

* the code in the middle of each output period: d changes half a period after each multiple of it
let supply = v(vdd)[0]
set supply_volts = "$&supply"
linearize v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
let ones = (v(d0) + v(d1) + v(d2) + v(d3) + v(d4) + v(d5) + v(d6)) / $supply_volts
let value = (2 * floor(ones + 0.5) - 7) / 7

* windows start 4 cycles after each ramp: samples 68 to 195 and 224 to 351
let high = mean(value[68,195])
let low = mean(value[224,351])
let error = 100 * max(abs(high - 0.5), abs(low + 0.5))
echo "average at +50% FS: $&high, at -50% FS: $&low (fraction of FS)"
echo "error_pct = $&error"
.endc
.end
