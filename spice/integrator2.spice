* Second integrator: R_12 banks, op-amp, Rz banks in series with trimmed C2 banks, hold switches
.subckt integrator2 inp inn vgp vgn outp outn drivep driven vcm ibias half half_b pd pd_b hold hold_b
+ trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b vdd vss length_12=241 length_z=125 scale=1.2 compensation=3 degeneration=1

* input resistors
Xr12p inp vgp half half_b vdd vss resistor_bank length={length_12}
Xr12n inn vgn half half_b vdd vss resistor_bank length={length_12}

* twice the compensation: the feedback factor is low, so the feedforward zero must sit well under the crossover
* the loop break, drivep to outp and driven to outn, is joined at the top level
Xop vgp vgn drivep driven outp outn vcm ibias half half_b pd pd_b vdd vss opamp scale={scale} compensation={compensation} degeneration={degeneration}

* feedback: Rz, gated end at the virtual ground, then C2
Xrzp zerop vgp half half_b vdd vss resistor_bank length={length_z}
Xrzn zeron vgn half half_b vdd vss resistor_bank length={length_z}
* lead caps across Rz: 0.15 pF cancels the pole of Rz with the virtual-ground
* capacitance near 70 MHz, which otherwise takes the op-amp 2 loop unstable
XCzp0 zerop vgp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCzp1 zerop vgp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCzp2 zerop vgp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCzn0 zeron vgn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCzn1 zeron vgn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCzn2 zeron vgn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xc2p outn zerop trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b vdd vss capacitor_bank
Xc2n outp zeron trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b vdd vss capacitor_bank

* hold: outputs shorted together and virtual grounds shorted together, which empties C2
* differentially. Shorts across C2 tied the output common mode to the input pair's, and at
* ss, -40 C that loop latched with the input pair starved.
* wide enough to empty C2 within 10 ns
XNHO outp hold outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice the NMOS width
XPHO outp hold_b outn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* as XNHO
XNHV vgp hold vgn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as XPHO
XPHV vgp hold_b vgn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
Cwire1 vgp vss 5f
Cwire2 vgn vss 5f
Cwire3 zerop vss 3f
Cwire4 zeron vss 3f
Cwire5 outp vss 5f
Cwire6 outn vss 5f
.ends integrator2
