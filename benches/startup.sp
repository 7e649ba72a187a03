okaloop bias start-up: 10 us supply ramp, and power-down release with the supply up
.include $ROOT/spice/bias.spice

.param tramp=10u trelease=10u tstop=14u

* supplies and references
Vref_p vrefp 0 1.1
Vref_n vrefn 0 0.5
Vlow vss 0 0
Vramp vdd_ramp 0 pwl(0 0 {tramp} {vdd})
Vsupply vdd 0 {vdd}
Vpd pd 0 pwl(0 {vdd} {trelease} {vdd} {trelease+1n} 0)
Vpd_b pd_b 0 pwl(0 0 {trelease} 0 {trelease+1n} {vdd})

* supply ramp, pd held low; the DAC reference inputs are the real ones
Xramp vrefp vrefn vcm_r op1_r op2_r quant_r dac1_r dac2_r ready_r gate_r gate_r vss vdd_ramp vdd_ramp vss bias
Vm1r op1_r op1_rl 0
Vm2r dac1_r dac1_rl 0
Vm3r dac2_r dac2_rl 0
XLop1r op1_rl op1_rl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLop2r op2_r op2_r vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLqr quant_r quant_r vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLd1r dac1_rl pa1r na1r pb1r nb1r pc1r nc1r vss vdd_ramp vss vdd_ramp vdd_ramp vss dac_bias
XLd2r dac2_rl pa2r na2r pb2r nb2r pc2r nc2r vss vdd_ramp vss vdd_ramp vdd_ramp vss dac_bias

* power-down release
Xrel vrefp vrefn vcm op1 op2 quant dac1 dac2 ready gate gate pd pd_b vdd vss bias
Vm1 op1 op1_l 0
Vm2 dac1 dac1_l 0
Vm3 dac2 dac2_l 0
XLop1 op1_l op1_l vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLop2 op2 op2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLq quant quant vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLd1 dac1_l pa1 na1 pb1 nb1 pc1 nc1 vss vdd pd pd_b vdd vss dac_bias
XLd2 dac2_l pa2 na2 pb2 nb2 pc2 nc2 vss vdd pd pd_b vdd vss dac_bias

.control
set num_threads=1
save i(vm1r) i(vm2r) i(vm3r) i(vm1) i(vm2) i(vm3) i(vsupply) vdd ready ready_r
tran 2n 14u

* final values over the last 0.5 us
let iop_r = i(vm1r)
let idac1_r = i(vm2r)
let idac2_r = i(vm3r)
let iop = i(vm1)
let idac1 = i(vm2)
let idac2 = i(vm3)
meas tran fop_r avg iop_r from=13.5u to=14u
meas tran fdac1_r avg idac1_r from=13.5u to=14u
meas tran fdac2_r avg idac2_r from=13.5u to=14u
meas tran fop avg iop from=13.5u to=14u
meas tran fdac1 avg idac1 from=13.5u to=14u
meas tran fdac2 avg idac2 from=13.5u to=14u

* last exit from the 2% band; a failed measure keeps the -1 it starts from
let eop_r = abs(iop_r/fop_r - 1)
let edac1_r = abs(idac1_r/fdac1_r - 1)
let edac2_r = abs(idac2_r/fdac2_r - 1)
let eop = abs(iop/fop - 1)
let edac1 = abs(idac1/fdac1 - 1)
let edac2 = abs(idac2/fdac2 - 1)
let top_r = -1
let tdac1_r = -1
let tdac2_r = -1
let top = -1
let tdac1 = -1
let tdac2 = -1
let tready_r = -1
let tready = -1
meas tran top_r when eop_r=0.02 cross=last
meas tran tdac1_r when edac1_r=0.02 cross=last
meas tran tdac2_r when edac2_r=0.02 cross=last
meas tran top when eop=0.02 cross=last
meas tran tdac1 when edac1=0.02 cross=last
meas tran tdac2 when edac2=0.02 cross=last
meas tran tready_r when ready_r=0.9 rise=last
meas tran tready when ready=0.9 rise=last
meas tran ready_low max ready from=9u to=10u

let failed = 0
if top_r < 0 | tdac1_r < 0 | tdac2_r < 0 | top < 0 | tdac1 < 0 | tdac2 < 0 | tready < 0 | tready_r < 0
  let failed = 1
end

* ramp: time after the supply reaches vdd (zero if settled before); release: time after pd falls
let tramp = 10u
let trelease = 10u
let sramp = max(max(top_r, tdac1_r), tdac2_r) - tramp
let srelease = max(max(top, tdac1), tdac2) - trelease
if sramp < 0
  let sramp = 0
end
let settle = max(sramp, srelease)*1e6
let ready_ramp = (tready_r - tramp)*1e6
let ready_release = (tready - trelease)*1e6
meas tran isupply avg i(vsupply) from=13.5u to=14u
meas tran vsupply avg v(vdd) from=13.5u to=14u
let power_mw = -isupply*vsupply*1e3
let op1_ua = fop*1e6
let dac1_ua = fdac1*1e6
let dac2_ua = fdac2*1e6
if failed = 0
  echo "bias_settle_us = $&settle"
  echo "ramp_settle_us = $&sramp"
  echo "release_settle_us = $&srelease"
  echo "ready_after_ramp_us = $&ready_ramp"
  echo "ready_after_release_us = $&ready_release"
end
echo "ready_during_pd_v = $&ready_low"
echo "op1_ua = $&op1_ua"
echo "dac1_ua = $&dac1_ua"
echo "dac2_ua = $&dac2_ua"
echo "bias_power_mw = $&power_mw"
.endc
.end
