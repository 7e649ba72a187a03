* Flash comparator: resistive averaging of input and reference, StrongARM latch, SR latch
.subckt comparator inp inn refp refn clk q half_b pd vdd vss

* averaging: sump = (inp + refn)/2 against sumn = (inn + refp)/2, both near 0.8 V at every
* threshold, so the latch sees one common mode. Each arm is two gated 160 kOhm branches, one
* opened in the 20 MHz mode: the load on x2 (23 kOhm a side for seven comparators at
* 40 MHz) halves with the op-amp's conductances, as the loop filter's mode match needs.
* branch always on
XRPI1 inp onpi vss sky130_fd_pr__res_high_po_0p35 l=160
* low Vt, on at 0.8 V at ss, 1.62 V, -40 C; both branches carry one, so the ratio is exactly two
XSPI1 onpi vdd sump vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* branch opened in the 20 MHz mode
XRPI2 inp offpi vss sky130_fd_pr__res_high_po_0p35 l=160
* matched to XSPI1
XSPI2 offpi half_b sump vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as XRPI1
XRPR1 refn onpr vss sky130_fd_pr__res_high_po_0p35 l=160
XSPR1 onpr vdd sump vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as XRPI2
XRPR2 refn offpr vss sky130_fd_pr__res_high_po_0p35 l=160
XSPR2 offpr half_b sump vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as XRPI1
XRNI1 inn onni vss sky130_fd_pr__res_high_po_0p35 l=160
XSNI1 onni vdd sumn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as XRPI2
XRNI2 inn offni vss sky130_fd_pr__res_high_po_0p35 l=160
XSNI2 offni half_b sumn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as XRPI1
XRNR1 refp onnr vss sky130_fd_pr__res_high_po_0p35 l=160
XSNR1 onnr vdd sumn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as XRPI2
XRNR2 refp offnr vss sky130_fd_pr__res_high_po_0p35 l=160
XSNR2 offnr half_b sumn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* StrongARM latch, evaluates while clk is high and resets every node while it is low,
* so no decision carries into the next one
* tail switch
XT tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* LVT for 0.8 V inputs at ss -40 C; 2 um2 for offset
XIP stackp sump tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to XIP
XIN stackn sumn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* regeneration
XNP latchp latchn stackp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to XNP
XNN latchn latchp stackn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* regeneration
XPP latchp latchn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to XPP
XPN latchn latchp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset
XRLP latchp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* reset
XRLN latchn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* reset
XRSP stackp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* reset
XRSN stackn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* equal inverter loads on both latch outputs; an SR latch gate on a latch node would load it
* by the held state, which biases the next decision toward that state
* minimum inverter
XIS1 set latchp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum inverter
XIS2 set latchp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to XIS1
XIR1 reset latchn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* matched to XIS2
XIR2 reset latchn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR latch; pd forces q low
* NOR3 pull-down
XQN1 q reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* NOR3 pull-down
XQN2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* NOR3 pull-down
XQN3 q pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* three in series, wide for the rising edge
XQP1 qs1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* three in series
XQP2 qs2 reset qs1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* three in series
XQP3 q qb qs2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NOR2 pull-down
XQBN1 qb set vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* NOR2 pull-down
XQBN2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* two in series
XQBP1 qbs set vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* two in series
XQBP2 qb q qbs vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* estimated wire loads
Cwiresp sump vss 2f
Cwiresn sumn vss 2f
Cwirelp latchp vss 1f
Cwireln latchn vss 1f
Cwireq q vss 2f
.ends comparator
