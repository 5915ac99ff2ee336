# Shared set-up of the tclsh tests: the generator's pure-Tcl steps and a
# few checks on placements, routes and shapes

package require tcltest
namespace import ::tcltest::*

set ::root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set ::cases [file join $::root tests cases topology]
source [file join $::root generator hcg.tcl]

proc table_path {family} {
    set own [file join $::root generator topology $family.tcl]
    if {[file exists $own]} {
        return $own
    }
    return [file join $::cases $family.tcl]
}

proc placement_of {family drive {path ""}} {
    if {$path eq ""} {
        set path [table_path $family]
    }
    set cell [hcg::cell_name $family $drive]
    set topo [hcg::read_topology $path $cell]
    return [hcg::place::place $topo [hcg::size_devices $topo $drive $cell] $cell]
}

proc layout_of {family drive {path ""}} {
    if {$path eq ""} {
        set path [table_path $family]
    }
    set cell [hcg::cell_name $family $drive]
    set topo [hcg::read_topology $path $cell]
    return [hcg::layout $topo [hcg::size_devices $topo $drive $cell] $cell]
}

# the message of a refusal, or "accepted"
proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return accepted
}

# Every gate's two diffusion columns carry the drain and source of the
# netlist line of its device (or of its copy, in a folded stack)
proc shared_columns_ok {placement} {
    set lines [dict create]
    foreach line [dict get $placement netlist] {
        dict set lines [dict get $line name] $line
    }
    foreach type {nfet pfet} {
        set nets [dict create]
        foreach column [dict get $placement rows $type diffusion] {
            dict set nets [dict get $column g] [dict get $column net]
        }
        foreach gate [dict get $placement rows $type gates] {
            set name [dict get $gate device]
            if {![dict exists $lines $name]} {
                set name "${name}_[expr {[dict get $gate copy] + 1}]"
            }
            set line [dict get $lines $name]
            set g [dict get $gate g]
            set sides [lsort [list [dict get $nets [expr {$g - 1}]] [dict get $nets [expr {$g + 1}]]]]
            if {$sides ne [lsort [list [dict get $line drain] [dict get $line source]]]} {
                return "gate of $name at g = $g sits between $sides"
            }
        }
    }
    return ok
}

proc diffusion_nets {placement type} {
    return [lmap column [dict get $placement rows $type diffusion] {dict get $column net}]
}

# Spacing between shapes of different nets: li1 0.17, met1 0.14; mcons
# 0.19 apart whatever their nets
proc spacing_faults {shapes} {
    set limits {locali 34 metal1 28}
    set faults {}
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] layer net x1 y1 x2 y2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] other other_net ox1 oy1 ox2 oy2
            if {$other ne $layer} {
                continue
            }
            set d [hcg::place::distance [list $x1 $y1 $x2 $y2] [list $ox1 $oy1 $ox2 $oy2]]
            if {$layer eq "viali" && $d < 38 && [list $x1 $y1] ne [list $ox1 $oy1]} {
                lappend faults "mcons of $net and $other_net $d apart"
            } elseif {[dict exists $limits $layer] && $net ne $other_net && $d < [dict get $limits $layer]} {
                lappend faults "$layer of $net and $other_net $d apart"
            }
        }
    }
    return $faults
}

# Gate contacts of different groups on neighbouring site centres
proc contact_faults {routing} {
    set faults {}
    set contacts [dict values [dict get $routing contacts]]
    foreach one $contacts {
        foreach two $contacts {
            if {$one eq $two} {
                continue
            }
            set dg [expr {abs([dict get $one g] - [dict get $two g])}]
            set dy [expr {abs([hcg::place::level_y [dict get $one k]] - [hcg::place::level_y [dict get $two k]])}]
            if {$dg == 2 && $dy < [hcg::template::u 0.42]} {
                lappend faults "contacts at [dict get $one g],[dict get $one k] and [dict get $two g],[dict get $two k]"
            }
        }
    }
    return $faults
}

# mcons on neighbouring tracks within one column of each other, whatever
# their nets, and mcons beside a pin's landings on tracks 6 and 7
proc via_faults {routing} {
    set vias {}
    set landings {}
    dict for {net routed} [dict get $routing routes] {
        foreach node [dict keys [dict get $routed vias]] {
            lappend vias [split $node ,]
        }
        if {[dict get $routed pin] ne ""} {
            foreach k $hcg::template::pin_tracks {
                lappend landings [list [dict get $routed pin] $k]
            }
        }
    }
    set faults {}
    foreach one $vias {
        lassign $one g k
        foreach two [concat $vias $landings] {
            lassign $two og ok
            if {$one ne $two && abs($og - $g) <= 1 && abs($ok - $k) <= 1} {
                lappend faults "mcon at $g,$k beside $og,$ok"
            }
        }
    }
    return $faults
}

proc met1_tracks {routing} {
    set used {}
    dict for {net routed} [dict get $routing routes] {
        foreach node [dict keys [dict get $routed met1]] {
            lappend used [lindex [split $node ,] 1]
        }
    }
    return [lsort -integer -unique $used]
}

# A hand-made placement for the router alone: li1 straps given as
# {net g first_level last_level}
proc bare_placement {sites straps} {
    set half [hcg::template::u [expr {$hcg::template::li_width / 2}]]
    set list {}
    foreach strap $straps {
        lassign $strap net g low high
        set x [hcg::place::column_x $g]
        lappend list [list $g nfet $net [expr {$x - $half}] [expr {[hcg::place::level_y $low] - $half}] \
            [expr {$x + $half}] [expr {[hcg::place::level_y $high] + $half}]]
    }
    return [dict create sites $sites straps $list groups {}]
}

# Every gate contact that the placer offers, joined by poly to each gate of
# its group: the pad, the bar and the fixed poly must touch in a chain from
# the contact to every channel. Returns ok or the first open.
proc candidate_opens {placement} {
    set half_gate [hcg::template::u [expr {$hcg::template::gate_length / 2}]]
    foreach group [dict get $placement groups] {
        foreach candidate [hcg::place::gate_candidates $placement $group] {
            set rects [concat [dict get $candidate poly] [dict get $group fixed]]
            set reached [list [dict get $candidate pc]]
            set left $rects
            set grew 1
            while {$grew} {
                set grew 0
                set still {}
                foreach rect $left {
                    set touches 0
                    foreach seen $reached {
                        if {[hcg::place::distance $rect $seen] == 0} {
                            set touches 1
                            break
                        }
                    }
                    if {$touches} {
                        lappend reached $rect
                        set grew 1
                    } else {
                        lappend still $rect
                    }
                }
                set left $still
            }
            foreach part [dict get $group parts] {
                set x [hcg::place::column_x [dict get $part g]]
                lassign [dict get $part range] y1 y2
                set channel [list [expr {$x - $half_gate}] $y1 [expr {$x + $half_gate}] $y2]
                set joined 0
                foreach seen $reached {
                    if {[hcg::place::overlaps $channel $seen]} {
                        set joined 1
                        break
                    }
                }
                if {!$joined} {
                    return "[dict get $group net] contact at g [dict get $candidate g], track [dict get $candidate k] does not reach [dict get $part device]"
                }
            }
        }
    }
    return ok
}
