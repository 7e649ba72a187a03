okaloop xfer20: 128-cycle DC averages at five levels from -70% to +70% of full scale, 20 MHz mode
.param period=50n halfmode=1 trim=6 release_time=0.1u
.include $ROOT/benches/modulator.inc

* from 1.2 us, once the integrators are free; each level: ramp over 16 cycles, settle 4, average 128
Vinp input_p 0 pwl(0 0.8 1.2u 0.8 2.0u 0.52 8.6u 0.52 9.4u 0.66 16.0u 0.66 16.8u 0.8
+ 23.4u 0.8 24.2u 0.94 30.8u 0.94 31.6u 1.08)
Vinn input_n 0 pwl(0 0.8 1.2u 0.8 2.0u 1.08 8.6u 1.08 9.4u 0.94 16.0u 0.94 16.8u 0.8
+ 23.4u 0.8 24.2u 0.66 30.8u 0.66 31.6u 0.52)

.control
set num_threads=1
tran 50n 38.25u 0 8n

* the code in the middle of each output period
let supply = v(vdd)[0]
set supply_volts = "$&supply"
linearize v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
let ones = (v(d0) + v(d1) + v(d2) + v(d3) + v(d4) + v(d5) + v(d6)) / $supply_volts
let value = (2 * floor(ones + 0.5) - 7) / 7

* windows start 4 cycles after each ramp
let level1 = mean(value[44,171])
let level2 = mean(value[192,319])
let level3 = mean(value[340,467])
let level4 = mean(value[488,615])
let level5 = mean(value[636,763])
let error = 100 * max(max(max(abs(level1 + 0.7), abs(level2 + 0.35)), max(abs(level3), abs(level4 - 0.35))), abs(level5 - 0.7))
echo "averages at -70, -35, 0, +35, +70% FS: $&level1 $&level2 $&level3 $&level4 $&level5"
echo "error_pct = $&error"
.endc
.end
