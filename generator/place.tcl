# Placement: folds each device into fingers and sets the nfet and pfet rows
# into columns, in the order that the table's order rows give.
#
# Gates stand on site centres (odd grid columns g, x = 0.23 g) and diffusion
# contacts on site edges (even g). Neighbouring devices share a diffusion
# column, and a folded series stack repeats in mirror order so that its
# fingers keep sharing diffusion. Everything here is in Magic internal units
# of 5 nm and uses no Magic command, so it runs in tclsh.

namespace eval hcg::place {}

proc hcg::place::u {um} {
    return [hcg::template::u $um]
}

# x of grid column g and y of track level k
proc hcg::place::column_x {g} {
    return [expr {$g * [u [expr {$hcg::template::site_width / 2.0}]]}]
}

proc hcg::place::level_y {k} {
    return [u [hcg::template::track_y $k]]
}

# Gaps between two rectangles in x and in y, 0 where they overlap
proc hcg::place::gaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {max(0, max($bx1 - $ax2, $ax1 - $bx2))}] [expr {max(0, max($by1 - $ay2, $ay1 - $by2))}]]
}

# Chebyshev distance between two rectangles, 0 when they touch or overlap
proc hcg::place::distance {a b} {
    lassign [gaps $a $b] dx dy
    return [expr {max($dx, $dy)}]
}

# Euclidean distance between two rectangles, edge to edge
proc hcg::place::plane_distance {a b} {
    lassign [gaps $a $b] dx dy
    return [expr {hypot($dx, $dy)}]
}

proc hcg::place::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

# Terminal counts of every net over drain, gate and source
proc hcg::place::net_uses {devices} {
    set uses [dict create]
    foreach device $devices {
        foreach terminal {drain gate source} {
            dict incr uses [dict get $device $terminal]
        }
    }
    return $uses
}

# Order rows, or the table's own order where a row has none
proc hcg::place::segments {topo devices type} {
    set row ""
    if {[dict exists $topo orders $type]} {
        set order [dict get $topo orders $type]
        set items [dict get $order items]
        set row [dict get $order row]
    } else {
        set items {}
        foreach device $devices {
            if {[dict get $device type] eq $type} {
                lappend items [dict get $device name]
            }
        }
    }

    # each segment: {skip NAMES}, skip being the cuts before it; a cut
    # leaves one site with no diffusion, since two diffusion ends on
    # neighbouring site edges would stand 0.21 um apart (diff spacing 0.27)
    set segments {}
    set current {}
    set skip 0
    set bars 0
    foreach item $items {
        if {$item eq "|"} {
            if {[llength $current]} {
                lappend segments [list $skip $current]
                set current {}
                set skip 0
                set bars 0
            }
            incr bars
            continue
        }
        if {![llength $current]} {
            set skip $bars
            set bars 0
        }
        lappend current $item
    }
    if {[llength $current]} {
        lappend segments [list $skip $current]
    }
    return [list $row $segments]
}

# Series links: two neighbours in a segment that share a net which nothing
# else reaches, and which no pin or supply names
proc hcg::place::series_net {a b uses outside} {
    foreach x {drain source} {
        foreach y {drain source} {
            set net [dict get $a $x]
            if {$net eq [dict get $b $y] && [dict get $uses $net] == 2 && $net ni $outside} {
                return $net
            }
        }
    }
    return ""
}

proc hcg::place::other_end {device net} {
    if {[dict get $device drain] eq $net} {
        return [dict get $device source]
    }
    return [dict get $device drain]
}

# Finger counts: the width over the finger limit, equal for an nfet and a
# pfet that form one inverting stage, and equal along a series stack
proc hcg::place::finger_counts {byname units} {
    set counts [dict create]
    dict for {name device} $byname {
        set limit [expr {[dict get $device type] eq "nfet" ? $hcg::template::max_nfet : $hcg::template::max_pfet}]
        dict set counts $name [expr {int(ceil([dict get $device width] / $limit - 1e-9))}]
    }
    dict for {name device} $byname {
        if {[dict get $device type] ne "nfet"} {
            continue
        }
        dict for {other partner} $byname {
            if {[dict get $partner type] eq "pfet" &&
                [dict get $partner gate] eq [dict get $device gate] &&
                [dict get $partner drain] eq [dict get $device drain]} {
                set most [expr {max([dict get $counts $name], [dict get $counts $other])}]
                dict set counts $name $most
                dict set counts $other $most
            }
        }
    }
    foreach unit $units {
        if {[llength $unit] > 1} {
            set most 0
            foreach name $unit {
                set most [expr {max($most, [dict get $counts $name])}]
            }
            foreach name $unit {
                dict set counts $name $most
            }
        }
    }
    return $counts
}

