* Flash comparator: two input pairs per side of the reference, preamp, isolated latch, SR latch
.subckt comparator inp inn refp refn clk q ibias half half_b pd pd_b vdd vss

* local bias, 5 uA in
* diode, long for mirror accuracy
XB1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* second diode half, doubles the diode in the 20 MHz mode so every tail halves
XB2 ibias ibias halfsource vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* switch, a few mV at 2.5 uA
XB3 halfsource half vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds the idle half at zero gate-source voltage
XB8 halfsource half_b ibias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* power-down pull-down
XB4 ibias pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 5 uA into the PMOS diode
XB5 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS diode, LVT for headroom at ss -40 C
XB6 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* power-down pull-up
XB7 pbias pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NMOS pairs, for references and inputs from 0.8 to 1.1 V
* 8 uA, wide for 0.15 V headroom at ss -40 C
XTNA tailna ibias vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=1 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38
* LVT for 0.8 V common mode at ss -40 C; 2 um2 for offset
XNA1 on inp tailna vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to XNA1
XNA2 op refp tailna vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 8 uA
XTNB tailnb ibias vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=1 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38
* as XNA1
XNB1 on refn tailnb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to XNB1
XNB2 op inn tailnb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS pairs, for references and inputs from 0.5 to 0.8 V
* 8 uA, LVT for headroom at ss -40 C
XTPA tailpa pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=1 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38
* LVT for 0.8 V common mode at ss -40 C; 2.4 um2 for offset
XPA1 foldp inp tailpa vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to XPA1
XPA2 foldn refp tailpa vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 8 uA
XTPB tailpb pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=1 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38
* as XPA1
XPB1 foldp refn tailpb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to XPB1
XPB2 foldn inn tailpb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS pair currents folded onto the preamp outputs
* diode, low gm keeps its mismatch small at the input
XFD1 foldp foldp vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1:1 mirror
XFM1 op foldp vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to XFD1
XFD2 foldn foldn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to XFM1
XFM2 on foldn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* power-down pull-down
XFP1 foldp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* power-down pull-down
XFP2 foldn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* preamp load, diodes and cross-coupled pair
* diode, LVT keeps the outputs near 0.8 V at ss -40 C
XLD1 op op vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched to XLD1
XLD2 on on vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.6 of the diode: gain without hysteresis
XLC1 op on vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
* matched to XLC1
XLC2 on op vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
* power-down pull-up
XLP1 op pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* power-down pull-up
XLP2 on pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clocked latch, driven only at its gates so its kickback reaches the preamp through Cgd
* tail switch
XKT latchtail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* LVT for 0.8 V preamp outputs at ss -40 C
XKI1 stackp op latchtail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched to XKI1
XKI2 stackn on latchtail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* regeneration
XKN1 latchp latchn stackp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to XKN1
XKN2 latchn latchp stackn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* regeneration
XKP1 latchp latchn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to XKP1
XKP2 latchn latchp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset
XKR1 latchp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* reset
XKR2 latchn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* reset
XKR3 stackp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* reset
XKR4 stackn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* equal inverter loads on both latch outputs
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
Cwireop op vss 2f
Cwireon on vss 2f
Cwirelp latchp vss 1f
Cwireln latchn vss 1f
Cwireq q vss 2f
.ends comparator
