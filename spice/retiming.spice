* Falling-edge retiming registers and DAC switch drivers
.subckt retiming q0 q1 q2 q3 q4 q5 q6 clk reset_b bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit0_b bit1_b bit2_b bit3_b bit4_b bit5_b bit6_b vdd vss

* Bits 0 to 2 store their complement, so the reset code is 3 and the DACs push only one unit
* into the held integrators before the registers run. Each bit and bit_b path has two stages, an
* inverter or an always-on transmission gate and then the driver, so rising and falling codes
* switch alike. d[6:0] has registers of its own in the logic, ahead of the DWA rotator.

* bit 0, stored inverted
Xin0 q0 vss vss vdd vdd q0_b sky130_fd_sc_hd__inv_1
Xff0 clk q0_b reset_b vss vss vdd vdd state0 sky130_fd_sc_hd__dfrtn_1
Xsplit0 state0 vss vss vdd vdd state0_b sky130_fd_sc_hd__inv_1
* transmission gate matched to the splitter's delay
XN0 state0 vdd pass0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP0 state0 vss pass0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdrive0 pass0 vss vss vdd vdd bit0 sky130_fd_sc_hd__inv_2
Xdrive0_b state0_b vss vss vdd vdd bit0_b sky130_fd_sc_hd__inv_2

* bit 1, stored inverted
Xin1 q1 vss vss vdd vdd q1_b sky130_fd_sc_hd__inv_1
Xff1 clk q1_b reset_b vss vss vdd vdd state1 sky130_fd_sc_hd__dfrtn_1
Xsplit1 state1 vss vss vdd vdd state1_b sky130_fd_sc_hd__inv_1
* transmission gate matched to the splitter's delay
XN1 state1 vdd pass1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 state1 vss pass1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdrive1 pass1 vss vss vdd vdd bit1 sky130_fd_sc_hd__inv_2
Xdrive1_b state1_b vss vss vdd vdd bit1_b sky130_fd_sc_hd__inv_2

* bit 2, stored inverted
Xin2 q2 vss vss vdd vdd q2_b sky130_fd_sc_hd__inv_1
Xff2 clk q2_b reset_b vss vss vdd vdd state2 sky130_fd_sc_hd__dfrtn_1
Xsplit2 state2 vss vss vdd vdd state2_b sky130_fd_sc_hd__inv_1
* transmission gate matched to the splitter's delay
XN2 state2 vdd pass2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 state2 vss pass2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdrive2 pass2 vss vss vdd vdd bit2 sky130_fd_sc_hd__inv_2
Xdrive2_b state2_b vss vss vdd vdd bit2_b sky130_fd_sc_hd__inv_2

* bit 3
Xff3 clk q3 reset_b vss vss vdd vdd state3 sky130_fd_sc_hd__dfrtn_1
Xsplit3 state3 vss vss vdd vdd state3_b sky130_fd_sc_hd__inv_1
* transmission gate matched to the splitter's delay
XN3 state3 vdd pass3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 state3 vss pass3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdrive3 state3_b vss vss vdd vdd bit3 sky130_fd_sc_hd__inv_2
Xdrive3_b pass3 vss vss vdd vdd bit3_b sky130_fd_sc_hd__inv_2

* bit 4
Xff4 clk q4 reset_b vss vss vdd vdd state4 sky130_fd_sc_hd__dfrtn_1
Xsplit4 state4 vss vss vdd vdd state4_b sky130_fd_sc_hd__inv_1
* transmission gate matched to the splitter's delay
XN4 state4 vdd pass4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4 state4 vss pass4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdrive4 state4_b vss vss vdd vdd bit4 sky130_fd_sc_hd__inv_2
Xdrive4_b pass4 vss vss vdd vdd bit4_b sky130_fd_sc_hd__inv_2

* bit 5
Xff5 clk q5 reset_b vss vss vdd vdd state5 sky130_fd_sc_hd__dfrtn_1
Xsplit5 state5 vss vss vdd vdd state5_b sky130_fd_sc_hd__inv_1
* transmission gate matched to the splitter's delay
XN5 state5 vdd pass5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5 state5 vss pass5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdrive5 state5_b vss vss vdd vdd bit5 sky130_fd_sc_hd__inv_2
Xdrive5_b pass5 vss vss vdd vdd bit5_b sky130_fd_sc_hd__inv_2

* bit 6
Xff6 clk q6 reset_b vss vss vdd vdd state6 sky130_fd_sc_hd__dfrtn_1
Xsplit6 state6 vss vss vdd vdd state6_b sky130_fd_sc_hd__inv_1
* transmission gate matched to the splitter's delay
XN6 state6 vdd pass6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP6 state6 vss pass6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdrive6 state6_b vss vss vdd vdd bit6 sky130_fd_sc_hd__inv_2
Xdrive6_b pass6 vss vss vdd vdd bit6_b sky130_fd_sc_hd__inv_2

* estimated wire loads: bit lines run to both DACs
Cw1 bit0 vss 10f
Cw2 bit0_b vss 10f
Cw3 bit1 vss 10f
Cw4 bit1_b vss 10f
Cw5 bit2 vss 10f
Cw6 bit2_b vss 10f
Cw7 bit3 vss 10f
Cw8 bit3_b vss 10f
Cw9 bit4 vss 10f
Cw10 bit4_b vss 10f
Cw11 bit5 vss 10f
Cw12 bit5_b vss 10f
Cw13 bit6 vss 10f
Cw14 bit6_b vss 10f
Cw15 state0 vss 2f
Cw16 state1 vss 2f
Cw17 state2 vss 2f
Cw18 state3 vss 2f
Cw19 state4 vss 2f
Cw20 state5 vss 2f
Cw21 state6 vss 2f
.ends retiming