# Finger width on the grid, one more finger if rounding passes the limit
proc hcg::place::finger_width {device fingers cell} {
    set limit [expr {[dict get $device type] eq "nfet" ? $hcg::template::max_nfet : $hcg::template::max_pfet}]
    set width [dict get $device width]
    while {1} {
        set finger [hcg::template::snap [expr {$width / $fingers}]]
        if {$finger <= $limit + 1e-9} {
            break
        }
        incr fingers
    }
    if {$finger < $hcg::template::min_width - 1e-9} {
        hcg::fail $cell [dict get $device row] \
            "device [dict get $device name] folds into $fingers fingers of [format %.3f $finger] um, below the least width; this drive does not fit the template"
    }
    return [list $fingers $finger]
}

# Units of a segment: stacks (lists of two or more names) and single devices
proc hcg::place::units {names byname uses outside} {
    set units {}
    set current [list [lindex $names 0]]
    foreach name [lrange $names 1 end] {
        set previous [lindex $current end]
        if {[series_net [dict get $byname $previous] [dict get $byname $name] $uses $outside] ne ""} {
            lappend current $name
        } else {
            lappend units $current
            set current [list $name]
        }
    }
    lappend units $current
    return $units
}

# Diffusion nets and gates of one unit in one orientation: a list of
# columns, nets at even positions and {device copy} at odd ones
proc hcg::place::unit_columns {unit byname fingers flip} {
    if {[llength $unit] == 1} {
        set device [dict get $byname [lindex $unit 0]]
        set ends [list [dict get $device source] [dict get $device drain]]
        if {$flip} {
            set ends [lreverse $ends]
        }
        set columns [list [lindex $ends 0]]
        for {set i 0} {$i < $fingers} {incr i} {
            lappend columns [list [lindex $unit 0] 0] [lindex $ends [expr {($i + 1) % 2}]]
        }
        return $columns
    }

    # stack: X D1 m1 D2 ... Dk Y, then mirrored, once a finger
    set first [dict get $byname [lindex $unit 0]]
    set second [dict get $byname [lindex $unit 1]]
    set nets [list [other_end $first [shared_net $first $second]]]
    for {set i 0} {$i < [llength $unit]} {incr i} {
        set device [dict get $byname [lindex $unit $i]]
        lappend nets [other_end $device [lindex $nets end]]
    }
    set forward {}
    for {set i 0} {$i < [llength $unit]} {incr i} {
        lappend forward [lindex $nets $i] [lindex $unit $i]
    }
    lappend forward [lindex $nets end]
    set columns {}
    for {set copy 0} {$copy < $fingers} {incr copy} {
        set part $forward
        if {($copy + $flip) % 2} {
            set part [lreverse $forward]
        }
        # inner nodes of each copy are nodes of their own
        set renamed {}
        set last [expr {[llength $part] - 1}]
        for {set i 0} {$i <= $last} {incr i} {
            set item [lindex $part $i]
            if {$i % 2} {
                lappend renamed [list $item $copy]
            } elseif {$i == 0 || $i == $last} {
                lappend renamed $item
            } elseif {$fingers > 1} {
                lappend renamed "${item}_[expr {$copy + 1}]"
            } else {
                lappend renamed $item
            }
        }
        if {$copy == 0} {
            set columns $renamed
        } else {
            lappend columns {*}[lrange $renamed 1 end]
        }
    }
    return $columns
}

proc hcg::place::shared_net {a b} {
    foreach x {drain source} {
        foreach y {drain source} {
            if {[dict get $a $x] eq [dict get $b $y]} {
                return [dict get $a $x]
            }
        }
    }
    return ""
}

