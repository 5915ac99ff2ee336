# The characterisation's profile: reading results and comparing two of
# them, and reading a process's CPU
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root characterise profile.tcl]

set ::scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] hcg_profile_[pid]]
file mkdir $::scratch

# a combinational result of one arc with two points, each figure scaled
proc result_file {name scale} {
    set point [dict create]
    foreach edge {rise fall} {
        dict set point $edge [dict create delay [expr {0.1 * $scale}] slew [expr {0.05 * $scale}] energy [expr {0.002 * $scale}]]
    }
    set result [dict create cell model leakage {{A 0} 1.0 {A 1} 2.0} \
        tables [list [dict create arc {pin A side {}} points [list $point $point]]]]
    set path [file join $::scratch $name.tcl]
    set handle [open $path w]
    puts $handle $result
    close $handle
    return $path
}

test compare-by-hand "figures 10 % larger compare as +10 %, and the same ones as 0 %" -body {
    set lines [split [char::profile::compare [result_file base 1.0] [result_file larger 1.1]] "\n"]
    lmap line [lrange $lines 1 end] {
        lassign $line kind count mean largest
        list $kind $count [format %.3f $mean] [format %.3f $largest]
    }
} -result {{delay 4 10.000 10.000} {slew 4 10.000 10.000} {energy 4 10.000 10.000} {leakage 2 0.000 0.000}}

test compare-reversed "the other order gives the smaller figures' difference" -body {
    set lines [split [char::profile::compare [result_file larger 1.1] [result_file base 1.0]] "\n"]
    lassign [lindex $lines 1] kind count mean
    list $kind [format %.3f $mean]
} -result {delay -9.091}

test compare-missing "a missing result fails" -body {
    refusal {char::profile::compare [result_file base 1.0] [file join $::scratch absent.tcl]}
} -match glob -result {no result file at *absent.tcl}

test compare-garbled "a file that is no result fails" -body {
    set path [file join $::scratch garbled.tcl]
    set handle [open $path w]
    puts $handle "cell model tables"
    close $handle
    refusal {char::profile::figures $path}
} -match glob -result {*garbled.tcl is no result of the characteriser}

test compare-other-kinds "results with different figures fail" -body {
    set path [file join $::scratch latch.tcl]
    set handle [open $path w]
    puts $handle [dict merge [dict create cell model leakage {{A 0} 1.0}] [dict create arcs [dict create D {}] pulse {0.1}]]
    close $handle
    refusal {char::profile::compare [result_file base 1.0] $path}
} -match glob -result {* do not hold the same *}

test cpu-gone "a process that has ended has no CPU figure" -body {
    refusal {char::profile::cpu_ticks 999999999}
} -result {no CPU figure for process 999999999 (/proc/999999999/stat is not readable)}

test cpu-own "this process has a CPU figure" -body {
    string is integer -strict [char::profile::cpu_ticks [pid]]
} -result 1

file delete -force $::scratch
cleanupTests
