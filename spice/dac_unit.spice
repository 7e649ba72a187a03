* Push-pull NRZ current-steering DAC unit of two identical halves
.subckt dac_unit out_plus out_minus bit bit_b pbias_a nbias_a pbias_b nbias_b pcasc ncasc vdd vss

* half a
* two source cells, each the reference diode's cell: 36 um2 in all, exact ratio at every corner;
* standard Vt for matching, W/L 0.5 so that their gate line stays 0.32 V over vss at ss, 1.62 V, -40 C
XPa1 middle_ap pbias_a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPa2 middle_ap pbias_a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* cascode holds the sources' drain against vdd and the output; fingers as the reference cascode's
XQa source_a pcasc middle_ap vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* lvt switches: the standard pfet does not turn on at 0.8 V, 1.62 V, -40 C
XSa1 out_plus bit_b source_a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSa2 out_minus bit source_a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two sink cells, 31 um2 in all: twice the first cut's area at the same W/L and drain voltage
XNa1 middle_an nbias_a vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNa2 middle_an nbias_a vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
* cascode: the sinks' drain stays at the reference's, whatever the switch drop
XKa sink_a ncasc middle_an vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* small switches, full-swing gates
XTa1 out_minus bit sink_a vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTa2 out_plus bit_b sink_a vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* half b, cut in the 20 MHz mode by its bias lines
XPb1 middle_bp pbias_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPb2 middle_bp pbias_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XQb source_b pcasc middle_bp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSb1 out_plus bit_b source_b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb2 out_minus bit source_b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNb1 middle_bn nbias_b vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNb2 middle_bn nbias_b vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=11.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XKb sink_b ncasc middle_bn vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTb1 out_minus bit sink_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTb2 out_plus bit_b sink_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire loads
Cw1 source_a vss 1f
Cw2 sink_a vss 1f
Cw3 middle_ap vss 1f
Cw4 middle_an vss 1f
Cw5 source_b vss 1f
Cw6 sink_b vss 1f
Cw7 middle_bp vss 1f
Cw8 middle_bn vss 1f
.ends dac_unit