# Orientations of the units of a segment so that every shared column joins
# one net; the first orientation that works, unflipped before flipped
proc hcg::place::orient {units byname counts cell row} {
    set options {}
    foreach unit $units {
        set fingers [dict get $counts [lindex $unit 0]]
        lappend options [list [unit_columns $unit $byname $fingers 0] [unit_columns $unit $byname $fingers 1]]
    }
    set found [orient_from $options 0 ""]
    if {$found ne ""} {
        return [lindex $found 0]
    }

    # name the first pair of neighbours that no orientation joins
    for {set i 1} {$i < [llength $units]} {incr i} {
        set pair [lrange $options [expr {$i - 1}] $i]
        if {[orient_from $pair 0 ""] eq ""} {
            set left [lindex $units [expr {$i - 1}] end]
            set right [lindex $units $i 0]
            hcg::fail $cell $row "devices $left and $right share a diffusion column but no orientation puts one net on it"
        }
    }
    hcg::fail $cell $row "no orientation of the devices puts one net on every shared diffusion column"
}

proc hcg::place::orient_from {options index last} {
    if {$index == [llength $options]} {
        return [list {}]
    }
    foreach columns [lindex $options $index] {
        if {$last ne "" && [lindex $columns 0] ne $last} {
            continue
        }
        set rest [orient_from $options [expr {$index + 1}] [lindex $columns end]]
        if {$rest ne ""} {
            set tail [lindex $rest 0]
            if {$index == 0} {
                return [list [concat $columns $tail]]
            }
            return [list [concat [lrange $columns 1 end] $tail]]
        }
    }
    return ""
}

# Vertical extent of one finger: against its rail, against the gap, or
# near the gap, as close as leaves a gate contact on the track next to the
# pin tracks (track 5 for an nfet, 8 for a pfet)
proc hcg::place::finger_range {type width align} {
    set w [u $width]
    lassign $hcg::template::pin_tracks below above
    set half_cut [expr {$hcg::template::cut / 2.0}]
    if {$type eq "nfet"} {
        switch -- $align {
            rail {
                set y1 [u $hcg::template::ndiff_bottom]
                return [list $y1 [expr {$y1 + $w}]]
            }
            near {
                set y2 [u [expr {[hcg::template::track_y [expr {$below - 1}]] - $half_cut - $hcg::template::pc_to_ndiff}]]
            }
            default {
                set y2 [u [expr {$hcg::template::ndiff_bottom + $hcg::template::max_nfet}]]
            }
        }
        return [list [expr {$y2 - $w}] $y2]
    }
    switch -- $align {
        rail {
            set y2 [u $hcg::template::pdiff_top]
            return [list [expr {$y2 - $w}] $y2]
        }
        near {
            set y1 [u [expr {[hcg::template::track_y [expr {$above + 1}]] + $half_cut + $hcg::template::pc_to_pdiff}]]
        }
        default {
            set y1 [u [expr {$hcg::template::pdiff_top - $hcg::template::max_pfet}]]
        }
    }
    return [list $y1 [expr {$y1 + $w}]]
}

proc hcg::place::alignment {topo name type} {
    set position gap
    foreach align [dict get $topo aligns] {
        if {[lindex $align 0] eq $type} {
            set position [lindex $align 1]
        }
    }
    foreach align [dict get $topo aligns] {
        if {[lindex $align 0] eq $name} {
            set position [lindex $align 1]
        }
    }
    return $position
}

# Centres of the contacts in a column of diffusion from y1 to y2, kept the
# given margins from its ends
proc hcg::place::cut_stack {y1 y2 low high} {
    set cut [u $hcg::template::cut]
    set pitch [expr {$cut + [u $hcg::template::cut_space]}]
    set room [expr {$y2 - $y1 - $low - $high}]
    if {$room < $cut} {
        return {}
    }
    set count [expr {($room - $cut) / $pitch + 1}]
    set span [expr {$count * $cut + ($count - 1) * [u $hcg::template::cut_space]}]
    set start [expr {($y1 + $low + $y2 - $high - $span) / 2 + $cut / 2}]
    set centres {}
    for {set i 0} {$i < $count} {incr i} {
        lappend centres [expr {$start + $i * $pitch}]
    }
    return $centres
}

