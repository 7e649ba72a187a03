* okaloop quantizer thresholds and decision time at the common mode op-amp 2 delivers

.include $ROOT/spice/bias.spice
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/quantizer.spice

* supplies, references, mode
Vsupply vdd 0 {vdd}
Vrefp vrefp 0 1.1
Vrefn vrefn 0 0.5
Vhalf half 0 0
Vhalfb half_b 0 {vdd}

* bias block as in the modulator, with its consumers' diodes; it serves the operating points
* only and is powered down for the transient runs, which take its quantizer current from Iquant
Vbiaspd biaspd 0 0
Vbiaspdb biaspd_b 0 {vdd}
Xbias vrefp vrefn vcm ibias_op1 ibias_op2 ibias_quant iref_dac1 iref_dac2 ready ref_gate ref_gate biaspd biaspd_b vdd 0 bias
XLop1 ibias_op1 ibias_op1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vquantmeter ibias_quant quantload 0
XLquant quantload quantload 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLdac1 iref_dac1 iref_dac1 0 0 sky130_fd_pr__nfet_01v8 w=21 l=8 nf=1 ad=6.09 as=6.09 pd=42.58 ps=42.58
XLdac2 iref_dac2 iref_dac2 0 0 sky130_fd_pr__nfet_01v8 w=21 l=8 nf=1 ad=6.09 as=6.09 pd=42.58 ps=42.58
Vquantsupply quantsupply 0 {vdd}
Iquant quantsupply quantbias 10u

* second integrator at zero input, trim code 6: its output common mode sets the drive
Xint2 vcm vcm vg2p vg2n x2p x2n x2p x2n vcm ibias_op2 half half_b biaspd biaspd_b 0 vdd
+ 0 vdd vdd 0 vdd 0 0 vdd vdd 0 integrator2

* clock through a kit inverter; clk rises at 60 ns + n period
Vclock clocksource 0 PULSE({vdd} 0 59.95n 100p 100p 12.4n 25n)
Xclockdriver clocksource 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1

* quantizer pd pulse sets every SR latch low before the first edge
Vqpd qpd 0 PWL(0 {vdd} 5n {vdd} 5.1n 0)
Vqpdb qpd_b 0 PWL(0 0 5n 0 5.1n {vdd})

* drive through 200 Ohm and the node's capacitance per side; the stair is rewritten for each run.
* The averaging resistors load each side with 23 kOhm at 40 MHz, so the level at the source lies
* 0.9% outside the level at the quantizer's inputs (5 mV at +-0.6 V): thresholds are read at the inputs.
Vcommon common 0 0.8
Vstair stair 0 PWL(0 -0.8 1u -0.8)
Bx2p x2psource 0 V = v(common) + v(stair)/2
Bx2n x2nsource 0 V = v(common) - v(stair)/2
Rx2p x2psource qx2p 200
Rx2n x2nsource qx2n 200
Cx2p qx2p 0 200f
Cx2n qx2n 0 200f

Xquantizer qx2p qx2n vrefp vrefn clk q0 q1 q2 q3 q4 q5 q6 quantbias half half_b qpd qpd_b vdd 0 quantizer

