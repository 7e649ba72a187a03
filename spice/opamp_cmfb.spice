* Common-mode feedback and bias diode shared by the op-amp cells
.subckt opamp_cmfb outp outn vcm cmfb ibias pd pd_b vdd vss scale=1

* bias diode
* unit of every tail, 10 uA
XMBIAS ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds the bias gate at vss in power-down
XMBOFF ibias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output common-mode sense
* 1 MOhm per side: this load does not halve with the mode, so it is kept light
XRSP outp sense vss sky130_fd_pr__res_high_po_0p35 l=1080
XRSN outn sense vss sky130_fd_pr__res_high_po_0p35 l=1080

* error amplifier with a mirror load, about 55 dB of loop gain
* The resistor between the sources sets the pair's gm to about 4.4 uS, so over the Miller caps
* (0.2 pF) the loop's integrator zero sits near 3.5 MHz, well under the 15 to 90 MHz crossover of
* the path through the caps; above that zero the sense node's own pole costs no margin. The
* tails carry 1.25 uA in all so that refload slews at about 6 V/us: with 0.25 uA the common mode
* took 0.5 us to recover from the start and from the DAC references' settling at ss, -40 C.
* 1/16 of the bias diode each
XMTA ctaila ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB ctailb ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 330 kOhm, the drawn four-segment snake: gm/(1 + gm R/2) with gm about 17 uS; no drop at
* balance, so no headroom cost
XRDEG ctaila ctailb vss sky130_fd_pr__res_high_po_0p35 l=356.23
* low Vt for headroom at 0.8 V; 4 um2 for offset
XMA senseload sense ctaila vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB refload vcm ctailb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* low Vt for headroom; long for output resistance and matching
XPA senseload senseload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB refload senseload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Miller caps from the outputs, 0.1 pF each; each also loads its output differentially
XCMP outp refload sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCMN outn refload sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
* in power-down refload sits on the diode side, so XPC passes no current into XNOFF and the
* loop restarts near balance rather than from vdd, which took 0.5 us to slew at ss, -40 C
XPOFF refload pd_b senseload vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* control diode
* about 10 uA at balance
XPC cmfb refload vdd vdd sky130_fd_pr__pfet_01v8_lvt w={4*scale} l=0.5 nf=1 ad={0.29*4*scale} as={0.29*4*scale} pd={2*(4*scale+0.29)} ps={2*(4*scale+0.29)}
* 2.5x the control devices in each cell
XNC cmfb cmfb vss vss sky130_fd_pr__nfet_01v8 w={5*scale} l=0.5 nf=1 ad={0.29*5*scale} as={0.29*5*scale} pd={2*(5*scale+0.29)} ps={2*(5*scale+0.29)}
* holds the control gate at vss in power-down
XNOFF cmfb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
Cwire1 sense vss 2f
Cwire2 cmfb vss 2f
Cwire3 senseload vss 2f
Cwire4 refload vss 2f
Cwire5 ctaila vss 2f
Cwire6 ctailb vss 2f
.ends opamp_cmfb
