* Trimmed MIM integrating capacitor: 14 fixed units plus 1, 2, 4, 8 switched units of 62.8 fF
* The trim switches sit at top, the op-amp output side: their capacitance there costs
* little, where at the virtual ground it would lower the feedback factor. For the same
* reason the MIM top plate (the model's first terminal) faces the virtual ground, bottom,
* and the metal-3 bottom plate with its substrate capacitance, which the model leaves
* out, faces the op-amp output.
.subckt capacitor_bank top bottom trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b vdd vss

* fixed part, 0.88 pF: code 0 reaches 20/14 = 1.43 of the nominal product at code 6 and code 15
* 20/29 = 0.69
* 5.44 um square: 62.8 fF with the perimeter term, 1.25 of the 4.85 um unit of 50 fF
XCF0 bottom top sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCF1 bottom top sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCF2 bottom top sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCF3 bottom top sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCF4 bottom top sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCF5 bottom top sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCF6 bottom top sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCF7 bottom top sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCF8 bottom top sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCF9 bottom top sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCF10 bottom top sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCF11 bottom top sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCF12 bottom top sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCF13 bottom top sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44

* trim bit 0, 1 unit
XCT0_0 bottom switched0 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
* width follows the bit weight: same RC for every bit
XN0 switched0 trim0 top vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* twice the NMOS width; low Vt, top swings 0.3 to 1.3 V
XP0 switched0 trim0_b top vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* trim bit 1, 2 units
XCT1_0 bottom switched1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCT1_1 bottom switched1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
* width follows the bit weight: same RC for every bit
XN1 switched1 trim1 top vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* twice the NMOS width; low Vt, top swings 0.3 to 1.3 V
XP1 switched1 trim1_b top vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* trim bit 2, 4 units
XCT2_0 bottom switched2 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCT2_1 bottom switched2 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCT2_2 bottom switched2 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCT2_3 bottom switched2 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
* width follows the bit weight: same RC for every bit
XN2 switched2 trim2 top vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* twice the NMOS width; low Vt, top swings 0.3 to 1.3 V
XP2 switched2 trim2_b top vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* trim bit 3, 8 units
XCT3_0 bottom switched3 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCT3_1 bottom switched3 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCT3_2 bottom switched3 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCT3_3 bottom switched3 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCT3_4 bottom switched3 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCT3_5 bottom switched3 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCT3_6 bottom switched3 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCT3_7 bottom switched3 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
* width follows the bit weight: same RC for every bit
XN3 switched3 trim3 top vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* twice the NMOS width; low Vt, top swings 0.3 to 1.3 V
XP3 switched3 trim3_b top vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* estimated wire loads
Cwire1 switched0 vss 1f
Cwire2 switched1 vss 1f
Cwire3 switched2 vss 1f
Cwire4 switched3 vss 1f
Cwire5 top vss 5f
Cwire6 bottom vss 5f
.ends capacitor_bank