* each q loads as in the modulator: the DWA logic's input cells on the same pins, and its code
* register; the rotation pointer's selects held low
Vpointer pointer 0 0
XLinv3 q3 0 0 vdd vdd not3 sky130_fd_sc_hd__inv_1
XLnor45 q5 q4 0 0 vdd vdd edge45 sky130_fd_sc_hd__nor2b_1
XLnor01 q1 q0 0 0 vdd vdd edge01 sky130_fd_sc_hd__nor2b_1
XLnor23 q3 q2 0 0 vdd vdd edge23 sky130_fd_sc_hd__nor2b_1
XLor q6 edge45 edge01 edge23 0 0 vdd vdd any sky130_fd_sc_hd__or4_1
XLandor not3 q1 q5 0 0 vdd vdd odd sky130_fd_sc_hd__a21o_1
XLandnor not3 q1 q5 0 0 vdd vdd odd_b sky130_fd_sc_hd__a21oi_1
XLnor q6 edge45 edge01 edge23 0 0 vdd vdd none sky130_fd_sc_hd__nor4_1
XLmux51 q3 q2 q6 q5 pointer pointer 0 0 vdd vdd mux51 sky130_fd_sc_hd__mux4_1
XLmux52 q5 q4 q1 q0 pointer pointer 0 0 vdd vdd mux52 sky130_fd_sc_hd__mux4_1
XLmux54 q2 q1 q5 q4 pointer pointer 0 0 vdd vdd mux54 sky130_fd_sc_hd__mux4_1
XLmux55 q4 q0 q3 q6 pointer pointer 0 0 vdd vdd mux55 sky130_fd_sc_hd__mux4_1
XLmux57 q1 q0 q4 q3 pointer pointer 0 0 vdd vdd mux57 sky130_fd_sc_hd__mux4_1
XLmux59 q0 q6 q3 q2 pointer pointer 0 0 vdd vdd mux59 sky130_fd_sc_hd__mux4_1
XLmux61 q6 q2 q5 q1 pointer pointer 0 0 vdd vdd mux61 sky130_fd_sc_hd__mux4_1
Xregister0 clk q0 qpd_b 0 0 vdd vdd state0 sky130_fd_sc_hd__dfrtn_1
Xregister1 clk q1 qpd_b 0 0 vdd vdd state1 sky130_fd_sc_hd__dfrtn_1
Xregister2 clk q2 qpd_b 0 0 vdd vdd state2 sky130_fd_sc_hd__dfrtn_1
Xregister3 clk q3 qpd_b 0 0 vdd vdd state3 sky130_fd_sc_hd__dfrtn_1
Xregister4 clk q4 qpd_b 0 0 vdd vdd state4 sky130_fd_sc_hd__dfrtn_1
Xregister5 clk q5 qpd_b 0 0 vdd vdd state5 sky130_fd_sc_hd__dfrtn_1
Xregister6 clk q6 qpd_b 0 0 vdd vdd state6 sky130_fd_sc_hd__dfrtn_1

* thresholds_only = 1: the 40 MHz mode at op-amp 2's common mode, searches only (mismatch runs)
.param thresholds_only=0
Vthresholdsonly thresholdsonly 0 {thresholds_only}

.control
set num_threads=1
option noinit
* KLU: about 14% less CPU than the default solver at tt, same decisions
option klu
option bypass=1
* the default reltol resolves the latch input nodes only to about 1 mV, which is the
* overdrive under test: decisions near a threshold then follow the time grid
option reltol=1e-4
save v(vdd) v(x2p) v(x2n) v(qx2p) v(qx2n) v(thresholdsonly) i(vquantmeter) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
set failed = 0

* Every search run puts eight rising edges on the quantizer: edge 0 at a level under all
* thresholds, then edge k+1 at threshold k plus its trial offset. The level changes at the
* falling edges, when the DACs switch in the modulator, so each comparator comes to its trial
* from 0.2 V under, after a low decision. A successive approximation over 0 and +-16, 8, 4, 2, 1 mV
* brackets each threshold within 1 mV inside +-31 mV; a threshold never bracketed fails. The
* threshold is the bracket's middle in the level at the quantizer's inputs at the rising edge, as
* op-amp 2 delivers it in the modulator, not at the source behind the 200 Ohm.
* A last run climbs the same stair at 3 mV over each bracket's middle, where every comparator
* must rise after a low decision, then descends it at 3 mV under the middle, where every
* comparator must fall after a high decision 0.2 V over: the decision time is the worse of the
* two, and a decision that depends on the one before by 2 mV or more fails.

setplot const
let worstoffset = 0
let worstdecision = 0
let trial = vector(7)
let low = vector(7)
let high = vector(7)
let lownode = vector(7)
let highnode = vector(7)
let delays = vector(7)
let falls = vector(7)
let levels = vector(15)

