* okaloop: second-order continuous-time delta-sigma modulator, 3-bit flash, 40 MHz and 20 MHz modes
.subckt okaloop inp inn clk half pd trim0 trim1 trim2 trim3 vrefp vrefn
+ d0 d1 d2 d3 d4 d5 d6 vdd vss

* control complements
Xhalf half vss vss vdd vdd half_b sky130_fd_sc_hd__inv_1
Xpd pd vss vss vdd vdd pd_b sky130_fd_sc_hd__inv_1
Xtrim0 trim0 vss vss vdd vdd trim0_b sky130_fd_sc_hd__inv_1
Xtrim1 trim1 vss vss vdd vdd trim1_b sky130_fd_sc_hd__inv_1
Xtrim2 trim2 vss vss vdd vdd trim2_b sky130_fd_sc_hd__inv_1
Xtrim3 trim3 vss vss vdd vdd trim3_b sky130_fd_sc_hd__inv_1

* start sequence on falling clock edges: ready frees the registers first, and 9 to 13 clock periods
* later the integrators, once the DAC references have settled. While held, each integrator's outputs
* and virtual grounds are shorted pairwise, so x2 is zero and the registers hold code 3 or 4.
Xstart1 clk ready pd_b vss vss vdd vdd run_registers sky130_fd_sc_hd__dfrtn_1
* divide by four for the wait; both stages stop once the integrators run
Xdivide1_next divide1 hold_b vss vss vdd vdd divide1_d sky130_fd_sc_hd__nor2_1
Xdivide1 clk divide1_d pd_b vss vss vdd vdd divide1 sky130_fd_sc_hd__dfrtn_1
Xdivide2_next divide2 hold_b vss vss vdd vdd divide2_d sky130_fd_sc_hd__nor2_1
Xdivide2 divide1 divide2_d pd_b vss vss vdd vdd divide2 sky130_fd_sc_hd__dfrtn_1
Xstart2 divide2 run_registers pd_b vss vss vdd vdd start2 sky130_fd_sc_hd__dfrtn_1
Xstart3 divide2 start2 pd_b vss vss vdd vdd start3 sky130_fd_sc_hd__dfrtn_1
Xstart4 divide2 start3 pd_b vss vss vdd vdd hold_b sky130_fd_sc_hd__dfrtn_1
Xhold hold_b vss vss vdd vdd hold sky130_fd_sc_hd__inv_1

Xbias vrefp vrefn vcm ibias_op1 ibias_op2 ibias_quant iref_dac1 iref_dac2 ready ref_gate ref_gate pd pd_b vdd vss bias

* loop filter
Xint1 inp inn vg1p vg1n x1p x1n x1p x1n vcm ibias_op1 half half_b pd pd_b hold hold_b
+ trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b vdd vss integrator1
Xint2 x1p x1n vg2p vg2n x2p x2n x2p x2n vcm ibias_op2 half half_b pd pd_b hold hold_b
+ trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b vdd vss integrator2

Xquant x2p x2n vrefp vrefn clk q0 q1 q2 q3 q4 q5 q6 ibias_quant half half_b pd pd_b vdd vss quantizer

* DWA rotator and pointer, and d[6:0]'s own registers fed ahead of it; kit cells from the flow
Xlogic clk run_registers q0 q1 q2 q3 q4 q5 q6 units0 units1 units2 units3 units4 units5 units6
+ d0 d1 d2 d3 d4 d5 d6 vdd vss modulator_logic

Xretime units0 units1 units2 units3 units4 units5 units6 clk run_registers
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit0_b bit1_b bit2_b bit3_b bit4_b bit5_b bit6_b vdd vss retiming

* feedback DACs: a high bit sinks from the positive virtual ground, so out_plus goes to the negative one.
* They start with the bias; until the start sequence ends the virtual-ground shorts carry their current.
Xdac1 vg1n vg1p bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit0_b bit1_b bit2_b bit3_b bit4_b bit5_b bit6_b
+ iref_dac1 half half_b pd pd_b vdd vss dac
Xdac2 vg2n vg2p bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit0_b bit1_b bit2_b bit3_b bit4_b bit5_b bit6_b
+ iref_dac2 half half_b pd pd_b vdd vss dac

* estimated wire loads between blocks
Cwire_x1p x1p vss 10f
Cwire_x1n x1n vss 10f
Cwire_x2p x2p vss 15f
Cwire_x2n x2n vss 15f
.ends okaloop
