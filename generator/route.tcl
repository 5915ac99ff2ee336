# Routing inside a cell: a negotiated-congestion maze router (PathFinder) on
# a grid of two layers. li1 runs vertically on site edges and centres and
# met1 horizontally on the template's tracks, joined by mcon. Every net is
# routed in a fixed order with costs that grow where nets overlap, and the
# rounds repeat until no two nets claim the same room. No Magic command is
# used, so the router runs in tclsh.

namespace eval hcg::route {
    variable step_li 68
    variable step_jog 150
    variable step_met1 46
    variable via_cost 60
    # cost of sharing a place with another net, times the round's pressure
    variable overlap_cost 400
    variable history_step 100
    variable rounds 60
}

proc hcg::route::u {um} {
    return [hcg::template::u $um]
}

# Binary heap of {cost sequence key}
proc hcg::route::heap_push {heapName cost sequence key} {
    upvar 1 $heapName heap
    lappend heap [list $cost $sequence $key]
    set child [expr {[llength $heap] - 1}]
    while {$child > 0} {
        set parent [expr {($child - 1) / 2}]
        if {[before [lindex $heap $child] [lindex $heap $parent]]} {
            set swap [lindex $heap $parent]
            lset heap $parent [lindex $heap $child]
            lset heap $child $swap
            set child $parent
        } else {
            break
        }
    }
}

proc hcg::route::heap_pop {heapName} {
    upvar 1 $heapName heap
    set top [lindex $heap 0]
    set last [lindex $heap end]
    set heap [lrange $heap 0 end-1]
    if {[llength $heap]} {
        lset heap 0 $last
        set parent 0
        set size [llength $heap]
        while {1} {
            set left [expr {2 * $parent + 1}]
            set right [expr {$left + 1}]
            set least $parent
            if {$left < $size && [before [lindex $heap $left] [lindex $heap $least]]} {
                set least $left
            }
            if {$right < $size && [before [lindex $heap $right] [lindex $heap $least]]} {
                set least $right
            }
            if {$least == $parent} {
                break
            }
            set swap [lindex $heap $parent]
            lset heap $parent [lindex $heap $least]
            lset heap $least $swap
            set parent $least
        }
    }
    return $top
}

proc hcg::route::before {a b} {
    if {[lindex $a 0] != [lindex $b 0]} {
        return [expr {[lindex $a 0] < [lindex $b 0]}]
    }
    return [expr {[lindex $a 1] < [lindex $b 1]}]
}

