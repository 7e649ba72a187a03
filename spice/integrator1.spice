* First integrator: R_in banks, op-amp, trimmed C1 banks with hold switches
.subckt integrator1 inp inn vgp vgn outp outn drivep driven vcm ibias half half_b pd pd_b hold hold_b
+ trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b vdd vss length_in=169 scale=1 compensation=2.5 degeneration=7

* input resistors
Xrinp inp vgp half half_b vdd vss resistor_bank length={length_in}
Xrinn inn vgn half half_b vdd vss resistor_bank length={length_in}

* degenerated gm3 and more compensation hold the loop crossover near 2.5 fs
* the loop break, drivep to outp and driven to outn, is joined at the top level
Xop vgp vgn drivep driven outp outn vcm ibias half half_b pd pd_b vdd vss opamp scale={scale} compensation={compensation} degeneration={degeneration}

* integrating capacitors
Xc1p outn vgp trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b vdd vss capacitor_bank
Xc1n outp vgn trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b vdd vss capacitor_bank

* hold: outputs shorted together and virtual grounds shorted together, which empties C1
* differentially. Shorts across C1 tied the output common mode to the input pair's, and at
* ss, -40 C that loop latched with the input pair starved.
* wide enough to empty C1 within 10 ns
XNHO outp hold outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice the NMOS width
XPHO outp hold_b outn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* as XNHO
XNHV vgp hold vgn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as XPHO
XPHV vgp hold_b vgn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drawn: wire loads come from the extracted layout
.ends integrator1
