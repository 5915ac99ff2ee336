# Profile of one characterisation job: the runs of each kind that the job
# sends to ngspice, ngspice's CPU time for each kind, the model load, the
# characteriser's own CPU and the wall time. It runs the job as `make` does
# and writes the same result file; the counting wraps the job's procedures
# and changes none of them. ngspice's CPU is read from /proc before and
# after each run, in the kernel's clock ticks.
#
#   tclsh characterise/profile.tcl latch|latch:PART,...|cell CELL CORNER NETLIST RESULT
#   tclsh characterise/profile.tcl compare RESULT RESULT
#
# prints one table and writes it beside RESULT as NAME.profile

source [file join [file dirname [file normalize [info script]]] latch.tcl]

namespace eval char::profile {
    # the procedures whose runs are counted as one kind, by kind
    variable kinds {
        char::operating_points "operating point"
        char::latch::operating_points "operating point"
        char::point "arc point"
        char::latch::data_point "arc point"
        char::latch::gate_point "arc point"
        char::latch::opaque_point "D with GATE low"
        char::latch::transparent_delay "reference delay"
        char::latch::constraint_trial "setup or hold trial"
        char::latch::edge_trial "setup or hold trial"
        char::latch::pulse_trial "pulse trial"
    }
    variable stack {}
    variable runs [dict create]
    variable ticks [dict create]
    variable hertz 100
}

