okaloop xfer20: 128-cycle DC averages at five levels from -70% to +70% of full scale, 20 MHz mode
.param period=50n halfmode=1 trim=6 release_time=0.1u
.include $ROOT/benches/modulator.inc

* each level: ramp over 32 cycles, settle 32, average 128
Vinp input_p 0 pwl(0 0.8 1.5u 0.8 3.1u 0.52 11.1u 0.52 12.7u 0.66 20.7u 0.66 22.3u 0.8
+ 30.3u 0.8 31.9u 0.94 39.9u 0.94 41.5u 1.08)
Vinn input_n 0 pwl(0 0.8 1.5u 0.8 3.1u 1.08 11.1u 1.08 12.7u 0.94 20.7u 0.94 22.3u 0.8
+ 30.3u 0.8 31.9u 0.66 39.9u 0.66 41.5u 0.52)

.control
set num_threads=1
tran 0.4n 49.55u 0 4n

let ones = (v(d0) + v(d1) + v(d2) + v(d3) + v(d4) + v(d5) + v(d6)) / v(vdd)
linearize ones
let value = (2 * round(ones) - 7) / 7

* windows start 64 cycles into each level
let level1 = mean(value[94,221])
let level2 = mean(value[286,413])
let level3 = mean(value[478,605])
let level4 = mean(value[670,797])
let level5 = mean(value[862,989])
let error = 100 * max(max(max(abs(level1 + 0.7), abs(level2 + 0.35)), max(abs(level3), abs(level4 - 0.35))), abs(level5 - 0.7))

echo "averages at -70, -35, 0, +35, +70% FS: $&level1 $&level2 $&level3 $&level4 $&level5"
echo "error_pct = $&error"
.endc
.end
