okaloop bias start-up: 10 us supply ramp, and power-down release with the supply up
.include $ROOT/spice/bias.spice

.param tramp=10u trelease=10u

* supplies and references
Vref_p vrefp 0 1.1
Vref_n vrefn 0 0.5
Vlow vss 0 0
Vramp vdd_ramp 0 pwl(0 0 {tramp} {vdd})
Vsupply vdd 0 {vdd}
Vloads vdd_loads 0 {vdd}
Vpd pd 0 pwl(0 {vdd} {trelease} {vdd} {trelease+1n} 0)
Vpd_b pd_b 0 pwl(0 0 {trelease} 0 {trelease+1n} {vdd})

* supply ramp with pd low; every output loaded as in the modulator
Xramp vrefp vrefn vcm_r op1_r op2_r quant_r dac1_r dac2_r ready_r gate_r gate_r vss vdd_ramp vdd_ramp vss bias
Vop1_r op1_r op1_rl 0
Vop2_r op2_r op2_rl 0
Vquant_r quant_r quant_rl 0
Vdac1_r dac1_r dac1_rl 0
Vdac2_r dac2_r dac2_rl 0
XLop1_r op1_rl op1_rl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLop2_r op2_rl op2_rl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLq_r quant_rl quant_rl vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gates of the op-amps' tails and of the preamp bias, estimated
Cop1_r op1_rl vss 0.5p
Cop2_r op2_rl vss 0.5p
Cq_r quant_rl vss 0.2p
XLd1_r dac1_rl pa1r na1r pb1r nb1r pc1r nc1r vss vdd_ramp vss vdd_ramp vdd_ramp vss dac_bias
XLd2_r dac2_rl pa2r na2r pb2r nb2r pc2r nc2r vss vdd_ramp vss vdd_ramp vdd_ramp vss dac_bias

* power-down release; the DAC bias blocks have their own supply, so i(vsupply) is the bias block's
Xrel vrefp vrefn vcm op1 op2 quant dac1 dac2 ready gate gate pd pd_b vdd vss bias
Vop1 op1 op1_l 0
Vop2 op2 op2_l 0
Vquant quant quant_l 0
Vdac1 dac1 dac1_l 0
Vdac2 dac2 dac2_l 0
XLop1 op1_l op1_l vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLop2 op2_l op2_l vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLq quant_l quant_l vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cop1 op1_l vss 0.5p
Cop2 op2_l vss 0.5p
Cq quant_l vss 0.2p
XLd1 dac1_l pa1 na1 pb1 nb1 pc1 nc1 vss vdd_loads pd pd_b vdd_loads vss dac_bias
XLd2 dac2_l pa2 na2 pb2 nb2 pc2 nc2 vss vdd_loads pd pd_b vdd_loads vss dac_bias

* design value of the DAC references: 0.6 V over an R_ref of the same two banks
Vrdesign rtop 0 0.6
Vrmeter rtop rmeter 0
Xrd_upper rmeter rmiddle vss vdd vdd vss resistor_bank length=169
Xrd_lower vss rmiddle vss vdd vdd vss resistor_bank length=169

* Gear integration: the trapezoidal rule leaves a slowly decaying point-to-point ring in the
* load meters' currents after the pd edge, which reads as an output still outside its 2% band
.option method=gear

.control
set num_threads=1
save i(vop1_r) i(vop2_r) i(vquant_r) i(vdac1_r) i(vdac2_r) vcm_r ready_r
+ i(vop1) i(vop2) i(vquant) i(vdac1) i(vdac2) vcm ready i(vsupply) vdd i(vrmeter)
tran 2n 14u

let tramp = 10u
let trelease = 10u
* time the bias gets after ready: the start sequence frees the integrators 0.1 us after it at 40 MHz
let ready_wait = 0.1u
meas tran supply avg v(vdd) from=13.5u to=14u
let failed = 0

* final values over the last 0.5 us, and the 2% band's last exit
* (a current that never leaves its band fails its measure, and the run with it)
foreach ramp 1 0
  if $ramp = 1
    set tail = _r
  else
    set tail = ""
  end
  foreach out op1 op2 quant dac1 dac2
    let sig = i(v{$out}{$tail})
    meas tran final_{$out}{$tail} avg sig from=13.5u to=14u
    let err = abs(sig/final_{$out}{$tail} - 1)
    meas tran exit_{$out}{$tail} when err=0.02 cross=last
  end
  let sig = v(vcm{$tail})
  meas tran final_vcm{$tail} avg sig from=13.5u to=14u
  let err = abs(sig/final_vcm{$tail} - 1)
  meas tran worst_vcm{$tail} max err from=0 to=14u
end

