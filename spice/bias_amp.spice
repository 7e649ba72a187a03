* Amplifier of the reference V-to-I loop
.subckt bias_amp out balanced inp inn nbias pd_b vdd vss

* tail, a copy of the core diode, 10 uA
XNT tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, common mode at vrefp; 48 um2 each for the offset against the 0.6 V reference,
* deep in weak inversion so its gm outweighs the loads'. Its gate capacitance on the 40 kOhm
* ref_node is the loop's second pole, so the tail stays at 10 uA to keep the crossover at 1.4 to 3 MHz.
XNA mirror inp tail vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNB out inn tail vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* long loads in strong inversion: their gm is a quarter of the pair's, which keeps the low-Vt
* devices' Vt mismatch out of the offset; at the pass device's current density (5 uA against
* 15 uA), so the output rests where the mirror node does and there is no systematic offset
XPA mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4.8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4.8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* balance detector: high once the inp side carries a quarter of the tail, which puts inp within
* about 40 mV of inn, so the loop regulates; a half-size copy keeps the mirror pole where it was
XPQ balanced mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4.8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* an eighth of the core current, half of what the copy gives at balance
XNQ balanced nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* compensation: 2 pF beside the copies' gates on the dominant node, the reference gates
XC1 out vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* power-down: output and mirror gates to vdd
XPP1 out pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPP2 mirror pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* estimated wire loads
Cw1 out vss 5f
Cw2 mirror vss 2f
Cw3 tail vss 2f
Cw4 balanced vss 2f
.ends bias_amp
