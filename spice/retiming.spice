* Falling-edge retiming registers and DAC switch drivers
.subckt retiming q0 q1 q2 q3 q4 q5 q6 clk reset_b d0 d1 d2 d3 d4 d5 d6 bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit0_b bit1_b bit2_b bit3_b bit4_b bit5_b bit6_b vdd vss

* per bit: register; inv_1 splitter; inv_2 drivers, each for eight switch gates and about 30 fF of wire; inv_1 output
* bit_b leads bit by one inverter (0.1 ns typical, 0.2 ns at ss -40 C); a second register per bit would balance them at three times the simulation time

* bit 0
Xff0 clk q0 reset_b vss vss vdd vdd state0 sky130_fd_sc_hd__dfrtn_1
Xsplit0 state0 vss vss vdd vdd state0_b sky130_fd_sc_hd__inv_1
Xdrive0 state0_b vss vss vdd vdd bit0 sky130_fd_sc_hd__inv_2
Xdrive0_b state0 vss vss vdd vdd bit0_b sky130_fd_sc_hd__inv_2
Xout0 state0_b vss vss vdd vdd d0 sky130_fd_sc_hd__inv_1

* bit 1
Xff1 clk q1 reset_b vss vss vdd vdd state1 sky130_fd_sc_hd__dfrtn_1
Xsplit1 state1 vss vss vdd vdd state1_b sky130_fd_sc_hd__inv_1
Xdrive1 state1_b vss vss vdd vdd bit1 sky130_fd_sc_hd__inv_2
Xdrive1_b state1 vss vss vdd vdd bit1_b sky130_fd_sc_hd__inv_2
Xout1 state1_b vss vss vdd vdd d1 sky130_fd_sc_hd__inv_1

* bit 2
Xff2 clk q2 reset_b vss vss vdd vdd state2 sky130_fd_sc_hd__dfrtn_1
Xsplit2 state2 vss vss vdd vdd state2_b sky130_fd_sc_hd__inv_1
Xdrive2 state2_b vss vss vdd vdd bit2 sky130_fd_sc_hd__inv_2
Xdrive2_b state2 vss vss vdd vdd bit2_b sky130_fd_sc_hd__inv_2
Xout2 state2_b vss vss vdd vdd d2 sky130_fd_sc_hd__inv_1

* bit 3
Xff3 clk q3 reset_b vss vss vdd vdd state3 sky130_fd_sc_hd__dfrtn_1
Xsplit3 state3 vss vss vdd vdd state3_b sky130_fd_sc_hd__inv_1
Xdrive3 state3_b vss vss vdd vdd bit3 sky130_fd_sc_hd__inv_2
Xdrive3_b state3 vss vss vdd vdd bit3_b sky130_fd_sc_hd__inv_2
Xout3 state3_b vss vss vdd vdd d3 sky130_fd_sc_hd__inv_1

* bit 4
Xff4 clk q4 reset_b vss vss vdd vdd state4 sky130_fd_sc_hd__dfrtn_1
Xsplit4 state4 vss vss vdd vdd state4_b sky130_fd_sc_hd__inv_1
Xdrive4 state4_b vss vss vdd vdd bit4 sky130_fd_sc_hd__inv_2
Xdrive4_b state4 vss vss vdd vdd bit4_b sky130_fd_sc_hd__inv_2
Xout4 state4_b vss vss vdd vdd d4 sky130_fd_sc_hd__inv_1

* bit 5
Xff5 clk q5 reset_b vss vss vdd vdd state5 sky130_fd_sc_hd__dfrtn_1
Xsplit5 state5 vss vss vdd vdd state5_b sky130_fd_sc_hd__inv_1
Xdrive5 state5_b vss vss vdd vdd bit5 sky130_fd_sc_hd__inv_2
Xdrive5_b state5 vss vss vdd vdd bit5_b sky130_fd_sc_hd__inv_2
Xout5 state5_b vss vss vdd vdd d5 sky130_fd_sc_hd__inv_1

* bit 6
Xff6 clk q6 reset_b vss vss vdd vdd state6 sky130_fd_sc_hd__dfrtn_1
Xsplit6 state6 vss vss vdd vdd state6_b sky130_fd_sc_hd__inv_1
Xdrive6 state6_b vss vss vdd vdd bit6 sky130_fd_sc_hd__inv_2
Xdrive6_b state6 vss vss vdd vdd bit6_b sky130_fd_sc_hd__inv_2
Xout6 state6_b vss vss vdd vdd d6 sky130_fd_sc_hd__inv_1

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
