# The largest difference of each figure from the 1 ps run of the same
# point, for each largest step and cell: relative in per cent and absolute
# in ps or fJ, with the point that has it.
#
#   tclsh summary.tcl RESULTS

set handle [open [lindex $argv 0] r]
set points [dict create]
foreach line [split [string trim [read $handle]] "\n"] {
    if {[llength $line] != 12} {
        error "garbled line: $line"
    }
    lassign $line cell arc corner slew load step
    dict set points [list $cell $arc $corner $slew $load] $step [lrange $line 6 end]
}
close $handle

set names {rise_delay rise_slew rise_energy fall_delay fall_slew fall_energy}
set worst [dict create]
set steps {}
dict for {point runs} $points {
    if {![dict exists $runs 1]} {
        error "no 1 ps run of $point"
    }
    set reference [dict get $runs 1]
    dict for {step figures} $runs {
        if {$step == 1} {
            continue
        }
        if {$step ni $steps} {
            lappend steps $step
        }
        foreach name $names value $figures base $reference {
            set relative [expr {100.0 * ($value - $base) / abs($base)}]
            set absolute [expr {($value - $base) * 1000.0}]
            set key [list $step [lindex $point 0] $name]
            if {![dict exists $worst $key] || abs($relative) > abs([lindex [dict get $worst $key] 0])} {
                dict set worst $key [list $relative $absolute [lrange $point 1 end]]
            }
        }
    }
}
puts [format "%-5s %-12s %-12s %9s %10s  %s" step cell figure "diff %" "ps or fJ" "at (arc corner slew load)"]
foreach key [lsort -dictionary [dict keys $worst]] {
    lassign $key step cell name
    lassign [dict get $worst $key] relative absolute at
    puts [format "%-5s %-12s %-12s %9.3f %10.4f  %s" $step $cell $name $relative $absolute $at]
}
