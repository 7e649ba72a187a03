* Constant-gm core, start-up, reference mirrors, vcm divider and ready detector
.subckt bias_core vrefp vrefn vcm ibias_op1 ibias_op2 ibias_quant iref_dac1 iref_dac2 ready balanced ref_gate ref_node nbias pd pd_b vdd vss dac2_scale=0.9475

* constant-gm core, K = 4
XN1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four separate unit devices for the K = 4 ratio
XN2a pbias nbias source vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2b pbias nbias source vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2c pbias nbias source vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2d pbias nbias source vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sets 10 uA at tt
XRS source vss vss sky130_fd_pr__res_high_po_1p41 l=36.5
* lvt: the standard pfet leaves no headroom at 1.62 V, -40 C
XP1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* weak pull-up, about 1 uA, loses to the sensing device once the core runs
XPS1 start pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* half the core current, holds the injector off in operation
XNS1 start nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* injector from the pmos diode into the nmos diode, self-limiting
XNS2 pbias start nbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* start stays high until the core runs; while it does, the reference gates are held off and
* ready low, so a rising supply cannot turn the copies fully on before the loop regulates
XPSI start_b start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNSI start_b start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPSG ref_gate start_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSD detect start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias outputs, 10 uA each
* long L against the drain voltage difference to the core
XPO1 ibias_op1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPO2 ibias_op2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPO3 ibias_quant pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference current, pass device and two copies
* long devices in strong inversion for the copies' matching: only Vt differs between devices, so the
* copy error goes as gm/Id (about 4.5 at tt) over the root of the area. L = 20 is the kit's longest;
* W/L = 2.5 leaves the gates at 0.54 V at ss, -40 C, where the amplifier's output still has room.
* Their gates are the V-to-I loop's compensation too.
XPR0 ref_main ref_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=20 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XPR1 dac1_main ref_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=20 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
* DAC2's copy scaled to set its unit current
XPR2 dac2_main ref_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w={50*dac2_scale} l=20 nf=1 ad={14.5*dac2_scale} as={14.5*dac2_scale} pd={100*dac2_scale+0.58} ps={100*dac2_scale+0.58}
* cascodes on vrefn hold the three drains equal; the pass cascode may enter triode at ff, where the drains still agree
XPC0 ref_node vrefn ref_main vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPC1 iref_dac1 vrefn dac1_main vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPC2 iref_dac2 vrefn dac2_main vdd sky130_fd_pr__pfet_01v8_lvt w={16*dac2_scale} l=1 nf=1 ad={4.64*dac2_scale} as={4.64*dac2_scale} pd={32*dac2_scale+0.58} ps={32*dac2_scale+0.58}

* common mode, drives gates only
XRV1 vrefp vcm vss sky130_fd_pr__res_high_po_0p69 l=100
XRV2 vcm vrefn vss sky130_fd_pr__res_high_po_0p69 l=100

* ready: the reference copy above a core fraction and the V-to-I amplifier balanced. The balance
* term holds ready low in a supply ramp until the supply lets ref_node reach vrefp, because the
* core fraction is still small there and the copy alone would trip early.
* quarter of the pass device, 3.75 uA
XPD1 detect ref_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
* a twelfth of the core current, 0.83 uA: trips at about a fifth of the reference. While the gate line
* slews, the long copies' drains supply part of their channel charge and their current lags the gate;
* tripping at a third let the kick carry the gate past its final value at 85 C, where the core runs hot.
XND1 detect nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND2 detect pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum-size pull-downs and inverters; the balance node would float in power-down
XNB2 balanced pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI1 detect_b detect vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNI1 detect_b detect vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI2 balanced_b balanced vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNI2 balanced_b balanced vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ready = NOR(detect_b, balanced_b), series pmos doubled to drive the start sequence
XPI3 ready_mid detect_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPI4 ready balanced_b ready_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNI3 ready detect_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNI4 ready balanced_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up of the reference: until the copy detector trips, 40 uA from the core pulls the 20 pF gate line down
* beside the amplifier's 10 uA, which alone would take about 2 us to slew it
XNK1 ref_gate detect_b kick vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNK2 kick nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* power-down: core gates to their off rails, start-up held off
XPP1 pbias pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNP1 nbias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNP2 start pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
Cw1 nbias vss 5f
Cw2 pbias vss 5f
Cw3 start vss 2f
Cw8 start_b vss 2f
Cw4 detect vss 2f
Cw5 ready vss 5f
Cw9 balanced_b vss 2f
Cw10 ready_mid vss 1f
Cw6 source vss 2f
Cw7 vcm vss 5f
.ends bias_core
