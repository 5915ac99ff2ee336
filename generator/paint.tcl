# Painting in Magic: layers, labels and ports of a placed and routed cell

proc hcg::paint_box {layer x1 y1 x2 y2} {
    box values [template::u $x1] [template::u $y1] [template::u $x2] [template::u $y2]
    paint $layer
}

# rectangles already in internal units
proc hcg::paint_units {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc hcg::cut_at {layer x y} {
    set half [expr {$hcg::template::cut / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hcg::label_units {name layer x1 y1 x2 y2 index class use} {
    box values $x1 $y1 $x2 $y2
    label $name FreeSans 0.1um 0 0 0 c $layer
    if {$index ne ""} {
        port make $index
        port class $class
        port use $use
    }
}

proc hcg::label_pin {name layer x1 y1 x2 y2 index class use} {
    label_units $name $layer [template::u $x1] [template::u $y1] [template::u $x2] [template::u $y2] $index $class $use
}

# Devices, contacts and wiring. Diffusion goes first, then poly, so that
# Magic makes a transistor where they cross, and the standard-cell device
# types are painted over the channels last.
proc hcg::paint_shapes {shapes} {
    set order {ndiff pdiff poly scnfet scpfet ndiffc pdiffc polycont locali viali metal1}
    foreach layer $order {
        foreach shape $shapes {
            if {[lindex $shape 0] eq $layer} {
                paint_units $layer {*}[lrange $shape 2 5]
            }
        }
    }
}

# Template parts shared by every cell

proc hcg::paint_rails {width} {
    set h $hcg::template::height
    set rail [expr {$hcg::template::rail_width / 2.0}]
    set li [expr {$hcg::template::li_rail / 2.0}]
    foreach y [list 0.0 $h] {
        paint_box metal1 0 [expr {$y - $rail}] $width [expr {$y + $rail}]
        paint_box locali 0 [expr {$y - $li}] $width [expr {$y + $li}]
        set sites [expr {int(round($width / $hcg::template::site_width))}]
        for {set k 0} {$k < $sites} {incr k} {
            cut_at viali [template::site_x $k] $y
        }
    }
}

proc hcg::paint_wells {width} {
    set over $hcg::template::nwell_over
    set edge $hcg::template::nwell_edge
    paint_box nwell [expr {-$over}] $edge [expr {$width + $over}] [expr {$hcg::template::height + $over}]
    paint_box pwell 0 0 $width $hcg::template::pwell_top
}

proc hcg::label_supplies {width ports} {
    set h $hcg::template::height
    set rail [expr {$hcg::template::rail_width / 2.0}]
    foreach {name y class use} [list VGND 0.0 bidirectional ground VPWR $h bidirectional power] {
        label_pin $name metal1 0 [expr {$y - $rail}] $width [expr {$y + $rail}] \
            [expr {[lsearch $ports $name] + 1}] $class $use
    }
    if {"VPB" in $ports} {
        set x [template::site_x 0]
        set half [expr {$hcg::template::cut / 2.0}]
        label_pin VPB nwell [expr {$x - $half}] [expr {$h - $half}] [expr {$x + $half}] [expr {$h + $half}] \
            [expr {[lsearch $ports VPB] + 1}] bidirectional power
        label_pin VNB pwell [expr {$x - $half}] 0.0 [expr {$x + $half}] $half \
            [expr {[lsearch $ports VNB] + 1}] bidirectional ground
    }
}

proc hcg::set_outline {cell width kind} {
    set w [template::u $width]
    set h [template::u $hcg::template::height]
    property FIXED_BBOX "0 0 $w $h"
    property generator "generator/hcg.tcl"
    property LEFsite $hcg::template::site_name
    property LEFsymmetry "X Y"
    set edge [template::u $hcg::template::nwell_edge]

    # Mask hints are read as separate values in the current units (internal,
    # after snap internal); Magic drops them when given as one string.
    if {$kind eq "tap"} {
        property LEFclass "CORE WELLTAP"
        property MASKHINTS_STDCELL 0 0 $w $h
        set band [template::u $hcg::template::tap_edge_band]
        property MASKHINTS_PSDM 0 $band $w [template::u $hcg::template::tap_psdm_top] 0 [expr {$h - $band}] $w $h
        property MASKHINTS_NSDM 0 0 $w $band 0 [template::u $hcg::template::tap_nsdm_bottom] $w [expr {$h - $band}]
    } else {
        property LEFclass CORE
        property MASKHINTS_NSDM 0 0 $w $edge
        property MASKHINTS_PSDM 0 $edge $w $h
    }
}

# The tap: one site, a substrate tap to VGND below the well edge and an n-well
# tap to VPWR above it

proc hcg::paint_tap {width} {
    set x [template::site_x 0]
    set half [expr {$hcg::template::tap_width / 2.0}]
    set grow $hcg::template::implant_over_tap
    set end $hcg::template::tap_end_over_cut
    set li_over $hcg::template::li_over_cut
    set half_cut [expr {$hcg::template::cut / 2.0}]
    set grid $hcg::template::grid

    set pbottom [expr {$hcg::template::tap_edge_band + $hcg::template::tap_band_clearance}]
    set ptop [expr {$hcg::template::tap_psdm_top - $grow}]
    paint_box psubdiff [expr {$x - $half}] $pbottom [expr {$x + $half}] $ptop
    set cuts [lmap y [place::cut_stack [template::u $pbottom] [template::u $ptop] [template::u $end] [template::u $end]] {expr {$y * $grid}}]
    foreach y $cuts {
        cut_at psubdiffcont $x $y
    }
    paint_box locali [expr {$x - $half_cut}] 0 [expr {$x + $half_cut}] [expr {[lindex $cuts end] + $half_cut + $li_over}]

    set nbottom [expr {$hcg::template::tap_nsdm_bottom + $grow}]
    set ntop [expr {$hcg::template::height - $hcg::template::tap_edge_band - $hcg::template::tap_band_clearance}]
    paint_box nsubdiff [expr {$x - $half}] $nbottom [expr {$x + $half}] $ntop
    set cuts [lmap y [place::cut_stack [template::u $nbottom] [template::u $ntop] [template::u $end] [template::u $end]] {expr {$y * $grid}}]
    foreach y $cuts {
        cut_at nsubdiffcont $x $y
    }
    paint_box locali [expr {$x - $half_cut}] [expr {[lindex $cuts 0] - $half_cut - $li_over}] [expr {$x + $half_cut}] $hcg::template::height
}

# Signal pins on their li1 strips, and labels on inner nodes
proc hcg::label_cell {topo placement routing ports} {
    set half [expr {[template::u $template::li_width] / 2}]
    lassign $template::pin_tracks low high
    foreach pin [dict get $topo pins] {
        lassign $pin name direction
        set g [dict get $routing routes $name pin]
        set x [place::column_x $g]
        label_units $name locali [expr {$x - $half}] [expr {[place::level_y $low] - $half}] \
            [expr {$x + $half}] [expr {[place::level_y $high] + $half}] \
            [expr {[lsearch $ports $name] + 1}] $direction signal
    }
    foreach net [dict get $topo labels] {
        set labelled 0
        foreach strap [dict get $placement straps] {
            lassign $strap g type owner x1 y1 x2 y2
            if {$owner eq $net} {
                label_units $net locali $x1 $y1 $x2 $y2 "" "" ""
                set labelled 1
                break
            }
        }

        # an uncontacted series node, such as a stack's middle node, is
        # labelled on its own diffusion
        foreach type {nfet pfet} layer {ndiff pdiff} {
            if {$labelled} {
                break
            }
            set rects [place::net_diffusion $placement $net $type]
            if {[llength $rects]} {
                label_units $net $layer {*}[lindex $rects 0] "" "" ""
                set labelled 1
            }
        }
        if {!$labelled} {
            fail [dict get $placement cell] "" "label names net $net, which has neither a contact nor diffusion to carry it"
        }
    }
}
