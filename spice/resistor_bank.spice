* Mode-switched res_high_po bank: two equal branches, each with its own gate at the virtual-ground end
.subckt resistor_bank far vg half half_b vdd vss length=170

* branch always on: its gate is held on so both branches carry the same switch
XR1 far branch1 vss sky130_fd_pr__res_high_po_1p41 l={length}
* low Vt: a standard-Vt gate at 0.8 V is nearly off at ss, 1.62 V, -40 C
XN1 branch1 vdd vg vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS twice the NMOS width; 0.35 um is the shortest low-Vt PMOS
XP1 branch1 vss vg vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* branch opened in the 20 MHz mode; the resistor stays connected to keep its capacitance
XR2 far branch2 vss sky130_fd_pr__res_high_po_1p41 l={length}
* opened, both gates sit 0.6 V or more past their off rail, so even low Vt leaks little
XN2 branch2 half_b vg vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 branch2 half vg vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* stand-in for the opened branch: in the 40 MHz mode the virtual ground carries branch2's end
* (gate channel, drain, R2's end capacitance), in the 20 MHz mode this gate's, so it stays the same
* matched to XN2, on in the 20 MHz mode only
XN3 spare half vg vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to XP2, on in the 20 MHz mode only
XP3 spare half_b vg vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ends joined, no current: half the length less 2.4 um gives R2's end capacitance within 1%
XRS spare spare vss sky130_fd_pr__res_high_po_1p41 l={length/2-2.4}

* estimated wire loads
Cwire1 branch1 vss 2f
Cwire2 branch2 vss 2f
Cwire3 spare vss 2f
.ends resistor_bank