# Entry: the placement of one cell as a dict of rows, shapes, gate groups,
# routing terminals and the netlist that the CDL states
proc hcg::place::place {topo devices cell} {
    set byname [dict create]
    foreach device $devices {
        dict set byname [dict get $device name] $device
    }
    set uses [net_uses $devices]
    set outside [concat $hcg::supplies [lmap pin [dict get $topo pins] {lindex $pin 0}]]

    # units of every segment, then finger counts over all of them
    set layout [dict create]
    set all_units {}
    foreach type {nfet pfet} {
        lassign [segments $topo $devices $type] row segments
        set parts {}
        foreach segment $segments {
            lassign $segment skip names
            set segment_units [units $names $byname $uses $outside]
            lappend parts [list $skip $segment_units]
            lappend all_units {*}$segment_units
        }
        dict set layout $type [dict create row $row segments $parts]
    }
    set counts [finger_counts $byname $all_units]
    set finger_widths [dict create]
    dict for {name device} $byname {
        lassign [finger_width $device [dict get $counts $name] $cell] fingers finger
        dict set counts $name $fingers
        dict set finger_widths $name $finger
    }
    # a stack whose members rounded to different counts takes the largest
    foreach unit $all_units {
        if {[llength $unit] > 1} {
            set most [tcl::mathfunc::max {*}[lmap name $unit {dict get $counts $name}]]
            foreach name $unit {
                if {[dict get $counts $name] != $most} {
                    lassign [finger_width [dict get $byname $name] $most $cell] fingers finger
                    dict set counts $name $fingers
                    dict set finger_widths $name $finger
                }
            }
        }
    }

    # the diffusion is cut between units drawn at different heights, since
    # they cannot share a column (see paint_rows)
    foreach type {nfet pfet} {
        set parts {}
        foreach part [dict get $layout $type segments] {
            lassign $part skip segment_units
            set current [list [lindex $segment_units 0]]
            foreach unit [lrange $segment_units 1 end] {
                set left [lindex $current end end]
                set right [lindex $unit 0]
                if {[finger_range $type [dict get $finger_widths $left] [alignment $topo $left $type]] ne
                    [finger_range $type [dict get $finger_widths $right] [alignment $topo $right $type]]} {
                    lappend parts [list $skip $current]
                    set skip 1
                    set current [list $unit]
                } else {
                    lappend current $unit
                }
            }
            lappend parts [list $skip $current]
        }
        dict set layout $type segments $parts
    }

    # columns of both rows
    set rows [dict create]
    set last 0
    foreach type {nfet pfet} {
        set row [dict get $layout $type row]
        set g 2
        set first 1
        set diffusion {}
        set gates {}
        foreach part [dict get $layout $type segments] {
            lassign $part skip segment_units
            if {!$first} {
                incr g 2
            }
            incr g [expr {2 * $skip}]
            set columns [orient $segment_units $byname $counts $cell $row]
            set index 0
            foreach item $columns {
                if {$index % 2 == 0} {
                    lappend diffusion [dict create g $g net $item]
                } else {
                    lassign $item name copy
                    set device [dict get $byname $name]
                    lappend gates [dict create g [expr {$g + 1}] device $name copy $copy net [dict get $device gate] \
                        width [dict get $finger_widths $name] \
                        range [finger_range $type [dict get $finger_widths $name] [alignment $topo $name $type]]]
                    incr g 2
                }
                incr index
            }
            set last [expr {max($last, $g)}]
            set first 0
        }
        dict set rows $type [dict create diffusion $diffusion gates $gates row $row]
    }
    set sites [expr {$last / 2 + 1}]

    set placement [dict create cell $cell sites $sites width [expr {$sites * [u $hcg::template::site_width]}] \
        rows $rows counts $counts fingers $finger_widths shapes {} straps {} diffusion_rects {} \
        gate_parts {} groups {} netlist {} uses $uses outside $outside]
    set placement [paint_rows $placement $byname $topo]
    set placement [gate_groups $placement]
    set placement [netlist $placement $byname $all_units]
    check_pairs $placement $topo $cell
    return $placement
}

