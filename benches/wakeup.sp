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

* x1 on the falling edges that bound the final record (records 84 to 211)
meas tran x1p_final_start find v(xdut.x1p) at=2.0875u
meas tran x1n_final_start find v(xdut.x1n) at=2.0875u
meas tran x1p_final_end find v(xdut.x1p) at=5.2875u
meas tran x1n_final_end find v(xdut.x1n) at=5.2875u
let x1_final_start = x1p_final_start - x1n_final_start
let x1_final_end = x1p_final_end - x1n_final_end

* x2 at each rising edge of the clk pin within the final record, where the comparators decide.
* Their averaging arms pass x2 on to the latch about 1.5 to 1.8 ns late, so a decision near a
* threshold can differ from the sign that x2 shows here by about 10 mV.
let supply = v(vdd)[0]
set supply_volts = "$&supply"
let vhalf = supply / 2
set half_volts = "$&vhalf"
let x2 = v(xdut.x2p) - v(xdut.x2n)
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2_edge_high = -1e3
let x2_edge_low = 1e3
let x2_edge_sum = 0
let x2_edges = 0
let edge = 84
while edge le 211
  let edge_start = (edge - 0.25) * 25e-9
  set edge_start_text = "$&edge_start"
  let x2_at_edge = 1e3
  meas tran x2_at_edge find x2 when v(clk)=$half_volts rise=1 td=$edge_start_text
  if x2_at_edge < 1e2
    let x2_edge_high = max(x2_edge_high, x2_at_edge)
    let x2_edge_low = min(x2_edge_low, x2_at_edge)
    let x2_edge_sum = x2_edge_sum + x2_at_edge
    let x2_edges = x2_edges + 1
  end
  let edge = edge + 1
end
meas tran x1_mean avg x1 from=2.0875u to=5.2875u
meas tran x2_mean avg x2 from=2.0875u to=5.2875u

let x1_final_change = x1_final_end - x1_final_start
let x1_mean_mv = x1_mean * 1e3
let x2_mean_mv = x2_mean * 1e3
let x2_edge_mean_mv = x2_edge_sum / max(x2_edges, 1) * 1e3

* idle margin: x2 at the deciding edges against the +-0.2 V thresholds, the worse sign
let idle_margin = min(0.2 - x2_edge_high, x2_edge_low + 0.2) * 1e3
echo "x1_final_change_v = $&x1_final_change"
echo "x1_mean_mv = $&x1_mean_mv"
echo "x2_mean_mv = $&x2_mean_mv"
if x2_edges = 128
  echo "x2_edge_max_v = $&x2_edge_high"
  echo "x2_edge_min_v = $&x2_edge_low"
  echo "x2_edge_mean_mv = $&x2_edge_mean_mv"
  echo "idle_margin_mv = $&idle_margin"
else
  echo "only $&x2_edges of 128 rising clk edges found in the final record: no idle margin"
end

* the tran plot's vectors are out of reach after linearize
set x1_final_change_text = "$&x1_final_change"

* one code a period, read half a period after the registers change; the DAC current likewise
linearize v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) cells v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
let ones = (v(d0) + v(d1) + v(d2) + v(d3) + v(d4) + v(d5) + v(d6)) / $supply_volts
let code = floor(ones + 0.5)
let value = (2 * code - 7) / 7
let count = length(value)

* final values over the 128 cycles after the 2 us mark: an even count, so a period-2 or period-4
* pattern at zero input averages to exactly zero
let release = 4
let first_final = 84
let last_final = first_final + 127
let final_codes = mean(value[first_final, last_final])

* The record's sum can miss a whole code unit, which moves its mean by 0.22% of FS: the final value
* is corrected for x1's change across the record (charge balance on C1, as in the DC benches).
let rc_over_period = $trim_rc_seconds / 25e-9
let final = final_codes + rc_over_period * $x1_final_change_text / (128 * 0.8)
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
echo "final average $&final_codes, corrected $&final (fraction of FS), codes 3 and 4: $&threes and $&fours of 128"
echo "final_value = $&final"
echo "DAC1 unit current $&current_ua uA, last outside 1% at sample $&last_current; last window outside 1% ends at sample $&last_bad"
wrdata wakeup_codes.txt value
let x1_sampled = v(xdut.x1p) - v(xdut.x1n)
let x2_sampled = v(xdut.x2p) - v(xdut.x2n)
wrdata wakeup_integrators.txt x1_sampled x2_sampled
if ready_at > 0
  echo "ready_us = $&ready_us"
end
if alive = 1 & ready_at > 0
  echo "settle_us = $&settle"
end
.endc
.end
