* Amplifier of the reference V-to-I loop
.subckt bias_amp out inp inn nbias pd_b vdd vss

* tail, a copy of the core diode, 10 uA
XNT tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair, common mode at vrefp
XNA mirror inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB out inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same overdrive as the pass device at a third of its current: no systematic offset
XPA mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compensation: 2 pF on the dominant node, the mirror gates, for 45 degrees and more
XC1 out vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC2 out vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC3 out vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC4 out vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* power-down: output and mirror gates to vdd
XPP1 out pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPP2 mirror pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* estimated wire loads
Cw1 out vss 5f
Cw2 mirror vss 2f
Cw3 tail vss 2f
.ends bias_amp
