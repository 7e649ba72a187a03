* 3-bit flash quantizer: reference ladder, bias, clock buffer, seven comparators
.subckt quantizer x2p x2n vrefp vrefn clk q0 q1 q2 q3 q4 q5 q6 ibias half half_b pd pd_b vdd vss

Xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 vss reference_ladder

* bias, 10 uA in, 5 uA sourced into each comparator
* diode, long for mirror accuracy
XD1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* power-down pull-down
XD2 ibias pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 5 uA into the PMOS diode
XD3 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS diode, LVT keeps the outputs in saturation at ss -40 C
XD4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* power-down pull-up
XD5 pbias pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 5 uA to comparator 0
XS0 ib0 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5 uA to comparator 1
XS1 ib1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5 uA to comparator 2
XS2 ib2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5 uA to comparator 3
XS3 ib3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5 uA to comparator 4
XS4 ib4 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5 uA to comparator 5
XS5 ib5 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5 uA to comparator 6
XS6 ib6 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clock buffer; pd holds the latches in reset
Xclkgate clk pd_b vss vss vdd vdd clkgate_b sky130_fd_sc_hd__nand2_2
Xclkdrive clkgate_b vss vss vdd vdd clklatch sky130_fd_sc_hd__inv_4

* comparator k: x2p against tap k, tap 6-k against x2n, threshold 0.2 (k-3) V
Xcomparator0 x2p x2n vrefn vrefp clklatch q0 ib0 half half_b pd pd_b vdd vss comparator
Xcomparator1 x2p x2n tap1 tap5 clklatch q1 ib1 half half_b pd pd_b vdd vss comparator
Xcomparator2 x2p x2n tap2 tap4 clklatch q2 ib2 half half_b pd pd_b vdd vss comparator
Xcomparator3 x2p x2n tap3 tap3 clklatch q3 ib3 half half_b pd pd_b vdd vss comparator
Xcomparator4 x2p x2n tap4 tap2 clklatch q4 ib4 half half_b pd pd_b vdd vss comparator
Xcomparator5 x2p x2n tap5 tap1 clklatch q5 ib5 half half_b pd pd_b vdd vss comparator
Xcomparator6 x2p x2n vrefp vrefn clklatch q6 ib6 half half_b pd pd_b vdd vss comparator

* estimated wire loads
Cwireclk clklatch vss 20f
Cwirex2p x2p vss 10f
Cwirex2n x2n vss 10f
.ends quantizer
