okaloop loop stability: each integrator loop and each common-mode loop, both modes
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice

* op-amp from its leaf cells, with the differential loop opened between the
* output devices (outp, outn) and the integrator's loads (loadp, loadn), and
* the common-mode loop opened between opamp_cmfb (cmfbout) and the cells (cmfbin)
.subckt opamp_open inp inn outp outn loadp loadn cmfbout cmfbin vcm ibias half half_b pd pd_b vdd vss scale=1 compensation=1 degeneration=1
Xnor half pd vss vss vdd vdd second_on sky130_fd_sc_hd__nor2_1
Xinv second_on vss vss vdd vdd second_on_b sky130_fd_sc_hd__inv_1
XA inp inn outp outn first_p first_n ffd_p ffd_n second_p second_n cmfbin ibias pd_b pd vdd vss opamp_cell scale={scale} compensation={compensation} degeneration={degeneration}
XB inp inn outp outn first_p first_n ffd_p ffd_n second_p second_n cmfbin ibias second_on second_on_b vdd vss opamp_cell scale={scale} compensation={compensation} degeneration={degeneration}
Xcmfb outp outn vcm cmfbout ibias pd pd_b vdd vss opamp_cmfb scale={scale}
XPFP first_p pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPFN first_n pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPDP ffd_p pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPDN ffd_n pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNSP second_p pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNSN second_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends opamp_open

.param scale1=1 scale2=1.2 comp1=2.5 comp2=2 deg1=7 deg2=1 length_in=169 length_12=241 length_z=109

vsup vdd 0 {vdd}
vcm vcm 0 0.8
ehalf half 0 vdd 0 0
ehalfb half_b 0 vdd 0 1
vpd pd 0 0
vpdb pd_b 0 {vdd}
vhold hold 0 0
vholdb hold_b 0 {vdd}
* trim code 6, nominal C
vt0 t0 0 0
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 0
vt0b t0b 0 {vdd}
vt1b t1b 0 0
vt2b t2b 0 0
vt3b t3b 0 {vdd}

* chain 1: first integrator opened, loaded by a real second integrator
ib1a 0 ib1a 10u
ib2a 0 ib2a 10u
Xrinpa vcm vg1pa half half_b vdd 0 resistor_bank length={length_in}
Xrinna vcm vg1na half half_b vdd 0 resistor_bank length={length_in}
* estimated DAC output capacitance
cdac1pa vg1pa 0 0.1p
cdac1na vg1na 0 0.1p
Xop1a vg1pa vg1na x1pa x1na l1pa l1na cm1oa cm1ia vcm ib1a half half_b pd pd_b vdd 0 opamp_open scale={scale1} compensation={comp1} degeneration={deg1}
Xc1pa l1na vg1pa t0 t1 t2 t3 t0b t1b t2b t3b vdd 0 capacitor_bank
Xc1na l1pa vg1na t0 t1 t2 t3 t0b t1b t2b t3b vdd 0 capacitor_bank
XNHPa l1na hold vg1pa 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPHPa l1na hold_b vg1pa vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNHNa l1pa hold vg1na 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPHNa l1pa hold_b vg1na vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xint2a l1pa l1na vg2pa vg2na x2pa x2na vcm ib2a half half_b pd pd_b hold hold_b t0 t1 t2 t3 t0b t1b t2b t3b vdd 0
+ integrator2 length_12={length_12} length_z={length_z} scale={scale2} compensation={comp2} degeneration={deg2}
cdac2pa vg2pa 0 0.1p
cdac2na vg2na 0 0.1p
cquantpa x2pa 0 0.15p
cquantna x2na 0 0.15p
* differential and common-mode probes
vdp1 l1pa x1pa dc 0 ac 0
vdn1 l1na x1na dc 0 ac 0
idp1 0 x1pa dc 0 ac 0
idn1 0 x1na dc 0 ac 0
vcm1 cm1ia cm1oa dc 0 ac 0
icm1 0 cm1oa dc 0 ac 0

* chain 2: real first integrator driving the second integrator, opened
ib1b 0 ib1b 10u
ib2b 0 ib2b 10u
Xint1b vcm vcm vg1pb vg1nb x1pb x1nb vcm ib1b half half_b pd pd_b hold hold_b t0 t1 t2 t3 t0b t1b t2b t3b vdd 0
+ integrator1 length_in={length_in} scale={scale1} compensation={comp1} degeneration={deg1}
cdac1pb vg1pb 0 0.1p
cdac1nb vg1nb 0 0.1p
Xr12pb x1pb vg2pb half half_b vdd 0 resistor_bank length={length_12}
Xr12nb x1nb vg2nb half half_b vdd 0 resistor_bank length={length_12}
cdac2pb vg2pb 0 0.1p
cdac2nb vg2nb 0 0.1p
Xop2b vg2pb vg2nb x2pb x2nb l2pb l2nb cm2ob cm2ib vcm ib2b half half_b pd pd_b vdd 0 opamp_open scale={scale2} compensation={comp2} degeneration={deg2}
Xrzpb zpb vg2pb half half_b vdd 0 resistor_bank length={length_z}
Xrznb znb vg2nb half half_b vdd 0 resistor_bank length={length_z}
XCzpb0 zpb vg2pb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCzpb1 zpb vg2pb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCzpb2 zpb vg2pb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCznb0 znb vg2nb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCznb1 znb vg2nb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCznb2 znb vg2nb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xc2pb l2nb zpb t0 t1 t2 t3 t0b t1b t2b t3b vdd 0 capacitor_bank
Xc2nb l2pb znb t0 t1 t2 t3 t0b t1b t2b t3b vdd 0 capacitor_bank
XNHPb l2nb hold zpb 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPHPb l2nb hold_b zpb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNHNb l2pb hold znb 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPHNb l2pb hold_b znb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cquantpb l2pb 0 0.15p
cquantnb l2nb 0 0.15p
vdp2 l2pb x2pb dc 0 ac 0
vdn2 l2nb x2nb dc 0 ac 0
idp2 0 x2pb dc 0 ac 0
idn2 0 x2nb dc 0 ac 0
vcm2 cm2ib cm2ob dc 0 ac 0
icm2 0 cm2ob dc 0 ac 0

