* Quantizer reference ladder: six res_high_po segments from vrefn to vrefp
.subckt reference_ladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 vss

* 1.41 um wide for matching; about 2.1 kOhm each, 47 uA from the references.
* Each tap also sees the comparators' averaging resistors, 80 kOhm to x2's common mode in both
* modes (the quantizer adds a dummy load in the 20 MHz mode), which pull taps 1 and 5 and taps
* 2 and 4 toward 0.8 V. The inner segments carry that much less current and are longer by as
* much: the taps sit within 0.05 mV of 0.1 V steps at tt in both modes.
XR1 vrefn tap1 vss sky130_fd_pr__res_high_po_1p41 l=8
* 5% less current
XR2 tap1 tap2 vss sky130_fd_pr__res_high_po_1p41 l=8.51
* 8% less current
XR3 tap2 tap3 vss sky130_fd_pr__res_high_po_1p41 l=8.79
* as XR3
XR4 tap3 tap4 vss sky130_fd_pr__res_high_po_1p41 l=8.79
* as XR2
XR5 tap4 tap5 vss sky130_fd_pr__res_high_po_1p41 l=8.51
XR6 tap5 vrefp vss sky130_fd_pr__res_high_po_1p41 l=8

* estimated wire loads
Cwire1 tap1 vss 5f
Cwire2 tap2 vss 5f
Cwire3 tap3 vss 5f
Cwire4 tap4 vss 5f
Cwire5 tap5 vss 5f
.ends reference_ladder
