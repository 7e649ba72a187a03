# First integrator: R_in banks, op-amp 1 and the trimmed C1 banks, drawn with the
# kit's device generators and written to build/integrator1/integrator1.gds.
set root [file dirname [file dirname [file normalize [info script]]]]
set out $root/build/integrator1
file mkdir $out
cd $out

# device cells are drawn afresh: Magic would load a stale one from disk
foreach stale [glob -nocomplain *.mag] {
    file delete $stale
}
drc off
snap internal
source $root/layout/wiring.tcl
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# Device entries, {cell instance {pin net ...}}. Sizes are the schematic's.
proc nmos {inst w l d g s {type nfet_01v8}} {
    list [mos_cell sky130_fd_pr__$type $w $l] $inst [list d $d g $g s $s b vss]
}
proc pmos {inst w l d g s {type pfet_01v8}} {
    list [mos_cell sky130_fd_pr__$type $w $l] $inst [list d $d g $g s $s b vdd]
}

# ---------------------------------------------------------------------------
# Op-amp cell devices, one list for each row
proc cell_nmos {x inp inn outp outn enable enable_b} {
    set n "${x}_"
    list \
        [nmos ${n}mgate 1 0.15 ${n}tailgate $enable ibias nfet_01v8_lvt] \
        [nmos ${n}moff 1 0.15 ${n}tailgate $enable_b vss] \
        [nmos ${n}mt1 16 1 ${n}tail1 ${n}tailgate vss] \
        [nmos ${n}m1p 10 0.25 xop_first_p $inp ${n}tail1 nfet_01v8_lvt] \
        [nmos ${n}m1n 10 0.25 xop_first_n $inn ${n}tail1 nfet_01v8_lvt] \
        [nmos ${n}mt3p 4 1 ${n}source_p ${n}tailgate vss] \
        [nmos ${n}mt3n 4 1 ${n}source_n ${n}tailgate vss] \
        [nmos ${n}s5p 3 0.15 ${n}sink5p $enable vss] \
        [nmos ${n}s5n 3 0.15 ${n}sink5n $enable vss] \
        [nmos ${n}s13p 1 0.15 ${n}sink13p $enable vss] \
        [nmos ${n}s13n 1 0.15 ${n}sink13n $enable vss] \
        [nmos ${n}s14p 1 0.15 ${n}sink14p $enable vss] \
        [nmos ${n}s14n 1 0.15 ${n}sink14n $enable vss] \
        [nmos ${n}m9p 4 0.5 xop_ffd_n $inp ${n}source_p nfet_01v8_lvt] \
        [nmos ${n}m9n 4 0.5 xop_ffd_p $inn ${n}source_n nfet_01v8_lvt] \
        [nmos ${n}m14p 2 0.5 xop_second_p xop_cmfb ${n}sink14p] \
        [nmos ${n}m14n 2 0.5 xop_second_n xop_cmfb ${n}sink14n] \
        [nmos ${n}m5p 2 0.25 $outp xop_second_p ${n}sink5p] \
        [nmos ${n}m5n 2 0.25 $outn xop_second_n ${n}sink5n] \
        [nmos ${n}m13p 1 0.25 xop_second_p xop_second_p ${n}sink13p] \
        [nmos ${n}m13n 1 0.25 xop_second_n xop_second_n ${n}sink13n]
}

proc cell_pmos {x outp outn enable_b} {
    set n "${x}_"
    list \
        [pmos ${n}s3p 2 0.15 ${n}load3p $enable_b vdd] \
        [pmos ${n}s3n 2 0.15 ${n}load3n $enable_b vdd] \
        [pmos ${n}s4p 2 0.15 ${n}load4p $enable_b vdd] \
        [pmos ${n}s4n 2 0.15 ${n}load4n $enable_b vdd] \
        [pmos ${n}m3p 3 1 xop_first_p xop_first_p ${n}load3p pfet_01v8_lvt] \
        [pmos ${n}m3n 3 1 xop_first_n xop_first_n ${n}load3n pfet_01v8_lvt] \
        [pmos ${n}m4p 2.9 1 xop_first_p xop_first_n ${n}load4p pfet_01v8_lvt] \
        [pmos ${n}m4n 2.9 1 xop_first_n xop_first_p ${n}load4n pfet_01v8_lvt] \
        [pmos ${n}s6p 4 0.15 ${n}out6p $enable_b vdd] \
        [pmos ${n}s6n 4 0.15 ${n}out6n $enable_b vdd] \
        [pmos ${n}m6p 7.5 1 $outp xop_first_p ${n}out6p pfet_01v8_lvt] \
        [pmos ${n}m6n 7.5 1 $outn xop_first_n ${n}out6n pfet_01v8_lvt] \
        [pmos ${n}s11p 2 0.15 ${n}mirror11p $enable_b vdd] \
        [pmos ${n}s11n 2 0.15 ${n}mirror11n $enable_b vdd] \
        [pmos ${n}s12p 2.8 0.15 ${n}mirror12p $enable_b vdd] \
        [pmos ${n}s12n 2.8 0.15 ${n}mirror12n $enable_b vdd] \
        [pmos ${n}m11p 2.8 0.35 xop_ffd_p xop_ffd_p ${n}mirror11p pfet_01v8_lvt] \
        [pmos ${n}m11n 2.8 0.35 xop_ffd_n xop_ffd_n ${n}mirror11n pfet_01v8_lvt] \
        [pmos ${n}m12p 3.5 0.35 xop_second_p xop_ffd_p ${n}mirror12p pfet_01v8_lvt] \
        [pmos ${n}m12n 3.5 0.35 xop_second_n xop_ffd_n ${n}mirror12n pfet_01v8_lvt]
}

