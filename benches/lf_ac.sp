okaloop lf_ac: loop-filter response of the 20 MHz mode at f against the 40 MHz mode at 2f, input and DAC paths
.param trim=6
.include $ROOT/spice/bias.spice
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/dac.spice
.include $ROOT/benches/trim.inc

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
Vtrim0 trim0 0 {vdd*floor(trim-2*floor(trim/2))}
Vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
Vtrim3 trim3 0 {vdd*floor(trim/8)}
Vtrim0_b trim0_b 0 {vdd-vdd*floor(trim-2*floor(trim/2))}
Vtrim1_b trim1_b 0 {vdd-vdd*(floor(trim/2)-2*floor(trim/4))}
Vtrim2_b trim2_b 0 {vdd-vdd*(floor(trim/4)-2*floor(trim/8))}
Vtrim3_b trim3_b 0 {vdd-vdd*floor(trim/8)}

* input: AC differential, 50 Ohm per side
Vinp input_p 0 dc 0.8 ac 0.5
Vinn input_n 0 dc 0.8 ac 0.5 180
Rinp input_p inp 50
Rinn input_n inn 50

* DAC code: three units high, three low and one at mid-rail, so the loop sits at zero without a
* quantizer; the DACs stay attached as the virtual grounds' load
Vhigh high_source 0 {vdd}
Rhigh high_source high 100
Rlow 0 low 100
Vmid mid_source 0 {vdd/2}
Rmid mid_source mid 100

* DAC path: AC current at the DAC outputs, in each mode scaled by the unit currents that the
* DACs carry there, so the DACs' own halving is in the comparison
Idac1p 0 vg1p dc 0 ac 0
Idac1n 0 vg1n dc 0 ac 0
Idac2p 0 vg2p dc 0 ac 0
Idac2n 0 vg2n dc 0 ac 0

Xbias vrefp vrefn vcm ibias_op1 ibias_op2 ibias_quant iref_dac1 iref_dac2 ready ref_gate ref_gate pd pd_b vdd 0 bias

Xint1 inp inn vg1p vg1n x1p x1n x1p x1n vcm ibias_op1 half half_b pd pd_b hold hold_b
+ trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b vdd 0 integrator1
Xint2 x1p x1n vg2p vg2n x2p x2n x2p x2n vcm ibias_op2 half half_b pd pd_b hold hold_b
+ trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b vdd 0 integrator2

Xdac1 vg1n vg1p high high high low low low mid low low low high high high mid
+ iref_dac1 half half_b pd pd_b vdd 0 dac
Xdac2 vg2n vg2p high high high low low low mid low low low high high high mid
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
set supply_volts = "$&supply"
let unit1 = abs(@m.xdac1.xu0.xpa1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdac1.xu0.xpb1.msky130_fd_pr__pfet_01v8[id])
let unit2 = abs(@m.xdac2.xu0.xpa1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdac2.xu0.xpb1.msky130_fd_pr__pfet_01v8[id])
set reference = "$&unit1"
echo "unit currents, 40 MHz mode: $&unit1 $&unit2"
set dac2_weight = "$&unit2"

* 40 MHz mode: input path, then the DAC path with DAC2 weighted by its unit current
ac dec 10 625k 20Meg
let input40 = v(x2p) - v(x2n)
set ac_input40 = $curplot
alter vinp acmag = 0
alter vinn acmag = 0
let weight2 = $dac2_weight / $reference
alter idac1n acmag = 1
alter idac1p acmag = 1
alter idac1p acphase = 180
alter idac2n acmag = $&weight2
alter idac2p acmag = $&weight2
alter idac2p acphase = 180
ac dec 10 625k 20Meg
let dac40 = v(x2p) - v(x2n)
set ac_dac40 = $curplot

* 20 MHz mode: the bench leak scales too; the injected currents follow the DACs' unit currents
alter vhalf dc = $supply_volts
alter vhalf_b dc = 0
alter rleak1p = 2Meg
alter rleak1n = 2Meg
alter rleak2p = 2Meg
alter rleak2n = 2Meg
op
let unit1 = abs(@m.xdac1.xu0.xpa1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdac1.xu0.xpb1.msky130_fd_pr__pfet_01v8[id])
let unit2 = abs(@m.xdac2.xu0.xpa1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdac2.xu0.xpb1.msky130_fd_pr__pfet_01v8[id])
let weight1 = unit1 / $reference
let weight2 = unit2 / $reference
echo "unit currents, 20 MHz mode: $&unit1 $&unit2"
echo "DAC unit currents against the 40 MHz mode: DAC1 $&weight1, DAC2 $&weight2"
alter idac1n acmag = $&weight1
alter idac1p acmag = $&weight1
alter idac2n acmag = $&weight2
alter idac2p acmag = $&weight2
ac dec 10 312.5k 10Meg
let dac20 = v(x2p) - v(x2n)
set ac_dac20 = $curplot
alter idac1n acmag = 0
alter idac1p acmag = 0
alter idac2n acmag = 0
alter idac2p acmag = 0
alter vinp acmag = 0.5
alter vinn acmag = 0.5
ac dec 10 312.5k 10Meg
let input20 = v(x2p) - v(x2n)

* 20 MHz response at f against 40 MHz response at 2f, phase unwrapped
let gain_input = vecmax(abs(db(input20) - db({$ac_input40}.input40)))
let phase_input = vecmax(abs(cph(input20) - cph({$ac_input40}.input40))) * 180 / pi
let gain_dac = vecmax(abs(db({$ac_dac20}.dac20) - db({$ac_dac40}.dac40)))
let phase_dac = vecmax(abs(cph({$ac_dac20}.dac20) - cph({$ac_dac40}.dac40))) * 180 / pi
let gain_error = max(gain_input, gain_dac)
let phase_error = max(phase_input, phase_dac)
echo "input path: $&gain_input dB, $&phase_input deg; DAC path: $&gain_dac dB, $&phase_dac deg"
echo "gain_err_db = $&gain_error"
echo "phase_err_deg = $&phase_error"
* responses for the datasheet: frequency in the 20 MHz mode, the 40 MHz responses at twice it
wrdata lf_responses.txt db(input20) cph(input20) db({$ac_input40}.input40) cph({$ac_input40}.input40) db({$ac_dac20}.dac20) cph({$ac_dac20}.dac20) db({$ac_dac40}.dac40) cph({$ac_dac40}.dac40)
.endc
.end
