* Trimmed MIM integrating capacitor: 19 fixed units plus 1, 2, 4, 8 switched units of 50 fF
* The trim switches sit at top, the op-amp output side: their capacitance there costs
* little, where at the virtual ground it would lower the feedback factor. For the same
* reason the MIM top plate (the model's first terminal) faces the virtual ground, bottom,
* and the metal-3 bottom plate with its substrate capacitance, which the model leaves
* out, faces the op-amp output.
.subckt capacitor_bank top bottom trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b vdd vss

* fixed part, 0.95 pF
* 4.85 um square: 50 fF with the perimeter term
XCF0 bottom top sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCF1 bottom top sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCF2 bottom top sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCF3 bottom top sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCF4 bottom top sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCF5 bottom top sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCF6 bottom top sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCF7 bottom top sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCF8 bottom top sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCF9 bottom top sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCF10 bottom top sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCF11 bottom top sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCF12 bottom top sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCF13 bottom top sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCF14 bottom top sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCF15 bottom top sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCF16 bottom top sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCF17 bottom top sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCF18 bottom top sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* trim bit 0, 50 fF
XCT0_0 bottom switched0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* width follows the bit weight: same RC for every bit
XN0 switched0 trim0 top vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the NMOS width; low Vt, top swings 0.3 to 1.3 V
XP0 switched0 trim0_b top vdd sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim bit 1, 100 fF
XCT1_0 bottom switched1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCT1_1 bottom switched1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* width follows the bit weight: same RC for every bit
XN1 switched1 trim1 top vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice the NMOS width; low Vt, top swings 0.3 to 1.3 V
XP1 switched1 trim1_b top vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim bit 2, 200 fF
XCT2_0 bottom switched2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCT2_1 bottom switched2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCT2_2 bottom switched2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCT2_3 bottom switched2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* width follows the bit weight: same RC for every bit
XN2 switched2 trim2 top vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* twice the NMOS width; low Vt, top swings 0.3 to 1.3 V
XP2 switched2 trim2_b top vdd sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* trim bit 3, 400 fF
XCT3_0 bottom switched3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCT3_1 bottom switched3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCT3_2 bottom switched3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCT3_3 bottom switched3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCT3_4 bottom switched3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCT3_5 bottom switched3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCT3_6 bottom switched3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCT3_7 bottom switched3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* width follows the bit weight: same RC for every bit
XN3 switched3 trim3 top vss sky130_fd_pr__nfet_01v8_lvt w=8.0 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* twice the NMOS width; low Vt, top swings 0.3 to 1.3 V
XP3 switched3 trim3_b top vdd sky130_fd_pr__pfet_01v8_lvt w=16.0 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* estimated wire loads
Cwire1 switched0 vss 1f
Cwire2 switched1 vss 1f
Cwire3 switched2 vss 1f
Cwire4 switched3 vss 1f
Cwire5 top vss 5f
Cwire6 bottom vss 5f
.ends capacitor_bank