op
let supply = v(vdd)
set supply_volts = "$&supply"
let flag = v(thresholdsonly)
set search_flag = "$&flag"
setplot const
let supply = $supply_volts
let vhalf = supply/2
set modes = ( 40 20 )
set shifts = ( 0 30 -30 )
set steps = ( 16 8 4 2 1 0 3 )
let reach = 31
let searchonly = $search_flag > 0.5
if searchonly
  set modes = ( 40 )
  set shifts = ( 0 )
  set steps = ( 32 16 8 4 2 1 0 )
  let reach = 63
end

foreach mode $modes
  if $mode = 20
    alter vhalf dc = $supply_volts
    alter vhalfb dc = 0
  end
  alter vbiaspd dc = 0
  alter vbiaspdb dc = $supply_volts
  let period = 25n*40/$mode
  let plus = period/2 - 100p
  set clock_high = "$&plus"
  set clock_period = "$&period"
  alter @vclock[pulse] = [ $supply_volts 0 59.95n 100p 100p $clock_high $clock_period ]

* common mode of op-amp 2 in this mode
  op
  let delivered = (v(x2p) + v(x2n))/2
  set delivered_volts = "$&delivered"
  let quantcurrent = i(vquantmeter)
  set quant_amps = "$&quantcurrent"
  alter iquant dc = $quant_amps
  alter vbiaspd dc = $supply_volts
  alter vbiaspdb dc = 0
  setplot const
  let opamp_cm = $delivered_volts
  let deliveredmv = opamp_cm*1000
  echo "x2_cm_$mode = $&deliveredmv"

  foreach shift $shifts
    let common = opamp_cm + $shift/1000
    set common_volts = "$&common"
    alter vcommon dc = $common_volts
    let trial = 0*trial
    let low = 0*low - 1
    let high = 0*high + 1
    let lownode = 0*lownode - 1
    let highnode = 0*highnode + 1
    let delays = 0*delays
    let falls = 0*falls

    foreach step $steps
      setplot const
* edges: 8 for a search run, 15 for the last run
      let edges = 8
      let levels[0] = -0.7
      foreach k 0 1 2 3 4 5 6
        let position = $k + 1
        let levels[position] = 0.2*($k - 3) + trial[$k]
      end
      if $step = 3
        let edges = 15
        foreach k 0 1 2 3 4 5 6
          let position = $k + 1
          let levels[position] = 0.2*($k - 3) + (low[$k] + high[$k])/2 + 0.003
          let position = 14 - $k
          let levels[position] = 0.2*($k - 3) + (low[$k] + high[$k])/2 - 0.003
        end
      end
      let stop = 60n + (edges - 0.5)*period
      set stop_time = "$&stop"
      set points = ( 0 -0.7 )
      let step_edge = 1
      while step_edge < edges
        let switch = 60n + (step_edge - 0.5)*period
        let switchend = switch + 100p
        let previous = step_edge - 1
        let before = levels[previous]
        let after = levels[step_edge]
        set points = ( $points $&switch $&before $&switchend $&after )
        let step_edge = step_edge + 1
      end
      alter @vstair[pwl] = [ $points ]
      tran 2.5n $stop_time
      set run = $curplot

      setplot const
      let index = vector(length({$run}.time))
* direction 1: the climb, -1: the descent of the last run
      set directions = 1
      if $step = 3
        set directions = ( 1 -1 )
      end
      foreach direction $directions
        foreach k 0 1 2 3 4 5 6
          let edge = 60n + ($k + 1)*period
          if $direction < 0
            let edge = 60n + (14 - $k)*period
          end
          let probe = edge + period/2 - 0.2n
          let i = vecmin(index + 1e9*(1 - ({$run}.time gt probe)))
          let qafter = {$run}.q{$k}[i]
          let i = vecmin(index + 1e9*(1 - ({$run}.time gt edge - 2n)))
          let qbefore = {$run}.q{$k}[i]
          if ($direction > 0) & (qbefore > vhalf)
            set failed = 1
            echo "comparator $k: q high before its trial edge ($mode MHz mode, $shift mV)"
          end
          if ($direction < 0) & (qbefore < vhalf)
            set failed = 1
            echo "comparator $k: q low before its descending trial edge ($mode MHz mode, $shift mV)"
          end
          if $step = 3
