* Quantizer reference ladder: six equal res_high_po segments from vrefn to vrefp
.subckt reference_ladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 vss

* 1.41 um wide for matching; about 2 kOhm each, 50 uA from the references
XR1 vrefn tap1 vss sky130_fd_pr__res_high_po_1p41 l=8
XR2 tap1 tap2 vss sky130_fd_pr__res_high_po_1p41 l=8
XR3 tap2 tap3 vss sky130_fd_pr__res_high_po_1p41 l=8
XR4 tap3 tap4 vss sky130_fd_pr__res_high_po_1p41 l=8
XR5 tap4 tap5 vss sky130_fd_pr__res_high_po_1p41 l=8
XR6 tap5 vrefp vss sky130_fd_pr__res_high_po_1p41 l=8

* estimated wire loads
Cwire1 tap1 vss 5f
Cwire2 tap2 vss 5f
Cwire3 tap3 vss 5f
Cwire4 tap4 vss 5f
Cwire5 tap5 vss 5f
.ends reference_ladder
