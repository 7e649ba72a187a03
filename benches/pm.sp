okaloop loop stability: each integrator loop and each common-mode loop, both modes, and the bias V-to-I loop
.param halfmode=0 trim=6
.include $ROOT/spice/bias.spice
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/quantizer.spice
.include $ROOT/benches/trim.inc

* Every loop is broken at the ports that the blocks bring out for it: an integrator's drivep and
* driven (its op-amp's output devices) against outp and outn (its loads and common-mode sense),
* and the bias block's drive against gate. Both loops of an op-amp pass through its break.

Vdd vdd 0 {vdd}
Vrefp vrefp 0 1.1
Vrefn vrefn 0 0.5
Vinput input 0 0.8
Vhalf half 0 {halfmode*vdd}
Vhalf_b half_b 0 {(1-halfmode)*vdd}
Vpd pd 0 0
Vpd_b pd_b 0 {vdd}
Vhold hold 0 0
Vhold_b hold_b 0 {vdd}
Vtrim0 trim0 0 {vdd*floor(trim-2*floor(trim/2))}
Vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
Vtrim3 trim3 0 {vdd*floor(trim/8)}
Vtrim0_b trim0_b 0 {vdd-vdd*floor(trim-2*floor(trim/2))}
Vtrim1_b trim1_b 0 {vdd-vdd*(floor(trim/2)-2*floor(trim/4))}
Vtrim2_b trim2_b 0 {vdd-vdd*(floor(trim/4)-2*floor(trim/8))}
Vtrim3_b trim3_b 0 {vdd-vdd*floor(trim/8)}

* chain 1: bias with its V-to-I loop broken, first integrator broken, a real second integrator as load
Xbias1 vrefp vrefn vcm1 op1a op2a quant1 dac1a dac2a ready1 bias_drive bias_gate pd pd_b vdd 0 bias
Xint1a input input vg1a_p vg1a_n l1p l1n x1p x1n vcm1 op1a half half_b pd pd_b hold hold_b
+ trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b vdd 0 integrator1
Xint2a l1p l1n vg2a_p vg2a_n x2a_p x2a_n x2a_p x2a_n vcm1 op2a half half_b pd pd_b hold hold_b
+ trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b vdd 0 integrator2

* chain 2: a second bias, a real first integrator driving the second integrator, broken
Xbias2 vrefp vrefn vcm2 op1b op2b quant2 dac1b dac2b ready2 gate2 gate2 pd pd_b vdd 0 bias
Xint1b input input vg1b_p vg1b_n x1b_p x1b_n x1b_p x1b_n vcm2 op1b half half_b pd pd_b hold hold_b
+ trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b vdd 0 integrator1
Xint2b x1b_p x1b_n vg2b_p vg2b_n l2p l2n x2p x2n vcm2 op2b half half_b pd pd_b hold hold_b
+ trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b vdd 0 integrator2

* consumers of the bias outputs that the chains leave open: quantizer and DAC reference diodes
XLq1 quant1 quant1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLq2 quant2 quant2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLd1a dac1a pa1a na1a pb1a nb1a pc1a nc1a half half_b pd pd_b vdd 0 dac_bias
XLd2a dac2a pa2a na2a pb2a nb2a pc2a nc2a half half_b pd pd_b vdd 0 dac_bias
XLd1b dac1b pa1b na1b pb1b nb1b pc1b nc1b half half_b pd pd_b vdd 0 dac_bias
XLd2b dac2b pa2b na2b pb2b nb2b pc2b nc2b half half_b pd pd_b vdd 0 dac_bias

* estimated DAC output capacitance
Cdac1a_p vg1a_p 0 0.1p
Cdac1a_n vg1a_n 0 0.1p
Cdac2a_p vg2a_p 0 0.1p
Cdac2a_n vg2a_n 0 0.1p
Cdac1b_p vg1b_p 0 0.1p
Cdac1b_n vg1b_n 0 0.1p
Cdac2b_p vg2b_p 0 0.1p
Cdac2b_n vg2b_n 0 0.1p
* the quantizer as op-amp 2's load, latches in reset: its averaging resistors halve with the mode
Xquant_a x2a_p x2a_n vrefp vrefn 0 qa0 qa1 qa2 qa3 qa4 qa5 qa6 quant_a half half_b pd pd_b vdd 0 quantizer
Xquant_b l2p l2n vrefp vrefn 0 qb0 qb1 qb2 qb3 qb4 qb5 qb6 quant_b half half_b pd pd_b vdd 0 quantizer
Iquant_a vdd quant_a 10u
Iquant_b vdd quant_b 10u

* probes: series voltage sources from load to driver, current injected at the driver
Vdp1 l1p x1p dc 0 ac 0
Vdn1 l1n x1n dc 0 ac 0
Idp1 0 x1p dc 0 ac 0
Idn1 0 x1n dc 0 ac 0
Vdp2 l2p x2p dc 0 ac 0
Vdn2 l2n x2n dc 0 ac 0
Idp2 0 x2p dc 0 ac 0
Idn2 0 x2n dc 0 ac 0
Vbias bias_gate bias_drive dc 0 ac 0
Ibias 0 bias_drive dc 0 ac 0

.control
set num_threads=1
save vdd trim_drive trim_virtual x1p x1n l1p l1n x2p x2n l2p l2n bias_gate bias_drive op1a op2a op1b op2b
+ vdp1#branch vdn1#branch vdp2#branch vdn2#branch vbias#branch
op
let supply = v(vdd)
set supply_volts = "$&supply"
set aux_min = 1000
set aux_seen = ( start )

* Middlebrook double injection, T = (Tv Ti - 1)/(Tv + Ti + 2). The chains are separate
* circuits, so one pair of runs serves all of their probes.
foreach mode 40 20
  if $mode = 20
    alter vhalf dc = $supply_volts
    alter vhalf_b dc = 0
  end

* differential voltage injection
  alter vdp1 acmag = 0.5
  alter vdn1 acmag = 0.5
  alter vdn1 acphase = 180
  alter vdp2 acmag = 0.5
  alter vdn2 acmag = 0.5
  alter vdn2 acphase = 180
  ac dec 40 10k 10g
  set dmv = $curplot
  let tv_int1 = -(v(x1p) - v(x1n))/(v(l1p) - v(l1n))
  let tv_int2 = -(v(x2p) - v(x2n))/(v(l2p) - v(l2n))

* differential current injection
  alter vdp1 acmag = 0
  alter vdn1 acmag = 0
  alter vdp2 acmag = 0
  alter vdn2 acmag = 0
  alter idp1 acmag = 0.5
  alter idn1 acmag = 0.5
  alter idn1 acphase = 180
  alter idp2 acmag = 0.5
  alter idn2 acmag = 0.5
  alter idn2 acphase = 180
  ac dec 40 10k 10g
  set dmi = $curplot
  let load1 = -(i(vdp1) - i(vdn1))
  let load2 = -(i(vdp2) - i(vdn2))
  let ti_int1 = (1 - load1)/load1
  let ti_int2 = (1 - load2)/load2

* common-mode voltage injection, both lines in phase, and the V-to-I loop
  alter idp1 acmag = 0
  alter idn1 acmag = 0
  alter idp2 acmag = 0
  alter idn2 acmag = 0
  alter vdp1 acmag = 0.5
  alter vdn1 acmag = 0.5
  alter vdn1 acphase = 0
  alter vdp2 acmag = 0.5
  alter vdn2 acmag = 0.5
  alter vdn2 acphase = 0
  alter vbias acmag = 1
  ac dec 40 10k 10g
  set cmv = $curplot
  let tv_cm1 = -(v(x1p) + v(x1n))/(v(l1p) + v(l1n))
  let tv_cm2 = -(v(x2p) + v(x2n))/(v(l2p) + v(l2n))
  let tv_bias = -v(bias_drive)/v(bias_gate)

* common-mode current injection
  alter vdp1 acmag = 0
  alter vdn1 acmag = 0
  alter vdp2 acmag = 0
  alter vdn2 acmag = 0
  alter vbias acmag = 0
  alter idp1 acmag = 0.5
  alter idn1 acmag = 0.5
  alter idn1 acphase = 0
  alter idp2 acmag = 0.5
  alter idn2 acmag = 0.5
  alter idn2 acphase = 0
  alter ibias acmag = 1
  ac dec 40 10k 10g
  let load1 = -(i(vdp1) + i(vdn1))
  let load2 = -(i(vdp2) + i(vdn2))
  let loadb = -i(vbias)
  let ti_cm1 = (1 - load1)/load1
  let ti_cm2 = (1 - load2)/load2
  let ti_bias = (1 - loadb)/loadb
  alter idp1 acmag = 0
  alter idn1 acmag = 0
  alter idn1 acphase = 180
  alter idp2 acmag = 0
  alter idn2 acmag = 0
  alter idn2 acphase = 180
  alter ibias acmag = 0

  let t_int1 = ({$dmv}.tv_int1*{$dmi}.ti_int1 - 1)/({$dmv}.tv_int1 + {$dmi}.ti_int1 + 2)
  let t_int2 = ({$dmv}.tv_int2*{$dmi}.ti_int2 - 1)/({$dmv}.tv_int2 + {$dmi}.ti_int2 + 2)
  let t_cm1 = ({$cmv}.tv_cm1*ti_cm1 - 1)/({$cmv}.tv_cm1 + ti_cm1 + 2)
  let t_cm2 = ({$cmv}.tv_cm2*ti_cm2 - 1)/({$cmv}.tv_cm2 + ti_cm2 + 2)
  let t_bias = ({$cmv}.tv_bias*ti_bias - 1)/({$cmv}.tv_bias + ti_bias + 2)

* phase margin at the last falling unity crossing, found by a scan from the top
* (no meas: its printed lines would read as figures); no crossing, no figure
  foreach loop int1 int2 cm1 cm2 bias
    let tloop = t_{$loop}
    let tdb = vdb(tloop)
    let tph = cph(tloop)*180/pi
    let fvec = real(frequency)
    let k = length(tdb) - 1
    let xover = -1
    let phase_at = -1e3
    while k > 0
      let upper = tdb[k-1]
      let lower = tdb[k]
      if upper > 0
        if lower <= 0
          let frac = upper/(upper - lower)
          let xover = fvec[k-1]*exp(frac*ln(fvec[k]/fvec[k-1]))
          let phase_at = tph[k-1] + frac*(tph[k] - tph[k-1])
          let k = 0
        end
      end
      let k = k - 1
    end
    unset found_{$loop}
    if xover > 0
      let pm = 180 + phase_at
      set pm_{$loop} = "$&pm"
      set found_{$loop}
      echo "loop {$loop} {$mode} MHz mode: crossover $&xover Hz, margin $&pm deg"
    end
  end
  if $?found_int1
    echo "int1_{$mode}_deg = $pm_int1"
  end
  if $?found_int2
    echo "int2_{$mode}_deg = $pm_int2"
  end
  if $?found_cm1
    set aux_seen = ( $aux_seen x )
    let pmv = $pm_cm1
    let amin = $aux_min
    if pmv < amin
      set aux_min = "$&pmv"
    end
  end
  if $?found_cm2
    set aux_seen = ( $aux_seen x )
    let pmv = $pm_cm2
    let amin = $aux_min
    if pmv < amin
      set aux_min = "$&pmv"
    end
  end
  if $?found_bias
    set aux_seen = ( $aux_seen x )
    let pmv = $pm_bias
    let amin = $aux_min
    if pmv < amin
      set aux_min = "$&pmv"
    end
  end
end

* every common-mode loop and the V-to-I loop must have given a margin in both
* modes (one x each, after start); the constant-gm core's own loop is internal
* to bias_core and has no place for a probe
if $#aux_seen = 7
  echo "aux_min_deg = $aux_min"
end
.endc
.end
