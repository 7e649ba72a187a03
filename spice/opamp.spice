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
.ends opamp
