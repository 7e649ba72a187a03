okaloop dc20: 128-cycle DC averages at +-50% of full scale and integrator swing, 20 MHz mode
.param period=50n halfmode=1 trim=6 release_time=0.1u
.include $ROOT/benches/modulator.inc

* zero input until the integrators are free (1.28 us at the latest, ss), ramp to +50% FS over
* 16 cycles, settle 4, average 128,
* ramp to -50% FS over 24 cycles, settle 4, average 128
Vinp input_p 0 pwl(0 0.8 1.4u 0.8 2.2u 1.0 8.8u 1.0 10.0u 0.6)
Vinn input_n 0 pwl(0 0.8 1.4u 0.8 2.2u 0.6 8.8u 0.6 10.0u 1.0)

.control
set num_threads=1
tran 50n 16.8u 0 8n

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

* windows start 4 cycles after each ramp: samples 48 to 175 and 204 to 331
let high = mean(value[48,175])
let low = mean(value[204,331])
let error = 100 * max(abs(high - 0.5), abs(low + 0.5))
echo "average at +50% FS: $&high, at -50% FS: $&low (fraction of FS)"
echo "error_pct = $&error"
.endc
.end
