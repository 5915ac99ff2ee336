# Cases that fail today (routes, pair distances, a strike and a kit hold);
# tests/test_tcl.py lists them as misses, and signoff/pending gives each its reason
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set ::scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] hcg_misses_[pid]]
file mkdir $::scratch

foreach drive {2 3} {
    test nand2-x$drive-routes "the NAND2 stack folded at X$drive routes" -body {
        dict exists [layout_of nand2 $drive] shapes
    } -result 1
}

# the latch's table with the pair rows of one case added
proc latch_sites_with {case} {
    set text [read [open [table_path dlxtp]]][read [open [file join $::cases $case]]]
    set path [file join $::scratch $case]
    set handle [open $path w]
    puts $handle $text
    close $handle
    dict get [placement_of dlxtp 1 $path] sites
}
test latch-gate-pairs "the latch places with the GATE inverter outputs' pairs of the pair study kept apart" -body {
    latch_sites_with dlxtp_gate_pairs.tcl
} -result 32
test latch-driver-pairs "the latch places with each write driver's pfet drain kept apart from the nodes that it writes" -body {
    latch_sites_with dlxtp_driver_pairs.tcl
} -result 32

# 100 fC on a write driver's output with D equal to the stored value, on
# the schematic at sf, 1.60 V, -40 C: the driver is pulled past its rail,
# both of its write gates open and the latch flips
test latch-driver-strike "no single strike on the D input stage upsets the latch at sf, 1.60 V, -40 C" -body {
    set folder [file join $::scratch drivers]
    file mkdir $folder
    exec tclsh [file join $::root characterise spiceinit.tcl] $folder
    set deck [file join $::root studies latch pairs drivers_sf_n40C_1v60.sp]
    set log [exec sh -c "cd '$folder' && ngspice -b '$deck' 2>&1"]
    if {![regexp -line {^deck_complete = 1$} $log] || ![regexp -line {^upsets = (\d+)$} $log -> upsets]} {
        error "the strike deck did not finish"
    }
    set upsets
} -result 0

# the stored-value test on the kit's latch for D rising: -196.3 ps against
# the kit's -183.5 ps at tt, slews of 10 ps
source [file join $::root characterise job.tcl]
source [file join $::root characterise libread.tcl]
source [file join $::root characterise latch.tcl]
source [file join [file dirname [file normalize [info script]]] kit_latch.tcl]
test kit-hold-rising "the hold of D rising on the kit's dlxtp_1 at tt lies within 5 ps of the kit's table" -body {
    lindex [kit_hold 1] 0
} -result 1
file delete -force $::scratch

cleanupTests