# Diffusion, channels, contacts and straps of both rows
proc hcg::place::paint_rows {placement byname topo} {
    set cell [dict get $placement cell]
    set uses [dict get $placement uses]
    set outside [dict get $placement outside]
    set half_gate [expr {[u $hcg::template::gate_length] / 2}]
    set half_cut [expr {[u $hcg::template::cut] / 2}]
    set over [expr {$half_cut + [u $hcg::template::diff_over_cut]}]
    set end_margin [u $hcg::template::diff_end_over_cut]
    set li_over [u $hcg::template::li_over_cut]
    set height [u $hcg::template::height]
    set rail_clear [expr {[u $hcg::template::li_rail] / 2 + [u $hcg::template::li_space] + $li_over}]
    set shapes {}
    set straps {}
    set diffusion_rects {}
    set gate_parts {}

    foreach type {nfet pfet} {
        set layer [expr {$type eq "nfet" ? "ndiff" : "pdiff"}]
        set channel [expr {$type eq "nfet" ? "scnfet" : "scpfet"}]
        set contact [expr {$type eq "nfet" ? "ndiffc" : "pdiffc"}]
        set rail [expr {$type eq "nfet" ? "VGND" : "VPWR"}]
        set row [dict get $placement rows $type]
        set gates [dict get $row gates]
        set bygate [dict create]
        foreach gate $gates {
            dict set bygate [dict get $gate g] $gate
        }

        # fingers: the diffusion on each side reaches past the contact
        # column. Neighbours that share a column must span the same height,
        # because a step cannot keep both 0.25 um of diffusion past the wider
        # gate (poly.7) and 0.075 um from the narrower one (poly.4) within
        # the 0.31 um between gates. Only a series stack of unequal devices
        # gets here; the placer cuts the diffusion between other units.
        foreach gate $gates {
            set g [dict get $gate g]
            lassign [dict get $gate range] y1 y2
            set x [column_x $g]
            set neighbour [expr {$g + 2}]
            if {[dict exists $bygate $neighbour] && [dict get $bygate $neighbour range] ne [dict get $gate range]} {
                set left [dict get $gate device]
                set right [dict get $bygate $neighbour device]
                hcg::fail $cell [dict get $placement rows $type row] \
                    "devices $left and $right share a diffusion column but are drawn at different heights ([format %.3f [expr {($y2 - $y1) * $hcg::template::grid}]] um and [format %.3f [dict get $bygate $neighbour width]] um, or aligned apart), and a series stack cannot be cut"
            }
            set sides [list [expr {[column_x [expr {$g - 1}]] - $over}] [expr {[column_x [expr {$g + 1}]] + $over}]]
            set rect [list [lindex $sides 0] $y1 [lindex $sides 1] $y2]
            lappend shapes [list $layer "" {*}$rect]
            lappend diffusion_rects [list $type {*}$rect]
            lappend shapes [list $channel "" [expr {$x - $half_gate}] $y1 [expr {$x + $half_gate}] $y2]
            lappend gate_parts [dict create g $g type $type net [dict get $gate net] range [list $y1 $y2] \
                device [dict get $gate device]]
        }

        # contact columns
        foreach column [dict get $row diffusion] {
            set g [dict get $column g]
            set net [dict get $column net]
            set ranges {}
            foreach side {-1 1} {
                if {[dict exists $bygate [expr {$g + $side}]]} {
                    lappend ranges [dict get $bygate [expr {$g + $side}] range]
                }
            }
            set lo [tcl::mathfunc::max {*}[lmap range $ranges {lindex $range 0}]]
            set hi [tcl::mathfunc::min {*}[lmap range $ranges {lindex $range 1}]]
            set names [lmap side {-1 1} {
                expr {[dict exists $bygate [expr {$g + $side}]] ? [dict get $bygate [expr {$g + $side}] device] : ""}
            }]
            if {$hi - $lo < [u $hcg::template::cut] + 2 * $end_margin} {
                if {$hi <= $lo || [needs_contact $net $placement]} {
                    hcg::fail $cell [dict get $placement rows $type row] \
                        "the diffusion column between [join [lsearch -all -inline -not $names {}] { and }] (net $net) has no common height for a contact"
                }
            }
            if {![needs_contact $net $placement]} {
                continue
            }
            if {$net in $hcg::supplies && $net ne $rail} {
                hcg::fail $cell [dict get $placement rows $type row] "net $net reaches the $type row, which only $rail may feed from its rail"
            }

            # keep a drain strap clear of the li1 rail
            set low $end_margin
            set high $end_margin
            if {$net ne $rail} {
                if {$type eq "nfet"} {
                    set low [expr {max($end_margin, $rail_clear - $lo)}]
                } else {
                    set high [expr {max($end_margin, $hi - ($height - $rail_clear))}]
                }
            }
            set cuts [cut_stack $lo $hi $low $high]
            if {![llength $cuts]} {
                hcg::fail $cell [dict get $placement rows $type row] "the diffusion column of net $net at x = [format %.3f [expr {[column_x $g] * $hcg::template::grid}]] um has no room for a contact"
            }
            set x [column_x $g]
            foreach y $cuts {
                lappend shapes [list $contact $net [expr {$x - $half_cut}] [expr {$y - $half_cut}] [expr {$x + $half_cut}] [expr {$y + $half_cut}]]
            }
            set bottom [expr {[lindex $cuts 0] - $half_cut - $li_over}]
            set top [expr {[lindex $cuts end] + $half_cut + $li_over}]
            # an end that reaches into a routing node covers the whole
            # node, so that li1 can join it from the side
            set half_node [expr {[u $hcg::template::li_width] / 2}]
            for {set k 1} {$k < $hcg::template::tracks - 1} {incr k} {
                set y [level_y $k]
                if {$top > $y - $half_node && $top < $y + $half_node} {
                    set top [expr {$y + $half_node}]
                }
                if {$bottom > $y - $half_node && $bottom < $y + $half_node} {
                    set bottom [expr {$y - $half_node}]
                }
            }
            if {$net eq $rail} {
                if {$type eq "nfet"} {
                    set bottom 0
                } else {
                    set top $height
                }
            }
            set strap [list $net [expr {$x - $half_cut}] $bottom [expr {$x + $half_cut}] $top]
            lappend straps [list $g $type {*}$strap]
        }
    }
    dict set placement shapes $shapes
    dict set placement straps $straps
    dict set placement diffusion_rects $diffusion_rects
    dict set placement gate_parts $gate_parts
    return $placement
}

