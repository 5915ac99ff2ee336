# Cases that fail today (routes and a kit hold);
# tests/test_tcl.py lists them as misses, and signoff/pending gives each its reason
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set ::scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] hcg_misses_[pid]]
file mkdir $::scratch

foreach drive {2 3} {
    test nand2-x$drive-routes "the NAND2 stack folded at X$drive routes" -body {
        dict exists [layout_of nand2 $drive] shapes
    } -result 1
}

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
