# Device cells from the kit's generators, and the riser, track and spine wiring.
# Coordinates are Magic internal units (5 nm): every row hands its terminals up to
# a channel of metal-2 tracks, and nets that leave a channel run on metal-3 spines.

proc um {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Contacts. Via 1 puts its wider metal-1 enclosure along the riser, where the
# kit's procedure would widen it into the neighbouring riser.
proc via1_at {x y} {
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    rect metal1 [expr {$x - 26}] [expr {$y - 36}] [expr {$x + 26}] [expr {$y + 36}]
    rect metal2 [expr {$x - 36}] [expr {$y - 36}] [expr {$x + 36}] [expr {$y + 36}]
}

proc via2_at {x y} {
    box values [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    sky130::via2_draw
}

proc via3_at {x y} {
    box values [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    sky130::via3_draw
}

proc mcon_at {x y} {
    box values [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    paint mcon
}

# Rectangles of one layer group in a saved cell
proc mag_rects {file layers} {
    set found {}
    set current ""
    set handle [open $file]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> current]} {
            continue
        }
        if {[lsearch -exact $layers $current] >= 0 && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend found [list $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    return $found
}

# Touching rectangles merged into blobs, each {x1 y1 x2 y2 {rects}}
proc blobs {rects} {
    set groups {}
    foreach r $rects {
        set merged [list $r]
        set rest {}
        foreach g $groups {
            set touch 0
            foreach a $g {
                foreach b $merged {
                    if {[lindex $a 0] <= [lindex $b 2] && [lindex $b 0] <= [lindex $a 2] && \
                        [lindex $a 1] <= [lindex $b 3] && [lindex $b 1] <= [lindex $a 3]} {
                        set touch 1
                        break
                    }
                }
                if {$touch} break
            }
            if {$touch} {
                set merged [concat $merged $g]
            } else {
                lappend rest $g
            }
        }
        set groups [concat $rest [list $merged]]
    }
    set result {}
    foreach g $groups {
        set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
        foreach r $g {
            lassign $r a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
        lappend result [list $x1 $y1 $x2 $y2 $g]
    }
    return $result
}

proc bbox_of {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Cell library: name -> {kind terminals extent orientation}. A terminal is
# {pin layer x1 x2 ytop} and its riser starts at ytop.
array set cells {}

proc draw_cell {name type params} {
    load $name
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    save $name
    return $name.mag
}

# MOS with a gate contact at the bottom and its ring's metal on the left.
# Source and drain rise straight from their strips; the gate leaves the
# ring to the right and rises outside it.
proc mos_cell {type w l} {
    global cells
    set name [string map {. p} "[string range $type 14 end]_w${w}_l${l}"]
    if {[info exists cells($name)]} {
        return $name
    }
    set file [draw_cell $name $type [list w $w l $l nf 1 guard 1 topc 0 botc 1 viagl 100]]
    set metal [blobs [mag_rects $file {metal1 viali}]]
    set all [bbox_of [mag_rects $file {locali psubdiff nsubdiff psubdiffcont nsubdiffcont nwell pwell}]]
    set ring [lindex [lsort -integer -index 0 $metal] 0]
    set inner {}
    foreach b $metal {
        if {$b ne $ring} {lappend inner $b}
    }
    set gate [lindex [lsort -integer -index 1 $inner] 0]
    set strips {}
    foreach b $inner {
        if {$b ne $gate} {lappend strips $b}
    }
    set strips [lsort -integer -index 0 $strips]
    set ringli [bbox_of [mag_rects $file {locali}]]
    set terminals {}
    foreach pin {s d} strip $strips {
        lassign $strip x1 y1 x2 y2
        set middle [expr {($x1 + $x2) / 2}]
        lappend terminals [list $pin metal1 [expr {$middle - 26}] [expr {$middle + 26}] $y2]
    }
    lassign $ring x1 y1 x2 y2
    set middle [expr {($x1 + $x2) / 2}]
    lappend terminals [list b metal1 [expr {$middle - 26}] [expr {$middle + 26}] $y2]

    # gate jog under the drain, out past the ring
    lassign $gate gx1 gy1 gx2 gy2
    set riser [expr {[lindex $ringli 2] + 40}]
    load $name
    rect metal1 $gx1 $gy1 [expr {$riser + 52}] $gy2
    save $name
    lappend terminals [list g metal1 $riser [expr {$riser + 52}] $gy1]
    set extent [list [lindex $all 0] [lindex $all 1] [expr {max([lindex $all 2], $riser + 52)}] [lindex $all 3]]
    set cells($name) [list mos $terminals $extent]
    return $name
}

# Snake resistor with an even segment count. Both heads come out at the
# bottom, so the cell is placed upside down; the heads get metal 1 here.
proc res_cell {type l segments} {
    global cells
    set name [string map {. p} "[string range $type 14 end]_l${l}_n$segments"]
    if {[info exists cells($name)]} {
        return $name
    }
    set file [draw_cell $name $type [list l $l nx $segments snake 1 guard 1 viagl 100]]
    set heads [lsort -integer -index 0 [mag_rects $file {xpolycontact}]]
    set ring [lindex [lsort -integer -index 0 [blobs [mag_rects $file {metal1 viali}]]] 0]
    set all [bbox_of [mag_rects $file {locali psubdiff psubdiffcont metal1 xpolycontact pwell}]]
    load $name
    set terminals {}
    foreach pin {a b} head $heads {
        lassign $head x1 y1 x2 y2
        set inset [expr {min(20, ($x2 - $x1 - 34) / 2)}]
        box values [expr {$x1 + $inset}] [expr {$y1 + 20}] [expr {$x2 - $inset}] [expr {$y2 - 20}]
        paint mcon
        rect metal1 $x1 $y1 $x2 $y2
        lappend terminals [list $pin metal1 $x1 $x2 [expr {-$y1}]]
    }
    save $name
    lassign $ring x1 y1 x2 y2
    set middle [expr {($x1 + $x2) / 2}]
    lappend terminals [list body metal1 [expr {$middle - 26}] [expr {$middle + 26}] [expr {-$y1}]]
    lassign $all x1 y1 x2 y2
    set cells($name) [list res $terminals [list $x1 [expr {-$y2}] $x2 [expr {-$y1}]] v]
    return $name
}

# Column of MIM units. A dummy has its plates joined below and keeps one
# terminal, so it can be tied down: left floating it stalls the operating point.
proc mim_cell {w l units {dummy 0}} {
    global cells
    set name [string map {. p} "mim_w${w}_l${l}_n${units}_d$dummy"]
    if {[info exists cells($name)]} {
        return $name
    }
    set file [draw_cell $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $l nx 1 ny $units]]
    set plates [mag_rects $file {mimcapcontact}]
    set metal [blobs [mag_rects $file {metal4 mimcapcontact via3}]]
    set all [bbox_of [mag_rects $file {metal3 metal4}]]
    set terminals {}
    foreach b $metal {
        set pin bottom
        foreach r [lindex $b 4] {
            if {[lsearch -exact $plates $r] >= 0} {set pin top}
        }
        set strip [lindex [lsort -integer -decreasing -index 3 [lindex $b 4]] 0]
        lappend terminals [list $pin metal4 [lindex $strip 0] [lindex $strip 2] [lindex $strip 3]]
        set low [lindex [lsort -integer -index 1 [lindex $b 4]] 0]
        lappend lows [lindex $low 0] [lindex $low 2] [lindex $low 1]
    }
    if {$dummy} {
        set floor 1e9
        foreach {x1 x2 y1} $lows {
            set floor [expr {min($floor, $y1)}]
        }
        load $name
        foreach {x1 x2 y1} $lows {
            rect metal4 $x1 [expr {$floor - 184}] [expr {$x1 + 104}] $y1
        }
        lassign $lows ax1 ax2 ay bx1 bx2 by
        rect metal4 [expr {min($ax1, $bx1)}] [expr {$floor - 184}] [expr {max($ax1, $bx1) + 104}] [expr {$floor - 80}]
        save $name
        foreach t $terminals {
            if {[lindex $t 0] eq "bottom"} {
                set terminals [list [lreplace $t 0 0 joined]]
            }
        }
    }
    set cells($name) [list mim $terminals $all]
    return $name
}

# ---------------------------------------------------------------------------
# Placement and wiring state
array set net_channels {}
set channel_count 0
set pending {}

# A cell with its origin at (x, y). Every terminal whose pin is mapped is
# queued for the channel above its row.
proc place {cell inst x y pins} {
    global cells pending top
    if {[cellname list self] ne $top} {
        load $top
    }
    box values 0 0 0 0
    lassign $cells($cell) kind terminals extent orientation
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell $orientation child 0 0 parent $x $y
    }
    identify $inst
    foreach t $terminals {
        lassign $t pin layer x1 x2 ytop
        if {[dict exists $pins $pin]} {
            lappend pending [list [dict get $pins $pin] $layer [expr {$x1 + $x}] [expr {$x2 + $x}] [expr {$ytop + $y}]]
        }
    }
}

# Queue a terminal drawn by the caller (standard cells)
proc terminal {net layer x1 x2 ytop} {
    global pending
    lappend pending [list $net $layer $x1 $x2 $ytop]
}

# Row of cells left to right from x, bottoms on y; returns the right edge
proc row {items x y gap} {
    global cells
    foreach item $items {
        lassign $item cell inst pins
        lassign [lindex $cells($cell) 2] x1 y1 x2 y2
        set origin [expr {$x - $x1}]
        place $cell $inst $origin [expr {$y - $y1}] $pins
        set x [expr {$origin + $x2 + $gap}]
    }
    return $x
}

proc row_height {items} {
    global cells
    set height 0
    foreach item $items {
        lassign [lindex $cells([lindex $item 0]) 2] x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
    }
    return $height
}

# Track order in a channel: the virtual grounds take the two edges and the
# outputs the middle, so no output runs beside a virtual ground and both
# halves see the same coupling.
proc track_order {nets} {
    set rest {}
    foreach net [lsort $nets] {
        if {[lsearch -exact {vgp vgn outp outn} $net] < 0} {lappend rest $net}
    }
    set half [expr {[llength $rest] / 2}]
    set middle {}
    foreach net {outn outp} {
        if {[lsearch -exact $nets $net] >= 0} {lappend middle $net}
    }
    set order [concat [lrange $rest 0 [expr {$half - 1}]] $middle [lrange $rest $half end]]
    if {[lsearch -exact $nets vgp] >= 0} {set order [linsert $order 0 vgp]}
    if {[lsearch -exact $nets vgn] >= 0} {lappend order vgn}
    return $order
}

# Channel above the queued terminals: one metal-2 track per net. Risers
# stop on their own track; returns the channel's top.
set tracks {}
proc channel {{pitch 160} {clearance 200}} {
    global pending tracks channel_count net_channels
    set base -1e9
    set nets {}
    foreach t $pending {
        set base [expr {max($base, [lindex $t 4])}]
        if {[lsearch -exact $nets [lindex $t 0]] < 0} {
            lappend nets [lindex $t 0]
        }
    }
    set nets [track_order $nets]
    set y [expr {$base + $clearance}]
    foreach net $nets {
        set left 1e9
        set right -1e9
        foreach t $pending {
            lassign $t name layer x1 x2 ytop
            if {$name ne $net} continue
            set middle [expr {($x1 + $x2) / 2}]
            set left [expr {min($left, $middle - 60)}]
            set right [expr {max($right, $middle + 60)}]
            if {$layer eq "metal1"} {
                rect metal1 $x1 $ytop $x2 [expr {$y + 36}]
                via1_at $middle $y
            } elseif {$layer eq "metal3"} {
                rect metal3 $x1 $ytop $x2 [expr {$y + 50}]
                via2_at $middle $y
                obstacle $net $x1 $ytop $x2 [expr {$y + 50}]
            } else {
                rect metal4 $x1 $ytop $x2 [expr {$y + 52}]
                via3_at $middle $y
                rect metal3 [expr {$middle - 50}] [expr {$y - 50}] [expr {$middle + 50}] [expr {$y + 50}]
                via2_at $middle $y
                obstacle $net [expr {$middle - 50}] [expr {$y - 50}] [expr {$middle + 50}] [expr {$y + 50}]
            }
        }
        lappend tracks [list $net $channel_count $left $right $y]
        lappend net_channels($net) $channel_count
        set y [expr {$y + $pitch}]
    }
    incr channel_count
    set pending {}
    return [expr {$y + 100}]
}

# Metal-3 shapes that a spine must keep 0.3 um away from. Pads of its own net
# count too: their vias would crowd the spine's own.
set obstacles {}
proc obstacle {net x1 y1 x2 y2} {
    global obstacles
    lappend obstacles [list $net $x1 $y1 $x2 $y2]
}

proc spine_clear {net x low high spines} {
    global obstacles
    set x1 [expr {$x - 100}]
    set x2 [expr {$x + 100}]
    set y1 [expr {$low - 140}]
    set y2 [expr {$high + 140}]
    foreach o $obstacles {
        lassign $o owner ox1 oy1 ox2 oy2
        if {$ox1 < $x2 && $x1 < $ox2 && $oy1 < $y2 && $y1 < $oy2} {
            return 0
        }
    }
    set quiet {vgp vgn outp outn}
    foreach s $spines {
        lassign $s sx slow shigh owner
        set apart 200
        if {[lsearch -exact $quiet $net] >= 0 && [lsearch -exact $quiet $owner] >= 0} {
            set apart 800
        }
        # an opened R_in branch carries the input in the 20 MHz mode
        if {[regexp {^(vg[pn]|.*branch2|spare_[pn])$} $net] && [regexp {^(vg[pn]|.*branch2|spare_[pn])$} $owner]} {
            set apart 800
        }
        if {abs($sx - $x) < $apart && $slow - 300 < $high && $low < $shigh + 300} {
            return 0
        }
    }
    return 1
}

# Nets that span channels get one metal-3 spine placed near the middle of
# their terminals, on the first free slot outwards. Ports are labelled on
# their spine, or on their track where they stay in one channel.
proc finish {ports} {
    global tracks net_channels
    set nets {}
    foreach t $tracks {
        set net [lindex $t 0]
        if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
    }
    set spines {}
    foreach net [lsort $nets] {
        if {[llength [lsort -unique $net_channels($net)]] < 2} continue
        set low 1e9
        set high -1e9
        set middles {}
        foreach t $tracks {
            lassign $t name channel left right y
            if {$name ne $net} continue
            set low [expr {min($low, $y)}]
            set high [expr {max($high, $y)}]
            lappend middles [expr {($left + $right) / 2}]
        }
        set middles [lsort -integer $middles]
        set want [expr {[lindex $middles [expr {[llength $middles] / 2}]] / 200 * 200}]
        set found ""
        for {set step 0} {$step < 2000} {incr step} {
            set x [expr {$want + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 200}]
            if {[spine_clear $net $x $low $high $spines]} {
                set found $x
                break
            }
        }
        if {$found eq ""} {
            error "no room for the spine of $net"
        }
        lappend spines [list $found $low $high $net]
        set spine($net) $found
        rect metal3 [expr {$found - 40}] [expr {$low - 80}] [expr {$found + 40}] [expr {$high + 80}]
    }
    foreach t $tracks {
        lassign $t net channel left right y
        if {[info exists spine($net)]} {
            set left [expr {min($left, $spine($net) - 60)}]
            set right [expr {max($right, $spine($net) + 60)}]
            via2_at $spine($net) $y
        }
        rect metal2 $left [expr {$y - 36}] $right [expr {$y + 36}]
    }
    foreach net $ports {
        set where ""
        foreach t $tracks {
            if {[lindex $t 0] eq $net} {set where $t}
        }
        if {$where eq ""} {
            error "port $net has no terminal"
        }
        lassign $where name channel left right y
        if {[info exists spine($net)]} {
            box values [expr {$spine($net) - 40}] [expr {$y - 36}] [expr {$spine($net) + 40}] [expr {$y + 36}]
            label $net c metal3
        } else {
            box values $left [expr {$y - 36}] [expr {$left + 120}] [expr {$y + 36}]
            label $net c metal2
        }
        port make
    }
}