# A diffusion column needs a contact unless its net is a series node that
# only the two fingers beside it reach
proc hcg::place::needs_contact {net placement} {
    if {$net in [dict get $placement outside]} {
        return 1
    }
    set columns 0
    foreach type {nfet pfet} {
        foreach column [dict get $placement rows $type diffusion] {
            if {[dict get $column net] eq $net} {
                incr columns
            }
        }
    }
    set uses [dict get $placement uses]
    set reached [expr {[dict exists $uses $net] ? [dict get $uses $net] : 2}]
    return [expr {$columns > 1 || $reached != 2}]
}

# Gate groups: runs of neighbouring gate columns on one net share a single
# gate contact and a poly bar at its height. A column whose nfet and pfet
# have different gates is cut in the gap, and each part is a group alone.
proc hcg::place::gate_groups {placement} {
    set columns [dict create]
    foreach part [dict get $placement gate_parts] {
        dict set columns [dict get $part g] [dict get $part type] $part
    }
    set groups {}
    set current ""
    foreach g [lsort -integer [dict keys $columns]] {
        set parts [dict get $columns $g]
        set nets [lsort -unique [lmap type [dict keys $parts] {dict get $parts $type net}]]
        if {[llength $nets] == 2} {
            if {$current ne ""} {
                lappend groups $current
                set current ""
            }
            foreach type {nfet pfet} {
                lappend groups [dict create net [dict get $parts $type net] columns [list $g] \
                    parts [list [dict get $parts $type]] split 1]
            }
            continue
        }
        set net [lindex $nets 0]
        if {$current ne "" && [dict get $current net] eq $net && [lindex [dict get $current columns] end] == $g - 2} {
            dict lappend current columns $g
            dict lappend current parts {*}[dict values $parts]
        } else {
            if {$current ne ""} {
                lappend groups $current
            }
            set current [dict create net $net columns [list $g] parts [dict values $parts] split 0]
        }
    }
    if {$current ne ""} {
        lappend groups $current
    }

    # the poly that stays whatever the contact: channels, end caps and,
    # where both rows carry one net, the line across the gap
    set endcap [u $hcg::template::poly_endcap]
    set half_gate [expr {[u $hcg::template::gate_length] / 2}]
    set index 0
    set numbered {}
    foreach group $groups {
        set fixed {}
        foreach g [dict get $group columns] {
            set x [column_x $g]
            set ranges {}
            foreach part [dict get $group parts] {
                if {[dict get $part g] == $g} {
                    lappend ranges [dict get $part range]
                }
            }
            set y1 [expr {[tcl::mathfunc::min {*}[lmap range $ranges {lindex $range 0}]] - $endcap}]
            set y2 [expr {[tcl::mathfunc::max {*}[lmap range $ranges {lindex $range 1}]] + $endcap}]
            lappend fixed [list [expr {$x - $half_gate}] $y1 [expr {$x + $half_gate}] $y2]
        }
        dict set group fixed $fixed
        dict set group index $index
        lappend numbered $group
        incr index
    }
    dict set placement groups $numbered
    return $placement
}

