* 3-bit flash quantizer: reference ladder, clock buffer, seven comparators
.subckt quantizer x2p x2n vrefp vrefn clk q0 q1 q2 q3 q4 q5 q6 ibias half half_b pd pd_b vdd vss
* half_b gates the averaging resistors, half the ladder's dummy load

Xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 vss reference_ladder

* The arms load each tap with 80 kOhm to x2's common mode at 40 MHz and 160 kOhm at 20 MHz.
* In the 20 MHz mode these branches add the missing 160 kOhm from taps 1 and 5, and from taps
* 2 and 4, to their middle (tap 3's level), so the ladder sees one load in both modes.
* as the arms' branches
XRDA1 tap1 dummya1 vss sky130_fd_pr__res_high_po_0p35 l=160
* on in the 20 MHz mode, as the arms' switches
XSDA dummya1 half dummya2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as XRDA1
XRDA2 dummya2 tap5 vss sky130_fd_pr__res_high_po_0p35 l=160
* as XRDA1
XRDB1 tap2 dummyb1 vss sky130_fd_pr__res_high_po_0p35 l=160
* as XSDA
XSDB dummyb1 half dummyb2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as XRDA1
XRDB2 dummyb2 tap4 vss sky130_fd_pr__res_high_po_0p35 l=160

* the latches draw no bias; the diode keeps the bias output loaded as before
XD1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* clock buffer; pd holds the latches in reset
Xclkgate clk pd_b vss vss vdd vdd clkgate_b sky130_fd_sc_hd__nand2_2
Xclkdrive clkgate_b vss vss vdd vdd clklatch sky130_fd_sc_hd__inv_4

* comparator k: x2p with tap 6-k against x2n with tap k, threshold 0.2 (k-3) V
Xcomparator0 x2p x2n vrefn vrefp clklatch q0 half_b pd vdd vss comparator
Xcomparator1 x2p x2n tap1 tap5 clklatch q1 half_b pd vdd vss comparator
Xcomparator2 x2p x2n tap2 tap4 clklatch q2 half_b pd vdd vss comparator
Xcomparator3 x2p x2n tap3 tap3 clklatch q3 half_b pd vdd vss comparator
Xcomparator4 x2p x2n tap4 tap2 clklatch q4 half_b pd vdd vss comparator
Xcomparator5 x2p x2n tap5 tap1 clklatch q5 half_b pd vdd vss comparator
Xcomparator6 x2p x2n vrefp vrefn clklatch q6 half_b pd vdd vss comparator

* estimated wire loads
Cwireclk clklatch vss 20f
Cwirex2p x2p vss 10f
Cwirex2n x2n vss 10f
.ends quantizer