proc items_width {items gap} {
    global cells
    set width 0
    foreach item $items {
        lassign [lindex $cells([lindex $item 0]) 2] x1 y1 x2 y2
        incr width [expr {$x2 - $x1 + $gap}]
    }
    return $width
}

# ---------------------------------------------------------------------------
set top integrator1
load $top
set x0 0
set y 0
set gap 100

# C1 banks: columns of two 62.8 fF units. The order from the middle out is the
# same on both sides, so the outer columns keep each bank's centroid at the
# middle. The centre block holds one pair of each bank's fixed part and bit 1
# and its bit-0 unit; with one odd unit a bank it can only come to within half
# a unit-pitch of zero (0.14 um over a bank of 29 units).
set unit 5.44
set pair [mim_cell $unit $unit 2]
set single [mim_cell $unit $unit 1]
set spare [mim_cell $unit $unit 1 1]
set spares [mim_cell $unit $unit 2 1]
set outer {F p F n B3 p B3 n F p F n B2 p B2 n F p F n B3 p B3 n}
set centre {B0 n B1 p F n F p B1 n B0 p}
set left {}
foreach {bit side} $outer {
    set left [linsert $left 0 [list $bit $side]]
}
set columns [concat [list {D -}] $left]
foreach {bit side} $centre {
    lappend columns [list $bit $side]
}
foreach {bit side} $outer {
    lappend columns [list $bit $side]
}
lappend columns {D -}

lassign [lindex $cells($pair) 2] px1 py1 px2 py2
lassign [lindex $cells($single) 2] sx1 sy1 sx2 sy2
# 8.6 um pitch leaves the 1.2 um bottom-plate spacing and room for the risers
set pitch [um 8.6]
set column_top [expr {$y + $py2 - $py1}]
set x [expr {$x0 - $px1}]
set index 0
foreach column $columns {
    lassign $column bit side
    if {$side eq "p"} {
        set plates {top vgp}
        set plate outn
        set bank xc1p
    } else {
        set plates {top vgn}
        set plate outp
        set bank xc1n
    }
    switch $bit {
        F {lappend plates bottom $plate}
        B3 {lappend plates bottom ${bank}_switched3}
        B2 {lappend plates bottom ${bank}_switched2}
        B1 {lappend plates bottom ${bank}_switched1}
        B0 {lappend plates bottom ${bank}_switched0}
    }
    if {$bit eq "D"} {
        place $spares c1_dummy$index $x [expr {$column_top - $py2}] {joined vss}
    } elseif {$bit eq "B0"} {
        set upper [expr {$column_top - $sy2}]
        place $single c1_${side}_$index $x $upper $plates
        # 2 um below: bottom plates of different nets need 1.2 um
        set lower [expr {$upper - ($sy2 - $sy1) - [um 2]}]
        place $spare c1_spare$index $x $lower {}
        # the spare joins the unit's bottom plate above it
        foreach t [lindex $cells($single) 1] {
            if {[lindex $t 0] eq "bottom"} {lassign $t pin layer bx1 bx2 btop}
        }
        rect metal4 [expr {$x + $bx1}] [expr {$lower + $btop}] [expr {$x + $bx2}] [expr {$upper - $btop}]
    } else {
        place $pair c1_${side}_$index $x [expr {$column_top - $py2}] $plates
    }
    incr x $pitch
    incr index
}
set width [expr {$x - $pitch + $px2}]
obstacle "" [expr {$x0 - 300}] [expr {$y - 300}] [expr {$width + 300}] [expr {$column_top + 300}]