# Every legal place for a group's gate contact: {g k poly pc pad}, poly
# being the pad, the bar and the poly from each gate to the bar
proc hcg::place::gate_candidates {placement group} {
    set half_gate [expr {[u $hcg::template::gate_length] / 2}]
    set pad_x [expr {[u $hcg::template::poly_pad_short] / 2}]
    set pad_y [expr {[u $hcg::template::poly_pad_long] / 2}]
    set half_cut [expr {[u $hcg::template::cut] / 2}]
    set li_x [expr {[u $hcg::template::li_pad_long] / 2}]
    set li_y [expr {[u $hcg::template::li_width] / 2}]
    set endcap [u $hcg::template::poly_endcap]
    set poly_space [u $hcg::template::poly_space]
    set poly_clear [u $hcg::template::poly_to_diff]
    set to_ndiff [u $hcg::template::pc_to_ndiff]
    set to_pdiff [u $hcg::template::pc_to_pdiff]
    set columns [dict get $group columns]
    set first [column_x [lindex $columns 0]]
    set last [column_x [lindex $columns end]]

    set others {}
    foreach other [dict get $placement groups] {
        if {[dict get $other index] != [dict get $group index]} {
            lappend others {*}[dict get $other fixed]
        }
    }

    # a column cut in the gap keeps the nfet's contact in the lower half
    # and the pfet's in the upper half, so that the two poly ends never pass
    set lowest 1
    set highest [expr {$hcg::template::tracks - 2}]
    if {[dict get $group split]} {
        lassign $hcg::template::pin_tracks below above
        if {[dict get [lindex [dict get $group parts] 0] type] eq "nfet"} {
            set highest $below
        } else {
            set lowest [expr {$above + 1}]
        }
    }

    set found {}
    foreach g $columns {
        set x [column_x $g]
        for {set k $lowest} {$k <= $highest} {incr k} {
            set y [level_y $k]
            set pc [list [expr {$x - $half_cut}] [expr {$y - $half_cut}] [expr {$x + $half_cut}] [expr {$y + $half_cut}]]
            set poly [list [list [expr {$x - $pad_x}] [expr {$y - $pad_y}] [expr {$x + $pad_x}] [expr {$y + $pad_y}]]]
            if {[llength $columns] > 1} {
                lappend poly [list [expr {$first - $half_gate}] [expr {$y - $pad_y}] [expr {$last + $half_gate}] [expr {$y + $pad_y}]]
            }
            # poly from each gate part to the bar, past its end cap; a
            # contact on the rail side of a device is never offered, since
            # nothing would join its pad to the gate
            set reach {}
            set facing 1
            foreach part [dict get $group parts] {
                set px [column_x [dict get $part g]]
                lassign [dict get $part range] y1 y2
                if {([dict get $part type] eq "nfet" && $y + $pad_y <= $y2) ||
                    ([dict get $part type] eq "pfet" && $y - $pad_y >= $y1)} {
                    set facing 0
                }
                if {[dict get $part type] eq "nfet" && $y + $pad_y > $y2} {
                    lappend poly [list [expr {$px - $half_gate}] $y2 [expr {$px + $half_gate}] [expr {$y + $pad_y}]]
                    lappend reach [list [expr {$px - $half_gate}] [expr {$y2 + $endcap}] [expr {$px + $half_gate}] [expr {$y + $pad_y}]]
                } elseif {[dict get $part type] eq "pfet" && $y - $pad_y < $y1} {
                    lappend poly [list [expr {$px - $half_gate}] [expr {$y - $pad_y}] [expr {$px + $half_gate}] $y1]
                    lappend reach [list [expr {$px - $half_gate}] [expr {$y - $pad_y}] [expr {$px + $half_gate}] [expr {$y1 - $endcap}]]
                }
            }

            set legal $facing
            foreach rect [dict get $placement diffusion_rects] {
                set type [lindex $rect 0]
                set box [lrange $rect 1 4]
                set need [expr {$type eq "nfet" ? $to_ndiff : $to_pdiff}]
                if {[distance $pc $box] < $need} {
                    set legal 0
                    break
                }
                foreach piece [concat [lrange $poly 0 [expr {[llength $columns] > 1 ? 1 : 0}]] $reach] {
                    if {[lindex $piece 3] > [lindex $piece 1] && [distance $piece $box] < $poly_clear} {
                        set legal 0
                        break
                    }
                }
                if {!$legal} {
                    break
                }
            }
            if {!$legal} {
                continue
            }
            foreach piece $poly {
                foreach rect $others {
                    if {[distance $piece $rect] < $poly_space} {
                        set legal 0
                    }
                }
            }
            if {!$legal} {
                continue
            }
            set pad [list [expr {$x - $li_x}] [expr {$y - $li_y}] [expr {$x + $li_x}] [expr {$y + $li_y}]]
            lappend found [dict create g $g k $k poly $poly pc $pc pad $pad]
        }
    }
    return $found
}