* chain 3: bias V-to-I loop from its leaves, wired as in the bias block, opened
* between the amplifier output (refdrive) and the reference gate (refgate)
vrefp vrefp 0 1.1
vrefn vrefn 0 0.5
Xcore vrefp vrefn vcmbias bop1 bop2 bquant bdac1 bdac2 ready refgate refnode nbias pd pd_b vdd 0 bias_core
Xamp refdrive refnode vrefp nbias pd_b vdd 0 bias_amp
Xref_upper refnode refmiddle 0 vdd vdd 0 resistor_bank length=169
Xref_lower vrefn refmiddle 0 vdd vdd 0 resistor_bank length=169
* consumers' diodes
XLop1 bop1 bop1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLop2 bop2 bop2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLquant bquant bquant 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the DAC reference diodes, 21 cells of 1/8 merged
XLdac1 bdac1 bdac1 0 0 sky130_fd_pr__nfet_01v8 w=21 l=8 nf=1 ad=6.09 as=6.09 pd=42.58 ps=42.58
XLdac2 bdac2 bdac2 0 0 sky130_fd_pr__nfet_01v8 w=21 l=8 nf=1 ad=6.09 as=6.09 pd=42.58 ps=42.58
vbias refgate refdrive dc 0 ac 0
ibiasinj 0 refdrive dc 0 ac 0

.control
set num_threads=1
save x1pa x1na l1pa l1na cm1oa cm1ia x2pb x2nb l2pb l2nb cm2ob cm2ib refgate refdrive
+ vdp1#branch vdn1#branch vcm1#branch vdp2#branch vdn2#branch vcm2#branch vbias#branch
set aux_min = 1000
set aux_seen = ( start )

* Middlebrook double injection, T = (Tv Ti - 1)/(Tv + Ti + 2). The two chains
* are separate circuits, so one pair of runs serves both of their probes.
foreach mode 40 20
  if $mode = 20
    alter ehalf gain = 1
    alter ehalfb gain = 0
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
  let tv1 = -(v(x1pa) - v(x1na))/(v(l1pa) - v(l1na))
  let tv2 = -(v(x2pb) - v(x2nb))/(v(l2pb) - v(l2nb))
  alter vdp1 acmag = 0
  alter vdn1 acmag = 0
  alter vdp2 acmag = 0
  alter vdn2 acmag = 0

* differential current injection
  alter idp1 acmag = 0.5
  alter idn1 acmag = 0.5
  alter idn1 acphase = 180
  alter idp2 acmag = 0.5
  alter idn2 acmag = 0.5
  alter idn2 acphase = 180
  ac dec 40 10k 10g
  set dmi = $curplot
  let il1 = -(i(vdp1) - i(vdn1))
  let ti1 = (1 - il1)/il1
  let il2 = -(i(vdp2) - i(vdn2))
  let ti2 = (1 - il2)/il2
  alter idp1 acmag = 0
  alter idn1 acmag = 0
  alter idp2 acmag = 0
  alter idn2 acmag = 0

* common-mode voltage injection
  alter vcm1 acmag = 1
  alter vcm2 acmag = 1
  alter vbias acmag = 1
  ac dec 40 10k 10g
  set cmv = $curplot
  let cv1 = -v(cm1oa)/v(cm1ia)
  let cv2 = -v(cm2ob)/v(cm2ib)
  let bv = -v(refdrive)/v(refgate)
  alter vcm1 acmag = 0
  alter vcm2 acmag = 0
  alter vbias acmag = 0

* common-mode current injection
  alter icm1 acmag = 1
  alter icm2 acmag = 1
  alter ibiasinj acmag = 1
  ac dec 40 10k 10g
  let cl1 = -i(vcm1)
  let ci1 = (1 - cl1)/cl1
  let cl2 = -i(vcm2)
  let ci2 = (1 - cl2)/cl2
  let bl = -i(vbias)
  let bi = (1 - bl)/bl
  alter icm1 acmag = 0
  alter icm2 acmag = 0
  alter ibiasinj acmag = 0

  let t_int1 = ({$dmv}.tv1*{$dmi}.ti1 - 1)/({$dmv}.tv1 + {$dmi}.ti1 + 2)
  let t_int2 = ({$dmv}.tv2*{$dmi}.ti2 - 1)/({$dmv}.tv2 + {$dmi}.ti2 + 2)
  let t_cm1 = ({$cmv}.cv1*ci1 - 1)/({$cmv}.cv1 + ci1 + 2)
  let t_cm2 = ({$cmv}.cv2*ci2 - 1)/({$cmv}.cv2 + ci2 + 2)
  let t_bias = ({$cmv}.bv*bi - 1)/({$cmv}.bv + bi + 2)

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
