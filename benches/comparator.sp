* okaloop quantizer thresholds, decision time, supply current and input capacitance

.include $ROOT/spice/quantizer.spice

.param period=25n halfmode=0 select=0 pdhold=0 acrun=0 cx2=200f
.param lev0=-0.6 lev1=-0.4 lev2=-0.2 lev3=0 lev4=0.2 lev5=0.4 lev6=0.6

* supplies, references, bias
Vsupply vdd 0 {vdd}
Vrefp vrefp 0 1.1
Vrefn vrefn 0 0.5
Vbiassupply biassupply 0 {vdd}
Ibias biassupply ibias 10u

* controls; without the pd pulse the SR latches are set by the first edge at 100 ns, x2d being under every threshold
Vpd pd 0 PWL(0 {vdd*pdhold} 30n {vdd*pdhold} 30.1n 0)
Vpdb pd_b 0 PWL(0 {vdd*(1-pdhold)} 30n {vdd*(1-pdhold)} 30.1n {vdd})
Vhalf half 0 {vdd*halfmode}
Vhalfb half_b 0 {vdd*(1-halfmode)}

* clock through a kit inverter; clk rises at 100 ns + n period
Vclock clocksource 0 PULSE({vdd} 0 {100n-0.05n} 100p 100p {period/2-100p} {period})
Xclockdriver clocksource 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1

* x2 from op-amp 2: 200 Ohm and the node's capacitance per side
* ramp: 1.25 mV per cycle through +-10 mV around each threshold from 112.5 ns + k 450 ns, fast steps between
Vramp ramp 0 PWL(0 -0.61 112.5n -0.61
+ 512.5n -0.59 562.5n -0.41 962.5n -0.39 1012.5n -0.21 1412.5n -0.19 1462.5n -0.01
+ 1862.5n 0.01 1912.5n 0.19 2312.5n 0.21 2362.5n 0.39 2762.5n 0.41 2812.5n 0.59 3212.5n 0.61)
* stair: 15 mV under each measured threshold, then 3 mV over it for the edge at 150 ns + k 50 ns
Vstair stair 0 PWL(0 -0.65 112.5n -0.65
+ 112.6n {lev0-15m} 137.5n {lev0-15m} 137.6n {lev0+3m}
+ 162.5n {lev0+3m} 162.6n {lev1-15m} 187.5n {lev1-15m} 187.6n {lev1+3m}
+ 212.5n {lev1+3m} 212.6n {lev2-15m} 237.5n {lev2-15m} 237.6n {lev2+3m}
+ 262.5n {lev2+3m} 262.6n {lev3-15m} 287.5n {lev3-15m} 287.6n {lev3+3m}
+ 312.5n {lev3+3m} 312.6n {lev4-15m} 337.5n {lev4-15m} 337.6n {lev4+3m}
+ 362.5n {lev4+3m} 362.6n {lev5-15m} 387.5n {lev5-15m} 387.6n {lev5+3m}
+ 412.5n {lev5+3m} 412.6n {lev6-15m} 437.5n {lev6-15m} 437.6n {lev6+3m})
Bdiff diff 0 V = (v(ramp)*(1-select) + v(stair)*select)*(1-acrun)
Bx2p x2psource 0 V = 0.8 + v(diff)/2
Bx2n x2nsource 0 V = 0.8 - v(diff)/2
Vac x2psource x2pac DC 0 AC 1
Rx2p x2pac x2p 200
Rx2n x2nsource x2n 200
Cx2p x2p 0 {cx2}
Cx2n x2n 0 {cx2}
Bx2d x2d 0 V = v(x2p) - v(x2n)

Xquantizer x2p x2n vrefp vrefn clk q0 q1 q2 q3 q4 q5 q6 ibias half half_b pd pd_b vdd 0 quantizer

.control
set num_threads=1
option noinit
save v(vdd) v(x2d) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) i(Vsupply)
set failed = 0

* thresholds from the ramp; a flip at the first edge over the threshold sits half a step high
tran 2.5n 3.215u
let vhalf = v(vdd)[1]/2
let offsetmax = 0
foreach k 0 1 2 3 4 5 6
  let start = 112.5n + $k*450n
  let before = 1e9
  meas tran before find v(q$k) at=$&start
  let tq = -1
  meas tran tq when v(q$k)=$&vhalf rise=1 from=$&start
  if (before > vhalf) | (tq < start) | (tq > start + 403n)
    set failed = 1
    echo "threshold_$k failed: q$k did not rise inside its ramp"
  else
    let edge = 100n + 25n*floor((tq - 100n)/25n)
    let edgeprobe = edge - 0.2n
    let xd = 1e9
    meas tran xd find v(x2d) at=$&edgeprobe
    let threshold = (xd - 0.625m)*1000
    let volts = threshold/1000
    set level$k = "$&volts"
    let deviation = abs(threshold - 200*($k - 3))
    if deviation > offsetmax
      let offsetmax = deviation
    end
    echo "threshold_$k = $&threshold"
  end
end
if $failed = 0
  echo "offset_max_mv = $&offsetmax"
end
let idd40 = 1
meas tran idd40 avg i(Vsupply) from=112.5n to=512.5n
let idd40ua = -idd40*1e6
echo "idd_40_ua = $&idd40ua"

* decision time at 3 mV overdrive over each measured threshold
if $failed = 0
  alterparam lev0 = $level0
  alterparam lev1 = $level1
  alterparam lev2 = $level2
  alterparam lev3 = $level3
  alterparam lev4 = $level4
  alterparam lev5 = $level5
  alterparam lev6 = $level6
  alterparam select = 1
  reset
  tran 2.5n 470n
  let vhalf = v(vdd)[1]/2
  let worst = 0
  foreach k 0 1 2 3 4 5 6
    let edge = 150n + $k*50n
    let clockprobe = edge - 2n
    let tclk = -1
    meas tran tclk when v(clk)=$&vhalf rise=1 from=$&clockprobe
    let before = 1e9
    meas tran before find v(q$k) at=$&clockprobe
    let tq = -1
    meas tran tq when v(q$k)=$&vhalf rise=1 from=$&clockprobe
    let delay = (tq - tclk)*1e9
    if (before > vhalf) | (tclk < clockprobe) | (tq < tclk) | (delay > 12)
      set failed = 1
      echo "decision_ns_$k failed"
    else
      echo "decision_ns_$k = $&delay"
      if delay > worst
        let worst = delay
      end
    end
  end
  if $failed = 0
    echo "decision_ns = $&worst"
  end
end

* supply current in power-down, then in the 20 MHz mode after the bias has started
alterparam select = 0
alterparam halfmode = 1
alterparam period = 50n
alterparam pdhold = 1
reset
tran 2.5n 600n
let iddpd = 1
meas tran iddpd avg i(Vsupply) from=10n to=28n
let idd20 = 1
meas tran idd20 avg i(Vsupply) from=400n to=600n
let iddpdua = -iddpd*1e6
let idd20ua = -idd20*1e6
echo "idd_pd_ua = $&iddpdua"
echo "idd_20_ua = $&idd20ua"

* input capacitance per side at zero input, clock low
alterparam halfmode = 0
alterparam period = 25n
alterparam pdhold = 0
alterparam acrun = 1
alterparam cx2 = 0
reset
ac dec 1 1meg 1meg
let cinff = abs(imag(i(Vac)))/(2*pi*1e6)*1e15
echo "cin_ff = $&cinff"
.endc
.end
