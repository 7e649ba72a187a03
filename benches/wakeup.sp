okaloop wakeup: power-down release to a settled 32-cycle average at zero input, 40 MHz mode
.param period=25n halfmode=0 trim=6 release_time=0.1u
.include $ROOT/benches/modulator.inc

* zero differential input through matched source resistors
Vinp input_p 0 0.8
Vinn input_n 0 0.8

.control
set num_threads=1
save v(xdut.ready)
+ @m.xdut.xdac1.xu0.xpa1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac1.xu0.xpa2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xdac1.xu0.xpb1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac1.xu0.xpb2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xdac1.xu0.xna1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdac1.xu0.xna2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xdac1.xu0.xnb1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdac1.xu0.xnb2.msky130_fd_pr__nfet_01v8[id]
tran 25n 5.3u 0 4n

* ready must rise after release
let ready_at = -1
meas tran ready_at when v(xdut.ready)=0.9 rise=1 from=0.1u
set ready_time = "$&ready_at"

* DAC1 current: the cells of one unit, which share every bias line with the other six
let cells = abs(@m.xdut.xdac1.xu0.xpa1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xdac1.xu0.xpa2.msky130_fd_pr__pfet_01v8[id])
let cells = cells + abs(@m.xdut.xdac1.xu0.xpb1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xdac1.xu0.xpb2.msky130_fd_pr__pfet_01v8[id])
let cells = cells + abs(@m.xdut.xdac1.xu0.xna1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xdac1.xu0.xna2.msky130_fd_pr__nfet_01v8[id])
let cells = cells + abs(@m.xdut.xdac1.xu0.xnb1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xdac1.xu0.xnb2.msky130_fd_pr__nfet_01v8[id])

* one code a period, read half a period after the registers change; the DAC current likewise
let supply = v(vdd)[0]
set supply_volts = "$&supply"
linearize v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) cells
let ones = (v(d0) + v(d1) + v(d2) + v(d3) + v(d4) + v(d5) + v(d6)) / $supply_volts
let code = floor(ones + 0.5)
let value = (2 * code - 7) / 7
let count = length(value)

* final values over the 128 cycles after the 2 us mark: an even count, so a period-2 or period-4
* pattern at zero input averages to exactly zero
let release = 4
let first_final = 84
let last_final = first_final + 127
let final = mean(value[first_final, last_final])
let final_current = mean(cells[first_final, last_final])

* a live modulator at zero input alternates codes 3 and 4 and averages near zero
let threes = 0
let fours = 0
let index = first_final
while index le last_final
  if code[index] = 3
    let threes = threes + 1
  end
  if code[index] = 4
    let fours = fours + 1
  end
  let index = index + 1
end
let alive = (threes ge 32) * (fours ge 32) * (abs(final) le 0.01)

* last 32-cycle window whose average lies more than 1% FS from the final value
let last_bad = release
let index = release + 31
while index < count
  if abs(mean(value[index - 31, index]) - final) > 0.01
    let last_bad = index
  end
  let index = index + 1
end

* the DAC1 current must already be within 1% of final where that window starts
let last_current = release
let index = release
while index < count
  if abs(cells[index] / final_current - 1) > 0.01
    let last_current = index
  end
  let index = index + 1
end
let last_bad = max(last_bad, last_current + 31)

let settle = (last_bad + 1 - release) * 25e-3
let ready_at = $ready_time
let ready_us = (ready_at - 0.1u) * 1e6
let current_ua = final_current * 1e6
echo "final average $&final (fraction of FS), codes 3 and 4: $&threes and $&fours of 128"
echo "DAC1 unit current $&current_ua uA, last outside 1% at sample $&last_current; last window outside 1% ends at sample $&last_bad"
wrdata wakeup_codes.txt value
if ready_at > 0
  echo "ready_us = $&ready_us"
end
if alive = 1 & ready_at > 0
  echo "settle_us = $&settle"
end
.endc
.end