* q must end on the side of its trial; q that never crossed has no decision time
            let wrong = qafter lt vhalf
            if $direction < 0
              let wrong = qafter gt vhalf
            end
            if wrong
              set failed = 1
              if $direction > 0
                echo "comparator $k: no clean decision at 3 mV over its threshold ($mode MHz mode, $shift mV): q $&qafter V"
              else
                echo "comparator $k: no clean decision at 3 mV under its threshold ($mode MHz mode, $shift mV): q $&qafter V"
              end
            else
* decision: clk and q crossing half the supply, interpolated
              let i = vecmin(index + 1e9*(1 - (({$run}.time gt edge - 2n) & ({$run}.clk gt vhalf))))
              let tclk = {$run}.time[i-1] + (vhalf - {$run}.clk[i-1])*({$run}.time[i] - {$run}.time[i-1])/({$run}.clk[i] - {$run}.clk[i-1])
              if $direction > 0
                let i = vecmin(index + 1e9*(1 - (({$run}.time gt edge - 2n) & ({$run}.q{$k} gt vhalf))))
              else
                let i = vecmin(index + 1e9*(1 - (({$run}.time gt edge - 2n) & ({$run}.q{$k} lt vhalf))))
              end
              let tq = {$run}.time[i-1] + (vhalf - {$run}.q{$k}[i-1])*({$run}.time[i] - {$run}.time[i-1])/({$run}.q{$k}[i] - {$run}.q{$k}[i-1])
              let delay = (tq - tclk)*1e9
              if (delay < 0) | (delay > period*0.5e9)
                set failed = 1
                echo "comparator $k: decision outside the half period ($mode MHz mode, $shift mV, direction $direction): $&delay ns"
              else
                if $direction > 0
                  let delays[$k] = delay
                else
                  let falls[$k] = delay
                end
                if delay > worstdecision
                  let worstdecision = delay
                end
              end
            end
          else
* level at the quantizer's inputs just before the rising clock edge
            let i = vecmin(index + 1e9*(1 - (({$run}.time gt edge - 2n) & ({$run}.clk gt vhalf))))
            let node = {$run}.qx2p[i-1] - {$run}.qx2n[i-1] - 0.2*($k - 3)
            if qafter > vhalf
              let high[$k] = trial[$k]
              let highnode[$k] = node
              let trial[$k] = trial[$k] - $step/1000
            else
              let low[$k] = trial[$k]
              let lownode[$k] = node
              let trial[$k] = trial[$k] + $step/1000
            end
          end
        end
      end
      destroy $run
    end

* both sides of every bracket must have been seen
    foreach k 0 1 2 3 4 5 6
      if (lownode[$k] < -0.5) | (highnode[$k] > 0.5)
        set failed = 1
        echo "threshold_$k not found within +-$&reach mV ($mode MHz mode, $shift mV)"
      else
        let offset = 1000*(lownode[$k] + highnode[$k])/2
        let source = 1000*(low[$k] + high[$k])/2
        let delay = delays[$k]
        let fall = falls[$k]
        echo "comparator $k, $mode MHz mode, common mode $shift mV: threshold offset $&offset mV (at the source $&source mV), rise $&delay ns, fall $&fall ns"
        if abs(offset) > worstoffset
          let worstoffset = abs(offset)
        end
      end
    end
  end
end

if $failed = 0
  echo "offset_max_mv = $&worstoffset"
  if searchonly = 0
    echo "decision_ns = $&worstdecision"
  end
end
.endc
.end
