* Fully differential op-amp: two feedforward cells joined at every internal node, one common-mode loop
.subckt opamp inp inn drivep driven outp outn vcm ibias half half_b pd pd_b vdd vss scale=1 compensation=1 degeneration=1
* drivep and driven are the output devices' drains, outp and outn the loads and the common-mode
* sense; the level above joins them, and the stability bench breaks both loops there

* cell enables: A unless pd, B only in the 40 MHz mode
Xnor half pd vss vss vdd vdd second_on sky130_fd_sc_hd__nor2_1
Xinv second_on vss vss vdd vdd second_on_b sky130_fd_sc_hd__inv_1

XA inp inn drivep driven first_p first_n ffd_p ffd_n second_p second_n cmfb ibias pd_b pd vdd vss opamp_cell scale={scale} compensation={compensation} degeneration={degeneration}
XB inp inn drivep driven first_p first_n ffd_p ffd_n second_p second_n cmfb ibias second_on second_on_b vdd vss opamp_cell scale={scale} compensation={compensation} degeneration={degeneration}
Xcmfb outp outn vcm cmfb ibias pd pd_b vdd vss opamp_cmfb scale={scale}

* power-down pulls: the source switches leave these gates floating otherwise
XPFP first_p pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPFN first_n pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPDP ffd_p pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPDN ffd_n pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNSP second_p pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNSN second_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Stand-ins for the cut cell's gate capacitance. The cut cell's devices lose their channel with their
* current, so without these each joined node would carry less capacitance in the 20 MHz mode than in
* the 40 MHz mode. Source and drain on a mode line make a capacitor whose channel exists in that mode
* only; each is sized to the cut devices' loss (operating-point capacitances, tt and ss 85 C).
* M3, M4 and M6 lose 48 to 50 fF on each first-stage output
XKFP half first_p half vdd sky130_fd_pr__pfet_01v8_lvt w={9.6*scale} l=1 nf=1 ad={0.29*9.6*scale} as={0.29*9.6*scale} pd={2*(9.6*scale+0.29)} ps={2*(9.6*scale+0.29)}
XKFN half first_n half vdd sky130_fd_pr__pfet_01v8_lvt w={9.6*scale} l=1 nf=1 ad={0.29*9.6*scale} as={0.29*9.6*scale} pd={2*(9.6*scale+0.29)} ps={2*(9.6*scale+0.29)}
* M11 and M12 lose 6.3 fF on each feedforward mirror gate
XKDP half ffd_p half vdd sky130_fd_pr__pfet_01v8_lvt w={2.4*scale} l=0.8 nf=1 ad={0.29*2.4*scale} as={0.29*2.4*scale} pd={2*(2.4*scale+0.29)} ps={2*(2.4*scale+0.29)}
XKDN half ffd_n half vdd sky130_fd_pr__pfet_01v8_lvt w={2.4*scale} l=0.8 nf=1 ad={0.29*2.4*scale} as={0.29*2.4*scale} pd={2*(2.4*scale+0.29)} ps={2*(2.4*scale+0.29)}
* M1 and M9 lose 13 to 14 fF on each input; the second-stage gates' 2.5 fF is left
XKIP half_b inp half_b vss sky130_fd_pr__nfet_01v8_lvt w={3*scale} l=0.8 nf=1 ad={0.29*3*scale} as={0.29*3*scale} pd={2*(3*scale+0.29)} ps={2*(3*scale+0.29)}
XKIN half_b inn half_b vss sky130_fd_pr__nfet_01v8_lvt w={3*scale} l=0.8 nf=1 ad={0.29*3*scale} as={0.29*3*scale} pd={2*(3*scale+0.29)} ps={2*(3*scale+0.29)}
.ends opamp
