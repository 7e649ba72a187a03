okaloop lf_ac: loop-filter response of the 20 MHz mode at f against the 40 MHz mode at 2f, input and DAC paths
.include $ROOT/spice/bias.spice
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/dac.spice

* supply and references through their source resistance
Vdd vdd 0 {vdd}
Vrefp refp_source 0 1.1
Rrefp refp_source vrefp 20
Crefp vrefp 0 20p
Vrefn refn_source 0 0.5
Rrefn refn_source vrefn 20
Crefn vrefn 0 20p

* static pins: 40 MHz mode, trim code 6, running, clock stopped low
Vhalf half 0 0
Vhalf_b half_b 0 {vdd}
Vpd pd 0 0
Vpd_b pd_b 0 {vdd}
Vhold hold 0 0
Vhold_b hold_b 0 {vdd}
Vclk clk 0 0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 {vdd}
Vtrim2 trim2 0 {vdd}
Vtrim3 trim3 0 0
Vtrim0_b trim0_b 0 {vdd}
Vtrim1_b trim1_b 0 0
Vtrim2_b trim2_b 0 0
Vtrim3_b trim3_b 0 {vdd}

* input: AC differential, 50 Ohm per side
Vinp input_p 0 dc 0.8 ac 0.5
Vinn input_n 0 dc 0.8 ac 0.5 180
Rinp input_p inp 50
Rinn input_n inn 50

* DAC code: three units high, three low and one at mid-rail, so the loop sits at zero without a
* quantizer; bit 3 steps from low to high for one period, a full two-unit step
Vhigh high_source 0 {vdd}
Rhigh high_source high 100
Rlow 0 low 100
Vmid mid_source 0 {vdd/2}
Rmid mid_source mid 100
Vstep step_source 0 pulse(0 {vdd} 0.5u 100p 100p 24.9n 100u)
Rstep step_source step 100
Vstep_b step_b_source 0 pulse({vdd} 0 0.5u 100p 100p 24.9n 100u)
Rstep_b step_b_source step_b 100

Xbias vrefp vrefn vcm ibias_op1 ibias_op2 ibias_quant iref_dac1 iref_dac2 ready ref_gate ref_gate pd pd_b vdd 0 bias

Xint1 inp inn vg1p vg1n x1p x1n x1p x1n vcm ibias_op1 half half_b pd pd_b hold hold_b
+ trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b vdd 0 integrator1
Xint2 x1p x1n vg2p vg2n x2p x2n x2p x2n vcm ibias_op2 half half_b pd pd_b hold hold_b
+ trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b vdd 0 integrator2

Xdac1 vg1n vg1p high high high step low low mid low low low step_b high high mid
+ iref_dac1 half half_b pd pd_b vdd 0 dac
Xdac2 vg2n vg2p high high high step low low mid low low low step_b high high mid
+ iref_dac2 half half_b pd pd_b vdd 0 dac

* the quantizer loads x2
Xquant x2p x2n vrefp vrefn clk q0 q1 q2 q3 q4 q5 q6 ibias_quant half half_b pd pd_b vdd 0 quantizer

* bench leak across each integrator sets the operating point; it scales with the mode like the loop
Rleak1p vg1p x1n 1Meg
Rleak1n vg1n x1p 1Meg
Rleak2p vg2p x2n 1Meg
Rleak2n vg2n x2p 1Meg

.control
set num_threads=1
op
let supply = v(vdd)
let half_supply = supply / 2
set supply_volts = "$&supply"
set half_volts = "$&half_supply"

* 40 MHz mode: input path by AC from fs/64 to fs/2, DAC path by a one-period step of bit 3
ac dec 10 625k 20Meg
let input40 = v(x2p) - v(x2n)
set ac40 = $curplot
tran 1n 2.1u 0 2n
linearize v(x2p) v(x2n)
let pulse40 = v(x2p) - v(x2n)
set tran40 = $curplot

* 20 MHz mode: every frequency and time scaled by two, the bench leak too
alter vhalf dc = $supply_volts
alter vhalf_b dc = 0
alter rleak1p = 2Meg
alter rleak1n = 2Meg
alter rleak2p = 2Meg
alter rleak2n = 2Meg
alter @vstep[pulse] = [ 0 $supply_volts 1u 100p 100p 49.9n 100u ]
alter @vstep_b[pulse] = [ $supply_volts 0 1u 100p 100p 49.9n 100u ]
ac dec 10 312.5k 10Meg
let input20 = v(x2p) - v(x2n)
set ac20 = $curplot
tran 2n 4.2u 0 4n
linearize v(x2p) v(x2n)
let pulse20 = v(x2p) - v(x2n)
let time20 = time

* input path: 20 MHz response at f against 40 MHz response at 2f
let gain_input = vecmax(abs(db({$ac20}.input20) - db({$ac40}.input40)))
let phase_input = vecmax(abs(cph({$ac20}.input20) - cph({$ac40}.input40))) * 180 / pi

* DAC path: transform of the step response over 64 periods from the step
let pulse40 = {$tran40}.pulse40
let time40 = {$tran40}.time
let step40 = time40[1] - time40[0]
let step20 = time20[1] - time20[0]
let base40 = pulse40[0.5u / step40 - 1]
let base20 = pulse20[1u / step20 - 1]
let in40 = (time40 ge 0.5u) * (time40 lt 2.1u)
let in20 = (time20 ge 1u) * (time20 lt 4.2u)
let gain_dac = 0
let phase_dac = 0
let k = 0
while k <= 15
  let w40 = 2 * pi * 40e6 / 64 * 32 ^ (k / 15)
  let w20 = w40 / 2
  let real40 = mean(in40 * (pulse40 - base40) * cos(w40 * (time40 - 0.5u))) * length(in40) * step40
  let imag40 = -mean(in40 * (pulse40 - base40) * sin(w40 * (time40 - 0.5u))) * length(in40) * step40
  let real20 = mean(in20 * (pulse20 - base20) * cos(w20 * (time20 - 1u))) * length(in20) * step20
  let imag20 = -mean(in20 * (pulse20 - base20) * sin(w20 * (time20 - 1u))) * length(in20) * step20
  * the 20 MHz response lasts twice as long, so its transform is twice the 40 MHz one
  let ratio_db = 10 * log10((real20 ^ 2 + imag20 ^ 2) / (4 * (real40 ^ 2 + imag40 ^ 2)))
  let angle = (atan(imag20 / real20) - atan(imag40 / real40)) * 180 / pi
  let angle = angle - 180 * floor((angle + 90) / 180)
  let f40 = w40 / (2 * pi)
  echo "DAC path at $&f40 Hz (40 MHz mode): $&ratio_db dB, $&angle deg"
  let gain_dac = max(gain_dac, abs(ratio_db))
  let phase_dac = max(phase_dac, abs(angle))
  let k = k + 1
end

let gain_error = max(gain_input, gain_dac)
let phase_error = max(phase_input, phase_dac)
echo "input path: $&gain_input dB, $&phase_input deg; DAC path: $&gain_dac dB, $&phase_dac deg"
echo "gain_err_db = $&gain_error"
echo "phase_err_deg = $&phase_error"
.endc
.end