# The netlist that the CDL states: a device folded as a series stack is
# written once a copy, with the inner nodes of each copy apart
proc hcg::place::netlist {placement byname units} {
    set counts [dict get $placement counts]
    set fingers [dict get $placement fingers]
    set lines {}
    set done {}
    foreach unit $units {
        set copies [dict get $counts [lindex $unit 0]]
        if {[llength $unit] > 1 && $copies > 1} {
            set inner {}
            foreach name $unit {
                foreach terminal {drain source} {
                    set net [dict get $byname $name $terminal]
                    if {[dict get [dict get $placement uses] $net] == 2 && $net ni [dict get $placement outside]} {
                        lappend inner $net
                    }
                }
            }
            for {set copy 1} {$copy <= $copies} {incr copy} {
                foreach name $unit {
                    set device [dict get $byname $name]
                    foreach terminal {drain source} {
                        set net [dict get $device $terminal]
                        if {$net in $inner} {
                            dict set device $terminal "${net}_$copy"
                        }
                    }
                    dict set device name "${name}_$copy"
                    dict set device width [dict get $fingers $name]
                    lappend lines $device
                }
            }
            lappend done {*}$unit
        }
    }
    dict for {name device} $byname {
        if {$name ni $done} {
            dict set device width [expr {[dict get $counts $name] * [dict get $fingers $name]}]
            lappend lines $device
        }
    }
    dict set placement netlist [lsort -command compare_rows $lines]
    return $placement
}

proc hcg::place::compare_rows {a b} {
    set left [dict get $a row]
    set right [dict get $b row]
    if {$left != $right} {
        return [expr {$left < $right ? -1 : 1}]
    }
    return [string compare [dict get $a name] [dict get $b name]]
}

# Drain diffusion of a net: the source/drain areas between gate edges of
# every column of that net, with the row's type
proc hcg::place::net_diffusion {placement net type} {
    set half_gate [expr {[u $hcg::template::gate_length] / 2}]
    set rects {}
    foreach row_type {nfet pfet} {
        if {$type ne "any" && $type ne $row_type} {
            continue
        }
        set bygate [dict create]
        foreach part [dict get $placement gate_parts] {
            if {[dict get $part type] eq $row_type} {
                dict set bygate [dict get $part g] [dict get $part range]
            }
        }
        foreach column [dict get $placement rows $row_type diffusion] {
            if {[dict get $column net] ne $net} {
                continue
            }
            set g [dict get $column g]
            foreach side {-1 1} {
                set gate [expr {$g + $side}]
                if {![dict exists $bygate $gate]} {
                    continue
                }
                lassign [dict get $bygate $gate] y1 y2
                set inner [expr {[column_x $gate] - $side * $half_gate}]
                set outer [expr {[column_x $g] - $side * ([u $hcg::template::cut] / 2 + [u $hcg::template::diff_over_cut])}]
                lappend rects [list [expr {min($inner, $outer)}] $y1 [expr {max($inner, $outer)}] $y2]
            }
        }
    }
    return $rects
}

# Sensitive pairs: every pair row's diffusions at least node_separation apart
proc hcg::place::check_pairs {placement topo cell} {
    set least [u $hcg::template::node_separation]
    foreach pair [dict get $topo pairs] {
        lassign [dict get $pair ends] first second
        set a [net_diffusion $placement {*}$first]
        set b [net_diffusion $placement {*}$second]
        if {![llength $a] || ![llength $b]} {
            hcg::fail $cell [dict get $pair row] "pair [join [lindex $first 0]]/[join [lindex $second 0]] names a net with no diffusion of that type"
        }
        set closest [pair_distance $a $b]
        if {$closest < $least} {
            hcg::fail $cell [dict get $pair row] [format "the drains of %s and %s are %.3f um apart, closer than node_separation %.2f um" \
                [lindex $first 0] [lindex $second 0] [expr {$closest * $hcg::template::grid}] $hcg::template::node_separation]
        }
    }
}

proc hcg::place::pair_distance {a b} {
    set closest ""
    foreach one $a {
        foreach two $b {
            set d [plane_distance $one $two]
            if {$closest eq "" || $d < $closest} {
                set closest $d
            }
        }
    }
    return $closest
}
