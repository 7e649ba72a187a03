okaloop first integrator drawn: op-amp 1 phase margin in its integrator loop, both modes
.include $ROOT/spice/resistor_bank.spice

.param length_12=241

vsup vdd 0 {vdd}
vcm vcm 0 0.8
ibias 0 ibias 10u
ehalf half 0 vdd 0 0
ehalfb half_b 0 vdd 0 1
vpd pd 0 0
vpdb pd_b 0 {vdd}
vhold hold 0 0
vholdb hold_b 0 {vdd}
* trim code 6, nominal C1
vt0 t0 0 0
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 0
vt0b t0b 0 {vdd}
vt1b t1b 0 0
vt2b t2b 0 0
vt3b t3b 0 {vdd}

* inputs at vcm through the R_in banks; DAC1 output capacitance on the virtual grounds
Xint1 vcm vcm vgp vgn outp outn drivep driven vcm ibias half half_b pd pd_b hold hold_b
+ t0 t1 t2 t3 t0b t1b t2b t3b vdd 0 integrator1
cdacp vgp 0 0.1p
cdacn vgn 0 0.1p

* second integrator's input banks, ending on its virtual grounds
Xr12p outp vg2p half half_b vdd 0 resistor_bank length={length_12}
Xr12n outn vg2n half half_b vdd 0 resistor_bank length={length_12}
vvg2p vg2p vcm 0
vvg2n vg2n vcm 0

* loop break between the output devices (drivep, driven) and the loads (outp, outn)
vdp outp drivep dc 0 ac 0
vdn outn driven dc 0 ac 0
idp 0 drivep dc 0 ac 0
idn 0 driven dc 0 ac 0

.control
set num_threads=1
save drivep driven outp outn vdp#branch vdn#branch
set margins = ( )

* Middlebrook double injection, T = (Tv Ti - 1)/(Tv + Ti + 2)
foreach mode 40 20
  if $mode = 20
    alter ehalf gain = 1
    alter ehalfb gain = 0
  end

  alter vdp acmag = 0.5
  alter vdn acmag = 0.5
  alter vdn acphase = 180
  ac dec 40 10k 10g
  set dmv = $curplot
  let tv = -(v(drivep) - v(driven))/(v(outp) - v(outn))
  alter vdp acmag = 0
  alter vdn acmag = 0

  alter idp acmag = 0.5
  alter idn acmag = 0.5
  alter idn acphase = 180
  ac dec 40 10k 10g
  let il = -(i(vdp) - i(vdn))
  let ti = (1 - il)/il
  alter idp acmag = 0
  alter idn acmag = 0

  let tloop = ({$dmv}.tv*ti - 1)/({$dmv}.tv + ti + 2)

* margin at the last falling unity crossing, scanned from the top (no meas:
* its printed lines would read as figures); no crossing, no figure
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
  if xover > 0
    let pm = 180 + phase_at
    echo "crossover in the $mode MHz mode at $&xover Hz"
    echo "pm{$mode}_deg = $&pm"
    set margins = ( $margins "$&pm" )
  end
end

* the worse of the two modes, printed only when both gave a margin
if $#margins = 2
  let first = $margins[1]
  let second = $margins[2]
  let worst = first
  if second < first
    let worst = second
  end
  echo "pm_deg = $&worst"
end
.endc
.end