# The grid: li1 columns 1 to 2S-1 and levels 1 to 13; met1 on the cell's
# own tracks. Fixed li1 (the diffusion straps) decides which net may use a
# node: its own net where the strap covers or nearly reaches it, no net
# where a strap of another net is closer than li1 spacing.
proc hcg::route::grid {placement} {
    set columns [expr {2 * [dict get $placement sites] - 1}]
    set levels [expr {$hcg::template::tracks - 2}]
    set half [expr {[u $hcg::template::li_width] / 2}]
    set space [u $hcg::template::li_space]
    set allowed [dict create]
    for {set g 1} {$g <= $columns} {incr g} {
        set x [hcg::place::column_x $g]
        for {set k 1} {$k <= $levels} {incr k} {
            set y [hcg::place::level_y $k]
            set square [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
            set rule *
            foreach strap [dict get $placement straps] {
                lassign $strap sg type net x1 y1 x2 y2
                set rect [list $x1 $y1 $x2 $y2]
                if {[hcg::place::distance $square $rect] >= $space} {
                    continue
                }
                if {$sg == $g || ($y1 <= $y - $half && $y2 >= $y + $half)} {
                    set only $net
                } else {
                    set only ""
                }
                if {$rule eq "*"} {
                    set rule $only
                } elseif {$rule ne $only} {
                    set rule ""
                }
            }
            dict set allowed $g,$k $rule
        }
    }
    return [dict create columns $columns levels $levels allowed $allowed tracks [hcg::template::cell_tracks]]
}

proc hcg::route::li_allowed {grid g k net} {
    if {$g < 1 || $g > [dict get $grid columns] || $k < 1 || $k > [dict get $grid levels]} {
        return 0
    }
    set rule [dict get $grid allowed $g,$k]
    return [expr {$rule eq "*" || $rule eq $net}]
}

# Terminals of every net: straps, gate groups and the signal pin
proc hcg::route::terminals {placement grid pins} {
    set nets [dict create]
    set rails {VGND VPWR}
    foreach strap [dict get $placement straps] {
        lassign $strap g type net x1 y1 x2 y2
        if {$net in $rails} {
            continue
        }
        set nodes {}
        set half [expr {[u $hcg::template::li_width] / 2}]
        for {set k 1} {$k <= [dict get $grid levels]} {incr k} {
            set y [hcg::place::level_y $k]
            if {[dict get $grid allowed $g,$k] eq $net && $y + $half > $y1 - [u $hcg::template::li_space] && $y - $half < $y2 + [u $hcg::template::li_space]} {
                lappend nodes [list $g $k]
            }
        }
        if {![llength $nodes]} {
            error "net $net: its diffusion column at g = $g reaches no routing node"
        }
        dict lappend nets $net [dict create kind strap nodes $nodes]
    }
    foreach group [dict get $placement groups] {
        set net [dict get $group net]
        if {$net in $rails} {
            error "net $net: a gate on a supply is not drawn"
        }
        set candidates {}
        foreach candidate [hcg::place::gate_candidates $placement $group] {
            if {[li_allowed $grid [dict get $candidate g] [dict get $candidate k] $net]} {
                lappend candidates $candidate
            }
        }
        if {![llength $candidates]} {
            error "net $net: the gate at x = [format %.3f [expr {[hcg::place::column_x [lindex [dict get $group columns] 0]] * $hcg::template::grid}]] um has no legal place for its contact"
        }
        dict lappend nets $net [dict create kind gate group [dict get $group index] candidates $candidates]
    }
    lassign $hcg::template::pin_tracks low high
    foreach pin $pins {
        set candidates {}
        for {set g 1} {$g <= [dict get $grid columns]} {incr g 2} {
            if {[li_allowed $grid $g $low $pin] && [li_allowed $grid $g $high $pin]} {
                lappend candidates $g
            }
        }
        if {![llength $candidates]} {
            error "net $pin: no site centre is free for its pin"
        }
        dict lappend nets $pin [dict create kind pin candidates $candidates]
    }
    return $nets
}

# Fixed net order: most terminals first, then by name
proc hcg::route::net_order {nets} {
    set keyed {}
    dict for {net list} $nets {
        lappend keyed [list $net [llength $list]]
    }
    set ordered [lsort -index 0 $keyed]
    set ordered [lsort -integer -decreasing -index 1 $ordered]
    return [lmap item $ordered {lindex $item 0}]
}

# Entry: routes every net of a placement; returns the routes and the chosen
# gate contacts and pins, or stops naming the net that could not be routed
proc hcg::route::route {placement pins cell} {
    variable rounds
    variable history_step
    set grid [grid $placement]
    if {[catch {terminals $placement $grid $pins} nets]} {
        error "$cell: $nets"
    }
    set order [net_order $nets]

    # gate contacts that cannot stand together: poly closer than poly.2
    set clashes [contact_clashes $placement $nets]

    set state [dict create history [dict create] pressure 1 routes [dict create] contacts [dict create] \
        occupied [dict create]]
    for {set round 1} {$round <= $rounds} {incr round} {
        foreach net $order {
            if {[dict exists $state routes $net]} {
                set state [occupy $state $net [dict get $state routes $net] remove]
                dict unset state routes $net
            }
            set routed [route_net $grid $net [dict get $nets $net] $state $clashes]
            if {$routed eq ""} {
                error "$cell: net $net cannot be routed: no path on the grid"
            }
            dict set state routes $net $routed
            set state [occupy $state $net $routed add]
            dict for {group choice} [dict get $routed contacts] {
                dict set state contacts $group [list $net $choice]
            }
        }
        set conflicts [conflicts $state $clashes]
        if {![llength $conflicts]} {
            return [result $placement $grid $state $nets]
        }
        set history [dict get $state history]
        foreach item $conflicts {
            dict incr history $item $history_step
        }
        dict set state history $history
        dict set state pressure [expr {min([dict get $state pressure] * 2, 4096)}]
    }
    set stuck [lindex [conflict_nets $state $clashes $order] 0]
    error "$cell: net $stuck cannot be routed: it still overlaps another net after $rounds rounds"
}

proc hcg::route::contact_clashes {placement nets} {
    set space [u $hcg::template::poly_space]
    set all {}
    dict for {net terminals} $nets {
        foreach terminal $terminals {
            if {[dict get $terminal kind] eq "gate"} {
                set index 0
                foreach candidate [dict get $terminal candidates] {
                    lappend all [list [dict get $terminal group] $index [dict get $candidate poly]]
                    incr index
                }
            }
        }
    }
    set clashes [dict create]
    foreach one $all {
        lassign $one group index polys
        foreach two $all {
            lassign $two other other_index other_polys
            if {$other <= $group} {
                continue
            }
            set near 0
            foreach a $polys {
                foreach b $other_polys {
                    if {[hcg::place::distance $a $b] < $space} {
                        set near 1
                        break
                    }
                }
                if {$near} {
                    break
                }
            }
            if {$near} {
                dict lappend clashes $group,$index $other,$other_index
                dict lappend clashes $other,$other_index $group,$index
            }
        }
    }
    return $clashes
}

# Occupancy: the nets on each li1 node, met1 node and mcon, kept as the
# nets are ripped up and routed again. A pin also claims the two places
# where the block router lands on it (tracks 6 and 7), so that no mcon of
# the cell stands next to them.
proc hcg::route::occupy {state net routed how} {
    set occupied [dict get $state occupied]
    set places {}
    foreach node [dict keys [dict get $routed li]] {
        lappend places L,$node
    }
    foreach node [dict keys [dict get $routed met1]] {
        lappend places M,$node
    }
    foreach node [concat [dict keys [dict get $routed vias]] [pin_landings $routed]] {
        lappend places V,$node
    }
    foreach place $places {
        set nets [expr {[dict exists $occupied $place] ? [dict get $occupied $place] : {}}]
        if {$how eq "add"} {
            lappend nets $net
        } else {
            set at [lsearch -exact $nets $net]
            set nets [lreplace $nets $at $at]
        }
        dict set occupied $place $nets
    }
    dict set state occupied $occupied
    return $state
}

proc hcg::route::pin_landings {routed} {
    if {[dict get $routed pin] eq ""} {
        return {}
    }
    return [lmap k $hcg::template::pin_tracks {format %d,%d [dict get $routed pin] $k}]
}

proc hcg::route::others_at {state layer net g k} {
    set key $layer,$g,$k
    if {![dict exists $state occupied $key]} {
        return 0
    }
    set count 0
    foreach other [dict get $state occupied $key] {
        if {$other ne $net} {
            incr count
        }
    }
    return $count
}

# Cost of claiming an li1 (L) or met1 (M) place: its history and the other
# nets already on it or on the places beside it in its row
proc hcg::route::place_cost {state layer net g k} {
    set cost 0
    if {[dict exists $state history $layer,$g,$k]} {
        incr cost [dict get $state history $layer,$g,$k]
    }
    set others 0
    foreach dg {-1 0 1} {
        incr others [others_at $state $layer $net [expr {$g + $dg}] $k]
    }
    variable overlap_cost
    return [expr {$cost + $others * $overlap_cost * [dict get $state pressure]}]
}

proc hcg::route::li_cost {state net g k} {
    return [place_cost $state L $net $g $k]
}

proc hcg::route::met1_cost {state net g k} {
    return [place_cost $state M $net $g $k]
}

# mcons closer than mcon.2, or with met1 landings closer than met1.2
proc hcg::route::via_neighbours {vias g k} {
    set near 0
    foreach dg {-1 0 1} {
        foreach dk {-1 0 1} {
            if {($dg != 0 || $dk != 0) && [dict exists $vias [expr {$g + $dg}],[expr {$k + $dk}]]} {
                incr near
            }
        }
    }
    return $near
}

proc hcg::route::via_cost {state net g k} {
    set cost 0
    if {[dict exists $state history V,$g,$k]} {
        incr cost [dict get $state history V,$g,$k]
    }
    set others 0
    foreach dg {-1 0 1} {
        foreach dk {-1 0 1} {
            if {$dg != 0 || $dk != 0} {
                incr others [others_at $state V $net [expr {$g + $dg}] [expr {$k + $dk}]]
            }
        }
    }
    variable overlap_cost
    return [expr {$cost + $others * $overlap_cost * [dict get $state pressure]}]
}

proc hcg::route::contact_cost {state net group index clashes} {
    set cost 0
    if {[dict exists $state history C,$group,$index]} {
        incr cost [dict get $state history C,$group,$index]
    }
    if {[dict exists $clashes $group,$index]} {
        foreach other [dict get $clashes $group,$index] {
            lassign [split $other ,] other_group other_index
            if {[dict exists $state contacts $other_group]} {
                lassign [dict get $state contacts $other_group] owner choice
                if {$owner ne $net && $choice == $other_index} {
                    incr cost [expr {$hcg::route::overlap_cost * [dict get $state pressure]}]
                }
            }
        }
    }
    return $cost
}

# One net: grows a tree from its first terminal, joining the nearest
# unjoined terminal each time
proc hcg::route::route_net {grid net terminals state clashes} {
    set routed [dict create li [dict create] edges [dict create] met1 [dict create] vias [dict create] \
        contacts [dict create] pin ""]
    set tree [dict create]
    set pending {}
    set start ""
    foreach terminal $terminals {
        if {$start eq "" && [dict get $terminal kind] eq "strap"} {
            set start $terminal
        } else {
            lappend pending $terminal
        }
    }
    if {$start ne ""} {
        foreach node [dict get $start nodes] {
            dict set tree L,[join $node ,] 1
        }
    } else {
        set start [lindex $pending 0]
        set pending [lrange $pending 1 end]
    }

    while {1} {
        if {![llength $pending] && [dict size $tree]} {
            break
        }

        # sources: the tree, or the choices of a first terminal that is no strap
        set heap {}
        set sequence 0
        set cost [dict create]
        set from [dict create]
        set origin [dict create]
        if {[dict size $tree]} {
            foreach key [dict keys $tree] {
                dict set cost $key 0
                heap_push heap 0 [incr sequence] $key
            }
        } else {
            foreach {key choice extra} [choices $start $state $net $clashes] {
                if {![dict exists $cost $key] || $extra < [dict get $cost $key]} {
                    dict set cost $key $extra
                    dict set origin $key $choice
                    heap_push heap $extra [incr sequence] $key
                }
            }
            if {![llength $pending]} {
                # a net of one terminal: take its cheapest choice
                set best [heap_pop heap]
                set key [lindex $best 2]
                set routed [claim $routed $start [dict get $origin $key]]
                foreach node [terminal_nodes $start [dict get $origin $key]] {
                    dict set tree L,[join $node ,] 1
                    dict set routed li [join $node ,] 1
                }
                break
            }
        }

        # targets: every place that joins a pending terminal
        set targets [dict create]
        set index 0
        foreach terminal $pending {
            foreach {key choice extra} [choices $terminal $state $net $clashes] {
                dict lappend targets $key [list $index $choice $extra]
            }
            incr index
        }

        set reached ""
        set done [dict create]
        while {[llength $heap]} {
            lassign [heap_pop heap] here_cost seq key
            if {[dict exists $done $key]} {
                continue
            }
            dict set done $key 1
            if {[string match T,* $key]} {
                set reached $key
                break
            }
            if {[dict exists $targets $key]} {
                foreach target [dict get $targets $key] {
                    lassign $target index choice extra
                    if {[dict get [lindex $pending $index] kind] eq "pin" && [lands_beside_pin $from $key $choice]} {
                        continue
                    }
                    set virtual T,$index,$choice,$key
                    set total [expr {$here_cost + $extra}]
                    if {![dict exists $cost $virtual] || $total < [dict get $cost $virtual]} {
                        dict set cost $virtual $total
                        dict set from $virtual $key
                        heap_push heap $total [incr sequence] $virtual
                    }
                }
            }
            foreach {next step} [neighbours $grid $net $key $routed $state] {
                set total [expr {$here_cost + $step}]
                if {![dict exists $cost $next] || $total < [dict get $cost $next]} {
                    dict set cost $next $total
                    dict set from $next $key
                    heap_push heap $total [incr sequence] $next
                }
            }
        }
        if {$reached eq ""} {
            return ""
        }

        # walk back to the tree, or to the first terminal's choice
        lassign [split $reached ,] tag index choice
        set key [dict get $from $reached]
        set path {}
        while {1} {
            lappend path $key
            if {![dict exists $from $key]} {
                break
            }
            set key [dict get $from $key]
        }
        if {![dict size $tree]} {
            set first [dict get $origin [lindex $path end]]
            set routed [claim $routed $start $first]
            foreach node [terminal_nodes $start $first] {
                dict set tree L,[join $node ,] 1
                dict set routed li [join $node ,] 1
            }
        }
        set routed [add_path $routed $path]
        foreach key $path {
            dict set tree $key 1
        }
        set terminal [lindex $pending $index]
        set routed [claim $routed $terminal $choice]
        foreach node [terminal_nodes $terminal $choice] {
            dict set tree L,[join $node ,] 1
            dict set routed li [join $node ,] 1
        }
        set pending [lreplace $pending $index $index]
    }
    return $routed
}

# A path that reaches a pin through its own mcon on the track next to the
# pin's landings, in the pin's column or a neighbouring one, would leave
# the block router no clean landing
proc hcg::route::lands_beside_pin {from key column} {
    lassign $hcg::template::pin_tracks low high
    set beside [list [expr {$low - 1}] [expr {$high + 1}]]
    for {set step 0} {$step < 4 && [dict exists $from $key]} {incr step} {
        set previous [dict get $from $key]
        lassign [split $key ,] layer g k
        if {$layer eq "L" && [string index $previous 0] eq "M" && $k in $beside && abs($g - $column) <= 1} {
            return 1
        }
        set key $previous
    }
    return 0
}

# The places where a terminal can be joined: key, choice and extra cost
proc hcg::route::choices {terminal state net clashes} {
    set list {}
    switch -- [dict get $terminal kind] {
        strap {
            foreach node [dict get $terminal nodes] {
                lappend list L,[join $node ,] - 0
            }
        }
        gate {
            set index 0
            foreach candidate [dict get $terminal candidates] {
                set extra [contact_cost $state $net [dict get $terminal group] $index $clashes]
                incr extra [li_cost $state $net [dict get $candidate g] [dict get $candidate k]]
                lappend list L,[dict get $candidate g],[dict get $candidate k] $index $extra
                incr index
            }
        }
        pin {
            lassign $hcg::template::pin_tracks low high
            foreach g [dict get $terminal candidates] {
                set extra [expr {[li_cost $state $net $g $low] + [li_cost $state $net $g $high]}]
                lappend list L,$g,$low $g $extra L,$g,$high $g $extra
            }
        }
    }
    return $list
}

proc hcg::route::terminal_nodes {terminal choice} {
    switch -- [dict get $terminal kind] {
        strap {
            return [dict get $terminal nodes]
        }
        gate {
            set candidate [lindex [dict get $terminal candidates] $choice]
            return [list [list [dict get $candidate g] [dict get $candidate k]]]
        }
        pin {
            return [lmap k $hcg::template::pin_tracks {list $choice $k}]
        }
    }
}

proc hcg::route::claim {routed terminal choice} {
    switch -- [dict get $terminal kind] {
        gate {
            dict set routed contacts [dict get $terminal group] $choice
        }
        pin {
            dict set routed pin $choice
            lassign $hcg::template::pin_tracks low high
            dict set routed edges L,$choice,$low,V 1
        }
    }
    return $routed
}

proc hcg::route::own_vias {routed} {
    set vias [dict get $routed vias]
    foreach node [pin_landings $routed] {
        dict set vias $node 1
    }
    return $vias
}

# Steps from one grid place, with their costs
proc hcg::route::neighbours {grid net key routed state} {
    variable step_li
    variable step_jog
    variable step_met1
    variable via_cost
    lassign [split $key ,] layer g k
    set list {}
    if {$layer eq "L"} {
        foreach {dg dk step} [list 0 -1 $step_li 0 1 $step_li -1 0 $step_jog 1 0 $step_jog] {
            set ng [expr {$g + $dg}]
            set nk [expr {$k + $dk}]
            if {[li_allowed $grid $ng $nk $net]} {
                lappend list L,$ng,$nk [expr {$step + [li_cost $state $net $ng $nk]}]
            }
        }
        if {$k in [dict get $grid tracks] && [via_neighbours [own_vias $routed] $g $k] == 0} {
            lappend list M,$g,$k [expr {$via_cost + [via_cost $state $net $g $k] + [met1_cost $state $net $g $k]}]
        }
    } else {
        foreach dg {-1 1} {
            set ng [expr {$g + $dg}]
            if {$ng >= 1 && $ng <= [dict get $grid columns]} {
                lappend list M,$ng,$k [expr {$step_met1 + [met1_cost $state $net $ng $k]}]
            }
        }
        if {[li_allowed $grid $g $k $net] && [via_neighbours [own_vias $routed] $g $k] == 0} {
            lappend list L,$g,$k [expr {$via_cost + [via_cost $state $net $g $k] + [li_cost $state $net $g $k]}]
        }
    }
    return $list
}

# Records a path's places and the steps between them
proc hcg::route::add_path {routed path} {
    set previous ""
    foreach key $path {
        lassign [split $key ,] layer g k
        if {$layer eq "L"} {
            dict set routed li $g,$k 1
        } else {
            dict set routed met1 $g,$k 1
        }
        if {$previous ne ""} {
            lassign [split $previous ,] player pg pk
            if {$player ne $layer} {
                dict set routed vias $g,$k 1
            } elseif {$layer eq "L" && $pg == $g} {
                dict set routed edges L,$g,[expr {min($k, $pk)}],V 1
            } elseif {$layer eq "L"} {
                dict set routed edges L,[expr {min($g, $pg)}],$k,H 1
            } else {
                dict set routed edges M,[expr {min($g, $pg)}],$k,H 1
            }
        }
        set previous $key
    }
    return $routed
}

# Places claimed by two nets at once, and mcons or contacts too close
proc hcg::route::conflicts {state clashes} {
    set found {}
    set li [dict create]
    set met1 [dict create]
    set vias {}
    dict for {net routed} [dict get $state routes] {
        foreach node [dict keys [dict get $routed li]] {
            dict lappend li $node $net
        }
        foreach node [dict keys [dict get $routed met1]] {
            dict lappend met1 $node $net
        }
        foreach node [dict keys [dict get $routed vias]] {
            lappend vias [list $node $net via]
        }
        foreach node [pin_landings $routed] {
            lappend vias [list $node $net landing]
        }
    }
    foreach {layer table} [list L $li M $met1] {
        dict for {node owners} $table {
            lassign [split $node ,] g k
            foreach dg {0 1} {
                set other [expr {$g + $dg}],$k
                if {![dict exists $table $other]} {
                    continue
                }
                set nets [lsort -unique [concat $owners [dict get $table $other]]]
                if {[llength $nets] > 1} {
                    lappend found $layer,$node $layer,$other
                }
            }
        }
    }
    # the block router lands on one of a pin's two places, never on both
    foreach one $vias {
        lassign $one node net kind
        lassign [split $node ,] g k
        foreach two $vias {
            lassign $two other_node other_net other_kind
            lassign [split $other_node ,] og ok
            if {$kind eq "landing" && $other_kind eq "landing"} {
                continue
            }
            if {$other_node ne $node && abs($og - $g) <= 1 && abs($ok - $k) <= 1} {
                lappend found V,$node
            }
        }
    }
    dict for {group owner} [dict get $state contacts] {
        lassign $owner net choice
        if {[dict exists $clashes $group,$choice]} {
            foreach other [dict get $clashes $group,$choice] {
                lassign [split $other ,] other_group other_choice
                if {[dict exists $state contacts $other_group] && [lindex [dict get $state contacts $other_group] 1] == $other_choice} {
                    lappend found C,$group,$choice
                }
            }
        }
    }
    return [lsort -unique $found]
}

proc hcg::route::conflict_nets {state clashes order} {
    set places [conflicts $state $clashes]
    set nets {}
    foreach net $order {
        set routed [dict get $state routes $net]
        foreach place $places {
            lassign [split $place ,] layer a b
            if {($layer eq "L" && [dict exists $routed li $a,$b]) ||
                ($layer eq "M" && [dict exists $routed met1 $a,$b]) ||
                ($layer eq "V" && [dict exists [own_vias $routed] $a,$b]) ||
                ($layer eq "C" && [dict exists $routed contacts $a] && [dict get $routed contacts $a] == $b)} {
                lappend nets $net
                break
            }
        }
    }
    return $nets
}

# The routes as a plain dict: per net its li1 nodes and edges, met1 nodes
# and edges, vias, the chosen gate contacts and the pin's column
proc hcg::route::result {placement grid state nets} {
    set contacts [dict create]
    dict for {group owner} [dict get $state contacts] {
        lassign $owner net choice
        foreach terminal [dict get $nets $net] {
            if {[dict get $terminal kind] eq "gate" && [dict get $terminal group] == $group} {
                dict set contacts $group [lindex [dict get $terminal candidates] $choice]
            }
        }
    }
    return [dict create routes [dict get $state routes] contacts $contacts grid $grid]
}

# Shapes of the routes, in internal units: {layer net x1 y1 x2 y2}
proc hcg::route::shapes {placement routing} {
    set half [expr {[u $hcg::template::li_width] / 2}]
    set wire [expr {[u $hcg::template::met1_wire] / 2}]
    set pad_x [expr {[u $hcg::template::met1_pad_x] / 2}]
    set pad_y [expr {[u $hcg::template::met1_pad_y] / 2}]
    set cut [expr {[u $hcg::template::cut] / 2}]
    set shapes {}

    dict for {net routed} [dict get $routing routes] {
        set rects {}
        foreach node [dict keys [dict get $routed li]] {
            lassign [split $node ,] g k
            set x [hcg::place::column_x $g]
            set y [hcg::place::level_y $k]
            lappend rects [list locali $net [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
        }
        foreach edge [dict keys [dict get $routed edges]] {
            lassign [split $edge ,] layer g k direction
            set x [hcg::place::column_x $g]
            set y [hcg::place::level_y $k]
            if {$layer eq "L" && $direction eq "V"} {
                lappend rects [list locali $net [expr {$x - $half}] $y [expr {$x + $half}] [hcg::place::level_y [expr {$k + 1}]]]
            } elseif {$layer eq "L"} {
                lappend rects [list locali $net [expr {$x - $half}] [expr {$y - $half}] [expr {[hcg::place::column_x [expr {$g + 1}]] + $half}] [expr {$y + $half}]]
            } else {
                lappend rects [list metal1 $net $x [expr {$y - $wire}] [hcg::place::column_x [expr {$g + 1}]] [expr {$y + $wire}]]
            }
        }
        foreach node [dict keys [dict get $routed vias]] {
            lassign [split $node ,] g k
            set x [hcg::place::column_x $g]
            set y [hcg::place::level_y $k]
            lappend rects [list metal1 $net [expr {$x - $pad_x}] [expr {$y - $pad_y}] [expr {$x + $pad_x}] [expr {$y + $pad_y}]]
            lappend rects [list viali $net [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]]
        }
        lappend shapes {*}$rects
    }

    # gate contacts: pad, bar and poly from each gate, the cut, and the li1 pad
    dict for {group candidate} [dict get $routing contacts] {
        set net [dict get [lindex [dict get $placement groups] $group] net]
        foreach rect [dict get $candidate poly] {
            lappend shapes [list poly $net {*}$rect]
        }
        lappend shapes [list polycont $net {*}[dict get $candidate pc]]
        lappend shapes [list locali $net {*}[dict get $candidate pad]]
    }
    return [merge_li $placement $shapes]
}

# Fills the gaps narrower than li1 spacing between pieces of one net, so
# that no notch remains. The pieces are gathered per grid column; pieces of
# one net on neighbouring columns that overlap by a full li1 width are
# joined, and pieces that meet by less stop the generator, because no fill
# can join them cleanly.
proc hcg::route::merge_li {placement shapes} {
    set space [u $hcg::template::li_space]
    set width [u $hcg::template::li_width]
    set half [expr {$width / 2}]
    set pitch [hcg::place::column_x 1]
    set pieces {}
    foreach strap [dict get $placement straps] {
        lassign $strap g type net x1 y1 x2 y2
        lappend pieces [list $net $x1 $y1 $x2 $y2]
    }
    foreach shape $shapes {
        if {[lindex $shape 0] eq "locali"} {
            lappend pieces [lrange $shape 1 5]
        }
    }

    # intervals of every net on every column it fully covers
    set columns [dict create]
    foreach piece $pieces {
        lassign $piece net x1 y1 x2 y2
        for {set g [expr {($x1 + $half) / $pitch}]} {$g * $pitch + $half <= $x2} {incr g} {
            if {$g * $pitch - $half >= $x1} {
                dict lappend columns $net,$g [list $y1 $y2]
            }
        }
    }
    set merged [dict create]
    set fills {}
    dict for {key intervals} $columns {
        lassign [split $key ,] net g
        set x [hcg::place::column_x $g]
        set result {}
        foreach interval [lsort -integer -index 0 $intervals] {
            lassign $interval y1 y2
            if {[llength $result] && $y1 < [lindex $result end 1] + $space} {
                lassign [lindex $result end] low high
                if {$y1 > $high} {
                    lappend fills [list locali $net [expr {$x - $half}] $high [expr {$x + $half}] $y1]
                }
                lset result end [list $low [expr {max($high, $y2)}]]
            } else {
                lappend result [list $y1 $y2]
            }
        }
        dict set merged $key $result
    }
    dict for {key intervals} $merged {
        lassign [split $key ,] net g
        set next $net,[expr {$g + 1}]
        if {![dict exists $merged $next]} {
            continue
        }
        foreach one $intervals {
            foreach two [dict get $merged $next] {
                set low [expr {max([lindex $one 0], [lindex $two 0])}]
                set high [expr {min([lindex $one 1], [lindex $two 1])}]
                if {$high - $low >= $width} {
                    lappend fills [list locali $net [expr {[hcg::place::column_x $g] + $half}] $low \
                        [expr {[hcg::place::column_x [expr {$g + 1}]] - $half}] $high]
                } elseif {$high - $low > -$space} {
                    error "li1 of net $net meets itself between grid columns $g and [expr {$g + 1}] over too little height to fill"
                }
            }
        }
    }
    return [concat $shapes $fills]
}