# Wider track pitch here, since every track runs the whole array. Both cap
# channels start 2 um up: a via pad must stay 1.34 um from an unrelated MIM.
set y [channel 320 400]

# Resistors: the stand-ins for the opened R_in branches, the R_in branches in
# common centroid between two dummies, then the gm3 degeneration and the
# common-mode sense resistors
# Snakes of two or twelve segments. A 0.35 um bend reads about 4 um short, so
# the degeneration segments are 16.015 um for 28 um in all.
set rin [res_cell sky130_fd_pr__res_high_po_1p41 84.5 2]
# stand-in for the opened branch's end: half of R_in less 2.4 um, ends joined
set spare [res_cell sky130_fd_pr__res_high_po_1p41 40.9 2]
set rdeg [res_cell sky130_fd_pr__res_high_po_0p35 16.015 2]
set rsense [res_cell sky130_fd_pr__res_high_po_0p35 90 12]
set rcommon [res_cell sky130_fd_pr__res_high_po_0p35 90 4]
set items [list \
    [list $spare xrinp_xrs {a spare_p b spare_p body vss}] \
    [list $spare xrinn_xrs {a spare_n b spare_n body vss}] \
    [list $rin rin_dummy0 {a vss b vss body vss}] \
    [list $rin xrinp_xr1 {a inp b xrinp_branch1 body vss}] \
    [list $rin xrinn_xr1 {a inn b xrinn_branch1 body vss}] \
    [list $rin xrinn_xr2 {a inn b xrinn_branch2 body vss}] \
    [list $rin xrinp_xr2 {a inp b xrinp_branch2 body vss}] \
    [list $rin rin_dummy1 {a vss b vss body vss}] \
    [list $rdeg xop_xa_xrdeg {a xop_xa_source_p b xop_xa_source_n body vss}] \
    [list $rdeg xop_xb_xrdeg {a xop_xb_source_p b xop_xb_source_n body vss}] \
    [list $rsense xop_xcmfb_xrsp {a outp b xop_xcmfb_sense body vss}] \
    [list $rsense xop_xcmfb_xrsn {a outn b xop_xcmfb_sense body vss}] \
    [list $rcommon xop_xcmfb_xrdeg {a xop_xcmfb_ctaila b xop_xcmfb_ctailb body vss}] \
]
set right [row $items $x0 $y $gap]
set width [expr {max($width, $right)}]
set y [channel]

# R_in gates, hold switches and trim switches, NMOS then PMOS
set items {}
foreach side {p n} {
    lappend items [nmos xrin${side}_xn1 4 0.15 xrin${side}_branch1 vdd vg$side nfet_01v8_lvt]
    lappend items [nmos xrin${side}_xn2 4 0.15 xrin${side}_branch2 half_b vg$side nfet_01v8_lvt]
    lappend items [nmos xrin${side}_xn3 4 0.15 spare_$side half vg$side nfet_01v8_lvt]
}
lappend items [nmos xnho 2 0.15 outp hold outn nfet_01v8_lvt]
lappend items [nmos xnhv 2 0.15 vgp hold vgn nfet_01v8_lvt]
foreach side {p n} plate {outn outp} {
    foreach bit {0 1 2 3} w {1.25 2.5 5 10} {
        lappend items [nmos xc1${side}_xn$bit $w 0.15 xc1${side}_switched$bit trim$bit $plate nfet_01v8_lvt]
    }
}
set right [row $items $x0 $y $gap]
set width [expr {max($width, $right)}]
set y [channel]

set items {}
foreach side {p n} {
    lappend items [pmos xrin${side}_xp1 8 0.35 xrin${side}_branch1 vss vg$side pfet_01v8_lvt]
    lappend items [pmos xrin${side}_xp2 8 0.35 xrin${side}_branch2 half vg$side pfet_01v8_lvt]
    lappend items [pmos xrin${side}_xp3 8 0.35 spare_$side half_b vg$side pfet_01v8_lvt]
}
lappend items [pmos xpho 4 0.35 outp hold_b outn pfet_01v8_lvt]
lappend items [pmos xphv 4 0.35 vgp hold_b vgn pfet_01v8_lvt]
foreach side {p n} plate {outn outp} {
    foreach bit {0 1 2 3} w {2.5 5 10 20} {
        lappend items [pmos xc1${side}_xp$bit $w 0.35 xc1${side}_switched$bit trim${bit}_b $plate pfet_01v8_lvt]
    }
}
set right [row $items $x0 $y $gap]
rect nwell $x0 $y $right [expr {$y + [row_height $items]}]
set width [expr {max($width, $right)}]
set y [channel]

