okaloop xfer40: 128-cycle DC averages at five levels from -70% to +70% of full scale, 40 MHz mode
.param period=25n halfmode=0 trim=6 release_time=0.1u
.include $ROOT/benches/modulator.inc

* each level: ramp over 16 cycles, settle 4, average 128
Vinp input_p 0 pwl(0 0.8 0.8u 0.8 1.2u 0.52 4.5u 0.52 4.9u 0.66 8.2u 0.66 8.6u 0.8
+ 11.9u 0.8 12.3u 0.94 15.6u 0.94 16.0u 1.08)
Vinn input_n 0 pwl(0 0.8 0.8u 0.8 1.2u 1.08 4.5u 1.08 4.9u 0.94 8.2u 0.94 8.6u 0.8
+ 11.9u 0.8 12.3u 0.66 15.6u 0.66 16.0u 0.52)

.control
set num_threads=1
tran 25n 19.325u 0 4n

* the code in the middle of each output period
let supply = v(vdd)[0]
set supply_volts = "$&supply"
linearize v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
let ones = (v(d0) + v(d1) + v(d2) + v(d3) + v(d4) + v(d5) + v(d6)) / $supply_volts
let value = (2 * floor(ones + 0.5) - 7) / 7

* windows start 4 cycles after each ramp
let level1 = mean(value[52,179])
let level2 = mean(value[200,327])
let level3 = mean(value[348,475])
let level4 = mean(value[496,623])
let level5 = mean(value[644,771])
let error = 100 * max(max(max(abs(level1 + 0.7), abs(level2 + 0.35)), max(abs(level3), abs(level4 - 0.35))), abs(level5 - 0.7))
echo "averages at -70, -35, 0, +35, +70% FS: $&level1 $&level2 $&level3 $&level4 $&level5"
echo "error_pct = $&error"
.endc
.end
