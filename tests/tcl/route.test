# Router: crossings, the grid's rules, refusals and repeatability
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set ::cells {inv 1 inv 4 buf 2 buf 8 maj3 1 maj3 4 maj3 8 limits 1 limits 2 nand2 1 dlxtp 1}
set ::layouts [dict create]
foreach {family drive} $::cells {
    dict set ::layouts $family,$drive [layout_of $family $drive]
}

test crossing-nets "two nets that must cross are routed, on both layers" -body {
    set placement [bare_placement 6 {{P 2 1 2} {P 10 12 13} {Q 10 1 2} {Q 2 12 13}}]
    set routing [hcg::route::route $placement {} hcg_cross_1]
    set layers {}
    dict for {net routed} [dict get $routing routes] {
        lappend layers [expr {[dict size [dict get $routed met1]] > 0}] [expr {[dict size [dict get $routed li]] > 0}]
    }
    list $layers [spacing_faults [hcg::route::shapes $placement $routing]]
} -result {{1 1 1 1} {}}

test blocked-net-refused "a net that the grid cannot carry is refused by name" -body {
    set placement [bare_placement 1 {{P 1 1 2} {P 1 12 13} {Q 1 5 9}}]
    refusal {hcg::route::route $placement {} hcg_blocked_1}
} -result {hcg_blocked_1: net P cannot be routed: no path on the grid}

foreach {family drive} $::cells {
    set key $family,$drive
    test spacing-$family-$drive "no two nets of hcg_${family}_$drive come closer than their layer's spacing" -body {
        spacing_faults [dict get $::layouts $key shapes]
    } -result {}
    test stagger-$family-$drive "gate contacts on neighbouring centres of hcg_${family}_$drive stand 0.42 um apart" -body {
        contact_faults [dict get $::layouts $key routing]
    } -result {}
    test mcons-$family-$drive "no mcons of hcg_${family}_$drive on neighbouring tracks, nor beside a pin's landings" -body {
        via_faults [dict get $::layouts $key routing]
    } -result {}
    test tracks-$family-$drive "hcg_${family}_$drive uses no met1 on tracks 6 and 7" -body {
        set used [met1_tracks [dict get $::layouts $key routing]]
        list [expr {6 in $used}] [expr {7 in $used}]
    } -result {0 0}
}

# half of each layer's spacing, so that abutting cells keep the whole of it
set ::edge_clearance {locali 17 metal1 14 ndiff 27 pdiff 27 poly 21 viali 19 ndiffc 19 pdiffc 19 polycont 19}
foreach {family drive} $::cells {
    set key $family,$drive
    test edges-$family-$drive "every shape of hcg_${family}_$drive keeps half its spacing inside the cell edges" -body {
        set width [dict get $::layouts $key placement width]
        set faults {}
        foreach shape [dict get $::layouts $key shapes] {
            lassign $shape layer net x1 y1 x2 y2
            if {[dict exists $::edge_clearance $layer]} {
                set clear [dict get $::edge_clearance $layer]
                if {$x1 < $clear || $x2 > $width - $clear} {
                    lappend faults "$layer of $net at $x1..$x2"
                }
            }
        }
        set faults
    } -result {}
}

test neighbouring-columns "a site edge and a site centre are never li1 of two nets at one height" -body {
    set found {}
    dict for {key layout} $::layouts {
        set owner [dict create]
        dict for {net routed} [dict get $layout routing routes] {
            foreach node [dict keys [dict get $routed li]] {
                dict lappend owner $node $net
            }
        }
        dict for {node nets} $owner {
            lassign [split $node ,] g k
            set next [expr {$g + 1}],$k
            if {[llength $nets] > 1 || ([dict exists $owner $next] && [dict get $owner $next] ne $nets)} {
                lappend found "$key $node"
            }
        }
    }
    set found
} -result {}

test same-input-same-routes "two runs on the same table give the same routes and shapes" -body {
    expr {[layout_of maj3 4] eq [layout_of maj3 4]}
} -result 1

test finger-limits-route "two fingers at 1.60 and 1.70 um route with the gate on an inner net" -body {
    dict get [dict get $::layouts limits,2 placement] fingers
} -result {MN0 0.42 MP0 0.42 MN1 1.6 MP1 1.7}

cleanupTests