# Op-amp rows: the cell enables (kit cells between taps) and the common-mode
# amplifier at the outer end, then cell A, the power-down pulls and the
# mode stand-ins on the axis and cell B mirrored about it
set tap sky130_fd_sc_hd__tapvpwrvgnd_1
set cellx [expr {$x0 + [um 3]}]
load $top
foreach {name width_units} [list $tap 92 sky130_fd_sc_hd__nor2_1 276 $tap 92 sky130_fd_sc_hd__inv_1 276 $tap 92] {
    box values 0 0 0 0
    getcell $name child 0 0 parent $cellx $y
    set origin($name) $cellx
    incr cellx $width_units
}
set nor $origin(sky130_fd_sc_hd__nor2_1)
set inv $origin(sky130_fd_sc_hd__inv_1)

# Pin stacks from li to metal 3 on the kit cells' pins. The NOR's output
# rises straight above its B input, so B and the inverter's A jog aside first.
proc pin_stack {x y} {
    obstacle "" [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    mcon_at $x $y
    rect metal1 [expr {$x - 36}] [expr {$y - 36}] [expr {$x + 36}] [expr {$y + 36}]
    via1_at $x $y
    rect metal2 [expr {$x - 38}] [expr {$y - 38}] [expr {$x + 38}] [expr {$y + 38}]
    via2_at $x $y
    rect metal3 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
}
pin_stack [expr {$nor + 46}] [expr {$y + 238}]
rect metal3 [expr {$nor - 160}] [expr {$y + 188}] [expr {$nor + 46}] [expr {$y + 288}]
obstacle "" [expr {$nor - 160}] [expr {$y + 188}] [expr {$nor + 46}] [expr {$y + 288}]
terminal pd metal3 [expr {$nor - 160}] [expr {$nor - 80}] [expr {$y + 188}]
pin_stack [expr {$nor + 230}] [expr {$y + 238}]
terminal half metal3 [expr {$nor + 190}] [expr {$nor + 270}] [expr {$y + 188}]
pin_stack [expr {$nor + 52}] [expr {$y + 425}]
terminal xop_second_on metal3 [expr {$nor + 12}] [expr {$nor + 92}] [expr {$y + 375}]
pin_stack [expr {$inv + 89}] [expr {$y + 238}]
rect metal3 [expr {$inv - 28}] [expr {$y + 188}] [expr {$inv + 89}] [expr {$y + 288}]
obstacle "" [expr {$inv - 28}] [expr {$y + 188}] [expr {$inv + 89}] [expr {$y + 288}]
terminal xop_second_on metal3 [expr {$inv - 28}] [expr {$inv + 52}] [expr {$y + 188}]
pin_stack [expr {$inv + 187}] [expr {$y + 420}]
terminal xop_second_on_b metal3 [expr {$inv + 147}] [expr {$inv + 227}] [expr {$y + 370}]

# rails: VPWR rises from its top, VGND runs out to the left first
set rail_left [expr {$x0 + [um 3]}]
terminal vdd metal1 [expr {$cellx - 60}] [expr {$cellx - 8}] [expr {$y + 592}]
rect metal1 [expr {$rail_left - 500}] [expr {$y - 48}] [expr {$rail_left + 10}] [expr {$y + 48}]
terminal vss metal1 [expr {$rail_left - 500}] [expr {$rail_left - 448}] [expr {$y - 48}]

# The cells' second-stage devices sit next to the axis, which both rows
# share, to keep the joined internal nodes short.
set cmfb_items [list \
    [nmos xop_xcmfb_xnoff 1 0.15 xop_cmfb pd vss] \
    [nmos xop_xcmfb_xnc 5 0.5 xop_cmfb xop_cmfb vss] \
    [nmos xop_xcmfb_xmbias 4 1 ibias ibias vss] \
    [nmos xop_xcmfb_xmboff 1 0.15 ibias pd vss] \
    [nmos xop_xcmfb_xmta 1 4 xop_xcmfb_ctaila ibias vss] \
    [nmos xop_xcmfb_xmtb 1 4 xop_xcmfb_ctailb ibias vss] \
    [nmos xop_xcmfb_xma 4 1 xop_xcmfb_senseload xop_xcmfb_sense xop_xcmfb_ctaila nfet_01v8_lvt] \
    [nmos xop_xcmfb_xmb 4 1 xop_xcmfb_refload vcm xop_xcmfb_ctailb nfet_01v8_lvt]]
set left_n [concat $cmfb_items [cell_nmos xop_xa vgp vgn drivep driven pd_b pd]]
set middle_n [list [nmos xop_xkip 3 0.8 half_b vgp half_b nfet_01v8_lvt] \
    [nmos xop_xnsp 0.5 0.15 xop_second_p pd vss] [nmos xop_xnsn 0.5 0.15 xop_second_n pd vss] \
    [nmos xop_xkin 3 0.8 half_b vgn half_b nfet_01v8_lvt]]
set right_n [lreverse [cell_nmos xop_xb vgp vgn drivep driven xop_second_on xop_second_on_b]]
set cmfb_p [list \
    [pmos xop_xcmfb_xpc 4 0.5 xop_cmfb xop_xcmfb_refload vdd pfet_01v8_lvt] \
    [pmos xop_xcmfb_xpoff 0.42 0.15 xop_xcmfb_refload pd_b xop_xcmfb_senseload] \
    [pmos xop_xcmfb_xpb 4 2 xop_xcmfb_refload xop_xcmfb_senseload vdd pfet_01v8_lvt] \
    [pmos xop_xcmfb_xpa 4 2 xop_xcmfb_senseload xop_xcmfb_senseload vdd pfet_01v8_lvt]]
set left_p [concat $cmfb_p [cell_pmos xop_xa drivep driven pd]]
set middle_p [list \
    [pmos xop_xkfp 9.6 1 half xop_first_p half pfet_01v8_lvt] \
    [pmos xop_xkdp 2.4 0.8 half xop_ffd_p half pfet_01v8_lvt] \
    [pmos xop_xpfp 0.5 0.15 xop_first_p pd_b vdd] \
    [pmos xop_xpdp 0.5 0.15 xop_ffd_p pd_b vdd] \
    [pmos xop_xpdn 0.5 0.15 xop_ffd_n pd_b vdd] \
    [pmos xop_xpfn 0.5 0.15 xop_first_n pd_b vdd] \
    [pmos xop_xkdn 2.4 0.8 half xop_ffd_n half pfet_01v8_lvt] \
    [pmos xop_xkfn 9.6 1 half xop_first_n half pfet_01v8_lvt]]
set right_p [lreverse [cell_pmos xop_xb drivep driven xop_second_on_b]]
set axis [expr {max($cellx + [um 3] + [items_width $left_n $gap] + [items_width $middle_n $gap] / 2, \
    $x0 + [items_width $left_p $gap] + [items_width $middle_p $gap] / 2)}]

set items [concat $left_n $middle_n $right_n]
set right [row $items [expr {$axis - [items_width $left_n $gap] - [items_width $middle_n $gap] / 2}] $y $gap]
set width [expr {max($width, $right)}]
set y [channel]

set items [concat $left_p $middle_p $right_p]
set start [expr {$axis - [items_width $left_p $gap] - [items_width $middle_p $gap] / 2}]
set right [row $items $start $y $gap]
rect nwell $start $y $right [expr {$y + [row_height $items]}]
set width [expr {max($width, $right)}]
set y [channel]

# Compensation capacitors of both cells and the common-mode amplifier's Miller capacitors
set compensation [mim_cell 4.85 12.125 3]
set miller [mim_cell 7.07 7.07 1]
set items {}
# three compensation units to a column
foreach name {xop_xa_xcc0 xop_xa_xcc3} {
    lappend items [list $compensation $name {top xop_first_p bottom xop_first_n}]
}
lappend items [list $miller xop_xcmfb_xcmp {top outp bottom xop_xcmfb_refload}]
lappend items [list $miller xop_xcmfb_xcmn {top outn bottom xop_xcmfb_refload}]
foreach name {xop_xb_xcc3 xop_xb_xcc0} {
    lappend items [list $compensation $name {top xop_first_p bottom xop_first_n}]
}
# 1.6 um more above the last channel: its spines must clear the MIMs by 1.34 um
incr y [um 1.6]
set right [row $items $x0 $y [um 2]]
obstacle "" [expr {$x0 - 300}] [expr {$y - 300}] [expr {$right + 300}] [expr {$y + [row_height $items] + 300}]
set width [expr {max($width, $right)}]
set y [channel 160 400]

# spines and port labels
finish {inp inn vgp vgn outp outn drivep driven vcm ibias half half_b pd pd_b hold hold_b \
    trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b vdd vss}

save integrator1
writeall force
gds write $out/integrator1.gds
quit -noprompt
