okaloop full scale: 2 R_in times DAC1's code-7 current per side, against 0.8 V, both modes
.include $ROOT/spice/bias.spice
.include $ROOT/spice/dac.spice

Vsupply vdd 0 {vdd}
Vlow vss 0 0
Vref_p vrefp 0 1.1
Vref_n vrefn 0 0.5
Vpd pd 0 0
Vpd_b pd_b 0 {vdd}
Vhalf half 0 0
Vhalf_b half_b 0 {vdd}

* bias with its V-to-I loop closed, every output loaded as in the modulator
Xbias vrefp vrefn vcm op1 op2 quant dac1 dac2 ready gate gate pd pd_b vdd vss bias
XLop1 op1 op1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLop2 op2 op2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLq quant quant vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLd2 dac2 pa2 na2 pb2 nb2 pc2 nc2 half half_b pd pd_b vdd vss dac_bias

* input resistors at full scale, 0.4 V either side of 0.8 V
Vin_p inp 0 1.2
Vin_n inn 0 0.4
Xrinp inp vgp half half_b vdd vss resistor_bank length=169
Xrinn inn vgn half half_b vdd vss resistor_bank length=169

* DAC1 at code 7 into its own virtual grounds
Vhigh high 0 {vdd}
Vdac_ref dac1 dac1_in 0
Xdac1 dacp dacn high high high high high high high vss vss vss vss vss vss vss
+ dac1_in half half_b pd pd_b vdd vss dac

* virtual grounds at 0.8 V
Vvg_p vgp 0 0.8
Vvg_n vgn 0 0.8
Vdac_p dacp 0 0.8
Vdac_n dacn 0 0.8

.control
set num_threads=1

* per side: input current into the virtual grounds at full scale, and DAC1's current out of them;
* full scale is the input that balances code 7, 0.8 V times their ratio
op
let input40 = (i(vvg_p) - i(vvg_n))/2
let dac40 = (i(vdac_p) - i(vdac_n))/2
let fs40 = 0.8*dac40/input40
let error40 = (fs40/0.8 - 1)*100
let dac40_ua = dac40*1e6
set error40 = "$&error40"

* the chain's terms, for a breakdown over samples: amplifier offset, R_ref against
* 2 R_in, the reference copy, and DAC1's ratio to its reference (28/21 at code 7)
let iref = i(vref_n) + i(vref_p)
let offset = (v(xbias.ref_node) - v(vrefp))/(v(vrefp) - v(vrefn))*100
let ratio = ((v(xbias.ref_node) - v(vrefn))/iref)/(0.8/input40)
let resistor = (1/ratio - 1)*100
let copy = (i(vdac_ref)/iref - 1)*100
let units = (dac40/i(vdac_ref)*21/28 - 1)*100
echo "term_offset_pct = $&offset"
echo "term_resistor_pct = $&resistor"
echo "term_copy_pct = $&copy"
echo "term_units_pct = $&units"
set dac40_ua = "$&dac40_ua"

let supply = v(vdd)
alter vhalf dc = supply
alter vhalf_b dc = 0
op
let input20 = (i(vvg_p) - i(vvg_n))/2
let dac20 = (i(vdac_p) - i(vdac_n))/2
let fs20 = 0.8*dac20/input20
let error20 = (fs20/0.8 - 1)*100
let dac20_ua = dac20*1e6
set error20 = "$&error20"
set dac20_ua = "$&dac20_ua"

* a reference that did not start gives no figure
if $dac40_ua > 10 & $dac20_ua > 5
  echo "error_pct = $error40"
  echo "error20_pct = $error20"
end
echo "dac1_40_ua = $dac40_ua"
echo "dac1_20_ua = $dac20_ua"
.endc
.end
