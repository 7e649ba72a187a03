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
* bypass caps put the sense pole far above the common-mode crossover
XCSP outp sense sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN outn sense sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* error amplifier
* 2x the bias diode, 20 uA
XMT ctail ibias vss vss sky130_fd_pr__nfet_01v8 w={8*scale} l=1 nf=1 ad={0.29*8*scale} as={0.29*8*scale} pd={2*(8*scale+0.29)} ps={2*(8*scale+0.29)}
* low Vt for headroom at 0.8 V
XMA senseload sense ctail vss sky130_fd_pr__nfet_01v8_lvt w={4*scale} l=0.5 nf=1 ad={0.29*4*scale} as={0.29*4*scale} pd={2*(4*scale+0.29)} ps={2*(4*scale+0.29)}
* matched to MA
XMB refload vcm ctail vss sky130_fd_pr__nfet_01v8_lvt w={4*scale} l=0.5 nf=1 ad={0.29*4*scale} as={0.29*4*scale} pd={2*(4*scale+0.29)} ps={2*(4*scale+0.29)}
* diode, keeps the pair balanced
XPA senseload senseload vdd vdd sky130_fd_pr__pfet_01v8_lvt w={4*scale} l=0.5 nf=1 ad={0.29*4*scale} as={0.29*4*scale} pd={2*(4*scale+0.29)} ps={2*(4*scale+0.29)}
* matched to PA
XPB refload refload vdd vdd sky130_fd_pr__pfet_01v8_lvt w={4*scale} l=0.5 nf=1 ad={0.29*4*scale} as={0.29*4*scale} pd={2*(4*scale+0.29)} ps={2*(4*scale+0.29)}
* 1:1 copy of the reference side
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
Cwire5 ctail vss 2f
.ends opamp_cmfb
