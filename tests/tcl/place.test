# Placer: folding, shared columns, order rows and node pairs
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

foreach drive {1 2 3} {
    test stack-shares-one-net-x$drive "a folded series stack keeps every shared column on one net at X$drive" -body {
        shared_columns_ok [placement_of nand2 $drive]
    } -result ok
}

test stack-mirror-x2 "the stack repeats in mirror order, each copy with its own inner node" -body {
    diffusion_nets [placement_of nand2 2] nfet
} -result {Y m_1 VGND m_2 Y}

test stack-mirror-x3 "three copies alternate forward and mirrored" -body {
    diffusion_nets [placement_of nand2 3] nfet
} -result {Y m_1 VGND m_2 Y m_3 VGND}

test stack-inner-node-uncontacted "the inner node of a stack gets no contact" -body {
    set nets {}
    foreach strap [dict get [placement_of nand2 2] straps] {
        lappend nets [lindex $strap 2]
    }
    lsearch -all -inline -glob $nets m*
} -result {}

test stack-netlist-copies "a folded stack is stated once a copy, with the finger width" -body {
    set lines {}
    foreach line [dict get [placement_of nand2 2] netlist] {
        if {[string match MN* [dict get $line name]]} {
            lappend lines [list [dict get $line name] [dict get $line drain] [dict get $line source] [dict get $line width]]
        }
    }
    set lines
} -result {{MNA_1 Y m_1 1.2} {MNA_2 Y m_2 1.2} {MNB_1 m_1 VGND 1.2} {MNB_2 m_2 VGND 1.2}}

foreach {family drive} {inv 4 buf 8 maj3 1 maj3 4 maj3 8 limits 2} {
    test shared-columns-$family-$drive "every shared column of hcg_${family}_$drive joins one net" -body {
        shared_columns_ok [placement_of $family $drive]
    } -result ok
}

test order-joins-two-nets "an order whose shared column joins two nets is refused" -body {
    refusal {placement_of inv2 1 [file join $::cases order_joins_nets.tcl]}
} -match glob -result {hcg_inv2_1: topology row 12: devices MN1 and MN2 share a diffusion column but no orientation*}

test order-missing-device "an order that leaves out a device is refused" -body {
    refusal {placement_of inv2 1 [file join $::cases order_missing.tcl]}
} -result {hcg_inv2_1: topology row 13: order of the pfet row leaves out device MP2}

test order-device-twice "an order that names a device twice is refused" -body {
    refusal {placement_of inv2 1 [file join $::cases order_twice.tcl]}
} -result {hcg_inv2_1: topology row 12: order names MN1 twice}

test pair-at-separation "a drain pair exactly node_separation apart is accepted" -body {
    dict get [placement_of pair 1 [file join $::cases pair_nfet_1550.tcl]] sites
} -result 3

test pair-one-step-closer "a drain pair one grid step closer than node_separation is refused" -body {
    refusal {placement_of pair 1 [file join $::cases pair_nfet_1555.tcl]}
} -result {hcg_pair_1: topology row 13: the drains of Y and Z are 1.375 um apart, closer than node_separation 1.38 um}

test unequal-neighbours-cut "devices of unequal height get a diffusion cut of one site" -body {
    set columns [lmap column [dict get [placement_of buf 2] rows nfet diffusion] {dict get $column g}]
} -result {2 4 6 10 12 14}

test folded-width-on-grid "a 4.00 um pfet folds into three fingers of 1.335 um, stated as drawn" -body {
    set placement [placement_of maj3 4]
    list [dict get $placement counts MP6] [dict get $placement fingers MP6]
} -result {3 1.335}

test latch-pairs-placed "the latch table places in at most 24 sites with every sensitive pair at least node_separation apart" -body {
    expr {[dict get [placement_of dlxtp 1] sites] <= 24}
} -result 1

# the latch's table at each alignment, so that contacts beside the rails
# are offered too; a contact on the rail side of a device was once offered
# with no poly to its gate
foreach alignment {rail near gap} {
    test gate-contacts-joined-latch-$alignment "every gate contact offered in the latch drawn $alignment joins its gates" -body {
        regsub -all -line {^align .*$} [read [open [table_path dlxtp]]] "align    $alignment  nfet pfet" text
        set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] hcg_align_[pid].tcl]
        set handle [open $path w]
        puts $handle $text
        close $handle
        set result [candidate_opens [placement_of dlxtp 1 $path]]
        file delete $path
        set result
    } -result ok
}
foreach {family drive} {inv 1 buf 8 maj3 1 maj3 4} {
    test gate-contacts-joined-$family-$drive "every gate contact offered in hcg_${family}_$drive joins its gates" -body {
        candidate_opens [placement_of $family $drive]
    } -result ok
}

cleanupTests
