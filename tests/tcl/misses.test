# Cases that the router does not route yet; tests/test_tcl.py lists them as
# misses, and signoff/pending gives each its reason
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

foreach drive {2 3} {
    test nand2-x$drive-routes "the NAND2 stack folded at X$drive routes" -body {
        dict exists [layout_of nand2 $drive] shapes
    } -result 1
}

cleanupTests