# utime plus stime of a process, in clock ticks; a process that has gone
# has no figure, and the caller must not count it
proc char::profile::cpu_ticks {pid} {
    set path /proc/$pid/stat
    if {![file readable $path]} {
        error "no CPU figure for process $pid ($path is not readable)"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    # the command's name may hold spaces; the fields follow its last ")"
    set fields [split [string trim [string range $text [expr {[string last ")" $text] + 2}] end]] " "]
    set user [lindex $fields 11]
    set system [lindex $fields 12]
    if {![string is integer -strict $user] || ![string is integer -strict $system]} {
        error "$path has no CPU fields: $text"
    }
    return [expr {$user + $system}]
}

proc char::profile::session_pid {session} {
    return [lindex [pid [dict get $session channel]] 0]
}

proc char::profile::count {kind pid before} {
    variable runs
    variable ticks
    dict incr runs $kind
    dict incr ticks $kind [expr {[cpu_ticks $pid] - $before}]
}

# wraps the job's procedures; each runs in its caller's frame, as before
proc char::profile::install {} {
    variable kinds
    foreach {name kind} $kinds {
        # a characteriser of another commit may lack some of them
        if {[info procs ::$name] eq ""} {
            continue
        }
        rename ::$name ::${name}__profiled
        proc ::$name args [format {
            lappend char::profile::stack %s
            try {
                return [uplevel 1 [list ::%s__profiled {*}$args]]
            } finally {
                set char::profile::stack [lrange $char::profile::stack 0 end-1]
            }
        } [list $kind] $name]
    }
    rename ::char::session::point ::char::session::point__profiled
    proc ::char::session::point {session parameters commands} {
        set kind [lindex $char::profile::stack end]
        if {$kind eq ""} {
            set kind "other"
        }
        set pid [char::profile::session_pid $session]
        set before [char::profile::cpu_ticks $pid]
        set outcome [::char::session::point__profiled $session $parameters $commands]
        # a failed point restarts the session; the old process's last
        # ticks are then lost, and the run is counted as failed
        set now [char::profile::session_pid [lindex $outcome 0]]
        if {$now == $pid} {
            char::profile::count $kind $pid $before
        } else {
            dict incr char::profile::runs "failed run ($kind)"
        }
        return $outcome
    }
    rename ::char::session::start ::char::session::start__profiled
    proc ::char::session::start {deck} {
        set session [::char::session::start__profiled $deck]
        char::profile::count "model load" [char::profile::session_pid $session] 0
        return $session
    }
}

proc char::profile::table {title wall own} {
    variable runs
    variable ticks
    variable hertz
    set lines [list $title [format "%-28s %8s %14s %12s" kind runs "ngspice CPU s" "s a run"]]
    set total 0
    foreach kind [lsort [dict keys $runs]] {
        set count [dict get $runs $kind]
        set spent [expr {[dict exists $ticks $kind] ? [dict get $ticks $kind] : 0}]
        incr total $spent
        set seconds [expr {double($spent) / $hertz}]
        lappend lines [format "%-28s %8d %14.1f %12.3f" $kind $count $seconds [expr {$seconds / $count}]]
    }
    lappend lines [format "%-28s %8s %14.1f" "ngspice, all runs" "" [expr {double($total) / $hertz}]]
    lappend lines [format "%-28s %8s %14.1f" "characteriser (tclsh)" "" [expr {double($own) / $hertz}]]
    lappend lines [format "%-28s %8s %14.1f" "wall time" "" $wall]
    return [join $lines "\n"]
}

proc char::profile::run {mode cell corner netlist result} {
    variable hertz
    set hertz [exec getconf CLK_TCK]
    install
    set started [clock milliseconds]
    # latch:PART,PART profiles some parts of a latch job
    if {[regexp {^latch(?::(.+))?$} $mode -> names]} {
        char::latch::job $cell $corner $netlist $result {*}[expr {$names eq "" ? "" : [list [split $names ,]]}]
    } elseif {$mode eq "cell"} {
        char::job $cell $corner $netlist $result
    } else {
        error "unknown job kind $mode (latch, latch:PART,... or cell)"
    }
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    set text [table "$cell at $corner, $netlist" $wall [cpu_ticks [pid]]]
    set handle [open [file rootname $result].profile w]
    puts $handle $text
    close $handle
    return $text
}

# Every figure of a result file as a dict: kind, then name to value. Kinds
# are delay, slew and energy of each arc, table point and edge, setup,
# hold and pulse of a latch, and leakage of each state.
proc char::profile::figures {path} {
    set result [char::read_text $path "no result file"]
    if {[catch {dict size $result}] || ![dict exists $result cell]} {
        error "$path is no result of the characteriser"
    }
    set figures [dict create]
    set tables {}
    if {[dict exists $result tables]} {
        foreach table [dict get $result tables] {
            set arc [dict get $table arc]
            lappend tables "[dict get $arc pin] [dict get $arc side]" [dict get $table points]
        }
    }
    if {[dict exists $result arcs]} {
        dict for {pin points} [dict get $result arcs] {
            lappend tables $pin $points
        }
    }
    if {![llength $tables]} {
        error "$path holds no arc"
    }
    foreach {name points} $tables {
        set index 0
        foreach point $points {
            foreach edge {rise fall} {
                foreach kind {delay slew energy} {
                    dict set figures $kind "$name point $index $edge" [dict get $point $edge $kind]
                }
            }
            incr index
        }
    }
    if {[dict exists $result constraints]} {
        dict for {kind sides} [dict get $result constraints] {
            dict for {value table} $sides {
                set index 0
                foreach found $table {
                    dict set figures $kind "D [expr {$value ? {rising} : {falling}}] point $index" $found
                    incr index
                }
            }
        }
    }
    if {[dict exists $result pulse]} {
        set index 0
        foreach width [dict get $result pulse] {
            dict set figures pulse "GATE point $index" $width
            incr index
        }
    }
    dict for {state leakage} [dict get $result leakage] {
        dict set figures leakage $state $leakage
    }
    return $figures
}

# Differences of every figure of a second result from a first, by kind:
# count, mean and largest relative difference with the figure that has it,
# and the largest absolute difference. A figure of one that the other lacks
# fails the comparison.
proc char::profile::compare {first second} {
    set one [figures $first]
    set two [figures $second]
    if {[lsort [dict keys $one]] ne [lsort [dict keys $two]]} {
        error "$first and $second do not hold the same kinds of figure"
    }
    set lines [list [format "%-10s %6s %12s %12s %14s  %s" kind count "mean diff %" "largest %" "largest abs" "at"]]
    dict for {kind values} $one {
        if {[lsort [dict keys $values]] ne [lsort [dict keys [dict get $two $kind]]]} {
            error "$first and $second do not hold the same $kind figures"
        }
        set sum 0.0
        set largest 0.0
        set largest_abs 0.0
        set at ""
        dict for {name value} $values {
            set other [dict get $two $kind $name]
            set difference [expr {$other - $value}]
            set relative [expr {$value == 0 ? ($other == 0 ? 0.0 : Inf) : 100.0 * $difference / abs($value)}]
            set sum [expr {$sum + $relative}]
            if {abs($relative) >= abs($largest)} {
                set largest $relative
                set at $name
            }
            set largest_abs [expr {max($largest_abs, abs($difference))}]
        }
        lappend lines [format "%-10s %6d %12.3f %12.3f %14.6g  %s" $kind [dict size $values] \
            [expr {$sum / [dict size $values]}] $largest $largest_abs $at]
    }
    return [join $lines "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "compare" && [llength $argv] == 3} {
        set command [list char::profile::compare {*}[lrange $argv 1 end]]
    } elseif {[llength $argv] == 5} {
        set command [list char::profile::run {*}$argv]
    } else {
        puts stderr "usage: tclsh characterise/profile.tcl latch|cell CELL CORNER NETLIST RESULT\n       tclsh characterise/profile.tcl compare RESULT RESULT"
        exit 2
    }
    if {[catch {puts [{*}$command]} message]} {
        puts stderr "profile: $message"
        exit 1
    }
}
