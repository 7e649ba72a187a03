okaloop retiming: reset, then clock to bit and bit_b delay on the falling edge
.include $ROOT/spice/retiming.spice

.option method=gear
.param period=25n tr=100p
Vsupply vdd 0 {vdd}
Vlow vss 0 0

* clock falls at 12.5 ns + k 25 ns; reset released at 30 ns
Vclk clk 0 pulse({vdd} 0 {period/2} {tr} {tr} {period/2-tr} {period})
Vreset reset_b 0 pwl(0 0 30n 0 {30n+tr} {vdd})

* inputs change on the rising edge, as from the comparators
Vq0 q0 0 pwl(0 0 50n 0 {50n+tr} {vdd} 100n {vdd} {100n+tr} 0)
Vq1 q1 0 pwl(0 0 50n 0 {50n+tr} {vdd} 150n {vdd} {150n+tr} 0)
Vq2 q2 0 pwl(0 0 50n 0 {50n+tr} {vdd})
Vq3 q3 0 pwl(0 0 75n 0 {75n+tr} {vdd})
Vq4 q4 0 pwl(0 {vdd} 100n {vdd} {100n+tr} 0)
Vq5 q5 0 0
Vq6 q6 0 pwl(0 {vdd} 50n {vdd} {50n+tr} 0 125n 0 {125n+tr} {vdd})

Xret q0 q1 q2 q3 q4 q5 q6 clk reset_b b0 b1 b2 b3 b4 b5 b6 c0 c1 c2 c3 c4 c5 c6 vdd vss retiming

* loads: switch gates of two DACs per bit line
Cb0 b0 0 20f
Cb1 b1 0 20f
Cb2 b2 0 20f
Cb3 b3 0 20f
Cb4 b4 0 20f
Cb5 b5 0 20f
Cb6 b6 0 20f
Cc0 c0 0 20f
Cc1 c1 0 20f
Cc2 c2 0 20f
Cc3 c3 0 20f
Cc4 c4 0 20f
Cc5 c5 0 20f
Cc6 c6 0 20f

.control
set num_threads=1
save vdd clk reset_b b0 c0 b6 c6 i(vsupply)
tran 10p 175n
meas tran vsupply avg v(vdd) from=0 to=175n
let half = vsupply/2

* reset holds code 3: bit 0 high, bit 6 low
meas tran reset_b0 min v(b0) from=5n to=29n
meas tran reset_b6 max v(b6) from=5n to=29n

* bit 0 (stored inverted) falls at the edge of 37.5 ns, rises at 62.5 ns and falls at 112.5 ns;
* bit 6 rises at 37.5 ns, falls at 62.5 ns and rises at 137.5 ns
let tr0 = -1
let tf0 = -1
let tf6 = -1
let tr6 = -1
meas tran tr0 trig v(clk) val=$&half fall=3 targ v(b0) val=$&half rise=1
meas tran tf0 trig v(clk) val=$&half fall=5 targ v(b0) val=$&half fall=2
meas tran tr6 trig v(clk) val=$&half fall=6 targ v(b6) val=$&half rise=2
meas tran tf6 trig v(clk) val=$&half fall=3 targ v(b6) val=$&half fall=1

* crossing skew, bit_b against bit, in each direction; a DAC pair switches alike both ways
* when bit_b leads a rising bit by as much as it trails a falling one
let s0r = -1
let s0f = -1
let s6r = -1
let s6f = -1
meas tran s0r trig v(b0) val=$&half rise=1 targ v(c0) val=$&half fall=1
meas tran s0f trig v(b0) val=$&half fall=2 targ v(c0) val=$&half rise=2
meas tran s6r trig v(b6) val=$&half rise=2 targ v(c6) val=$&half fall=2
meas tran s6f trig v(b6) val=$&half fall=1 targ v(c6) val=$&half rise=1
meas tran isupply avg i(vsupply) from=50n to=150n

let worst = max(max(tr0, tf0), max(tf6, tr6))
let least = min(min(tr0, tf0), min(tf6, tr6))
let clk_to_bit_ns = worst*1e9
let clk_to_bit_min_ns = least*1e9
let skew_ps = max(max(abs(s0r), abs(s0f)), max(abs(s6r), abs(s6f)))*1e12
let skew_asymmetry_ps = max(abs(s0r + s0f), abs(s6r + s6f))*1e12
let power_uw = -isupply*vsupply*1e6
echo "skews, bit 0 rise and fall, bit 6 rise and fall: $&s0r $&s0f $&s6r $&s6f"
if least > 0 & s0r > -1 & s0f > -1 & s6r > -1 & s6f > -1
  echo "clk_to_bit_ns = $&clk_to_bit_ns"
  echo "clk_to_bit_min_ns = $&clk_to_bit_min_ns"
  echo "bit_skew_ps = $&skew_ps"
  echo "bit_skew_asymmetry_ps = $&skew_asymmetry_ps"
end
echo "reset_bit0_min_v = $&reset_b0"
echo "reset_bit6_max_v = $&reset_b6"
echo "retiming_power_uw = $&power_uw"
.endc
.end