* DAC references against 0.6 V over R_ref. The core's outputs against the constant-gm current,
* which goes as 1/(mobility R^2): 10 uA at tt and 27 C, where R_ref is 39.42 kOhm, scaled by the
* square of R_ref's own value here and by absolute temperature for the mobility.
let iref_design = i(vrmeter)
meas tran dac1_design avg iref_design from=13.5u to=14u
let dac2_design = dac1_design*0.9475
let temp_kelvin = 273.15 + $temp
let rnominal = 39.42e3
let core_design = 10e-6*(rnominal*dac1_design/0.6)^2*(temp_kelvin/300.15)
foreach ramp 1 0
  if $ramp = 1
    set tail = _r
  else
    set tail = ""
  end
  foreach out op1 op2 quant
    let off = abs(final_{$out}{$tail}/core_design - 1)
    if off > 0.1
      echo "failed: $out$tail ends $&off off its design value"
      let failed = 1
    end
  end
  foreach out dac1 dac2
    let off = abs(final_{$out}{$tail}/{$out}_design - 1)
    if off > 0.1
      echo "failed: $out$tail ends $&off off its design value"
      let failed = 1
    end
  end
end

* ramp: from the supply reaching vdd (zero if settled before it); release: from pd falling
let exit_ramp = max(max(max(exit_op1_r, exit_op2_r), max(exit_quant_r, exit_dac1_r)), exit_dac2_r)
let exit_release = max(max(max(exit_op1, exit_op2), max(exit_quant, exit_dac1)), exit_dac2)
let settle_ramp = max(exit_ramp - tramp, 0)
let settle_release = exit_release - trelease
if worst_vcm > 0.02 | worst_vcm_r > 0.02
  echo "failed: vcm leaves its 2% band"
  let failed = 1
end

* ready: low in power-down and, in the ramp, until both DAC references pass a third of their final
* value; high once up and never low again. After release every output must settle within
* ready_wait of it. In the ramp the supply itself is still moving, so that is only printed.
let ready_half = supply/2
meas tran ready_r_rise when ready_r=ready_half rise=1
meas tran ready_rise when ready=ready_half rise=1 td=10u
meas tran ready_in_pd max ready from=1u to=trelease
let dac1_third_r = final_dac1_r/3
let dac2_third_r = final_dac2_r/3
let sig1 = i(vdac1_r)
let sig2 = i(vdac2_r)
meas tran dac1_up_r when sig1=dac1_third_r rise=1
meas tran dac2_up_r when sig2=dac2_third_r rise=1
let hold_from_r = ready_r_rise + 5n
let hold_from = ready_rise + 5n
set hold_from_r = "$&hold_from_r"
set hold_from = "$&hold_from"
meas tran ready_r_low min ready_r from=$hold_from_r to=14u
meas tran ready_low min ready from=$hold_from to=14u
if ready_in_pd > 0.1*supply
  echo "failed: ready is high in power-down"
  let failed = 1
end
if ready_r_rise < max(dac1_up_r, dac2_up_r)
  echo "failed: ready rises in the ramp before the references exist"
  let failed = 1
end
if ready_r_low < ready_half | ready_low < ready_half
  echo "failed: ready falls again"
  let failed = 1
end
let ready_after_release = ready_rise - trelease
let settle_after_ready = settle_release - ready_after_release
let settle_after_ready_r = exit_ramp - ready_r_rise
if settle_after_ready > ready_wait
  echo "failed: an output settles more than ready_wait after ready"
  let failed = 1
end

echo "diagnostic: ramp ready $&ready_r_rise, references up $&dac1_up_r $&dac2_up_r, last exit $&exit_ramp, ready low after rise $&ready_r_low"
echo "diagnostic: release ready $&ready_rise, last exit $&exit_release, ready low after rise $&ready_low, in pd $&ready_in_pd"
let settle = max(settle_ramp, settle_release)*1e6
let ramp_us = settle_ramp*1e6
let release_us = settle_release*1e6
let ready_us = ready_after_release*1e6
let after_ready_us = settle_after_ready*1e6
let after_ready_ramp_us = settle_after_ready_r*1e6
meas tran isupply avg i(vsupply) from=13.5u to=14u
let power_mw = -isupply*supply*1e3
let op1_ua = final_op1*1e6
let dac1_ua = final_dac1*1e6
let design_ua = dac1_design*1e6
let core_ua = core_design*1e6
if failed = 0
  echo "bias_settle_us = $&settle"
  echo "ramp_settle_us = $&ramp_us"
  echo "release_settle_us = $&release_us"
  echo "ready_after_release_us = $&ready_us"
  echo "settle_after_ready_us = $&after_ready_us"
  echo "settle_after_ready_ramp_us = $&after_ready_ramp_us"
end
echo "op1_ua = $&op1_ua"
echo "op1_design_ua = $&core_ua"
echo "dac1_ua = $&dac1_ua"
echo "dac1_design_ua = $&design_ua"
echo "bias_power_mw = $&power_mw"
.endc
.end
