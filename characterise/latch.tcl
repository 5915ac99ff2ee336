# The latch's job: arcs, D's own energy while GATE is low, constraints,
# pulse width and leakage of a transparent-high latch (D, GATE, Q) at one
# corner, in one ngspice session.
#
# Every input is a piecewise-linear source with up to four edges whose times
# and levels are deck parameters, so that write, hold and pulse sequences all
# run in the session that loaded the models once. So is the value stored at
# the start, which a .nodeset on the storage nets sets, because with GATE
# low the latch has two operating points. A constraint is found by
# bisection, and a trial passes only if the right value is still stored 2 ns
# after GATE closes and, where Q is to move, Q arrives within 10 % of its
# unconstrained delay.
#
#   tclsh characterise/latch.tcl CELL CORNER NETLIST RESULT

source [file join [file dirname [file normalize [info script]]] job.tcl]

namespace eval char::latch {
    variable edges 4
    # constraint grids: GATE's transition, then D's, in ns
    variable constraint_slews {0.01 0.5 1.5}
    # searches stop within this many ns; a first bracket is this wide on
    # each side, plus both ramps, and later ones are narrower around the
    # last value found
    variable resolution 0.0005
    variable reach 1.0
    variable near 0.1
    # trials only decide pass or fail, so they take a coarser step
    variable trial_step_ps 2
    # a stored value is read this long after GATE closes
    variable hold_ns 2.0
    variable arrival_margin 0.10
    # storage nets and their level while Q is 1
    variable storage {n0 1 n1 0 n2 1 n3 0}
    # the kit's six leakage states, as D GATE Q
    variable states {1 1 1 0 1 0 1 0 1 1 0 0 0 0 1 0 0 0}
}

proc char::latch::write_deck {path description corner netlist {storage {}}} {
    variable edges
    set parameters [list ".param vdd=[dict get $corner vdd] tempc=[dict get $corner temp] cload=1f stored=0"]
    if {[llength $storage]} {
        lappend parameters [nodesets $netlist [dict get $description cell] $storage]
    }
    set sources {}
    foreach pin [dict get $description inputs] {
        set name [string tolower $pin]
        set line ".param ${name}_ramp=0.1n"
        set points "0 {${name}_l0}"
        for {set edge 0} {$edge <= $edges} {incr edge} {
            append line " ${name}_l$edge=0"
            if {$edge > 0} {
                append line " ${name}_t$edge=[expr {10 * $edge}]n"
                set previous [expr {$edge - 1}]
                append points " {${name}_t$edge} {${name}_l$previous} {${name}_t$edge+${name}_ramp} {${name}_l$edge}"
            }
        }
        lappend parameters $line
        lappend sources "V$pin $pin 0 pwl($points)"
    }
    char::frame_deck $path "latch characterisation" $description $corner $netlist $parameters $sources
}

# The .nodeset line that sets the stored value (deck parameter stored) on
# the storage nets of the cell's instance X1. Every net must be one of the
# extracted subcircuit's own, since ngspice refuses the whole deck otherwise.
proc char::latch::nodesets {netlist cell storage} {
    set text [char::netlist_text $netlist $cell]
    set words {}
    set inside 0
    set closed 0
    foreach line [split $text "\n"] {
        if {!$inside} {
            set inside [regexp -nocase "^\\.subckt\\s+$cell\\s" $line]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set closed 1
            break
        }
        if {$inside} {
            lappend words {*}[string tolower [regexp -all -inline {\S+} [string trimleft $line +]]]
        }
    }
    if {!$closed} {
        error "$cell: $netlist holds no complete subcircuit $cell"
    }
    set line ".nodeset"
    foreach {net level} $storage {
        if {[string tolower $net] ni $words} {
            error "$cell: $netlist has no net $net, so its stored value cannot be set"
        }
        append line " v(x1.$net)=\{vdd*[expr {$level ? "stored" : "(1-stored)"}]\}"
    }
    return $line
}

# Parameters of one input's waveform: a start level and up to four edges,
# each {time level} with time the edge's start in ns; unused edges repeat
# the last level far beyond the end
proc char::latch::waveform {pin slew start changes vdd} {
    variable edges
    set name [string tolower $pin]
    set ramp [format %.4f [char::options::ramp $slew]]
    set parameters [dict create ${name}_ramp ${ramp}n ${name}_l0 [expr {$start * $vdd}]]
    set level $start
    set index 1
    foreach edge $changes {
        lassign $edge time level
        dict set parameters ${name}_t$index [format %.4fn $time]
        dict set parameters ${name}_l$index [expr {$level * $vdd}]
        incr index
    }
    for {} {$index <= $edges} {incr index} {
        dict set parameters ${name}_t$index [format %.4fn [expr {1000 + $index}]]
        dict set parameters ${name}_l$index [expr {$level * $vdd}]
    }
    return $parameters
}

# Edge time of an input at 50 %: its ramp starts half a ramp earlier
proc char::latch::start_for {middle slew} {
    return [expr {$middle - [char::options::ramp $slew] / 2.0}]
}

# The deck parameters of a sequence of the inputs: each pin's start level
# and edges, and the value stored at the start, which is D's start level
# unless the sequence names it
proc char::latch::trial {description vdd gate_slew data_slew sequence} {
    dict with sequence {}
    set parameters [waveform GATE $gate_slew $gate_start $gate_edges $vdd]
    dict set parameters stored [expr {[dict exists $sequence stored] ? [dict get $sequence stored] : $data_start}]
    return [dict merge $parameters [waveform D $data_slew $data_start $data_edges $vdd]]
}

# Q's level at a time, as 0 or 1, or "" if it sits between the rails
proc char::latch::level {value vdd} {
    if {$value > 0.9 * $vdd} {
        return 1
    }
    if {$value < 0.1 * $vdd} {
        return 0
    }
    return ""
}

# Setup or hold of D against GATE falling, for D moving to value. The trial
# opens GATE with D at the old value, lets it settle, then moves D at the
# offset before (setup) or after (hold) GATE's falling midpoint.
proc char::latch::constraint_trial {sessionName description vdd kind value gate_slew data_slew reference load offset} {
    upvar 1 $sessionName session
    variable hold_ns
    variable arrival_margin
    set old [expr {1 - $value}]
    set close [expr {1.2 + [char::options::ramp $data_slew] + [char::options::ramp $gate_slew]}]
    set close_start [start_for $close $gate_slew]
    if {$kind eq "setup"} {
        set move [expr {$close - $offset}]
    } else {
        set move [expr {$close + $offset}]
    }
    set sequence [dict create gate_start 1 gate_edges [list [list $close_start 0]] \
        data_start $old data_edges [list [list [start_for $move $data_slew] $value]]]
    set parameters [trial $description $vdd $gate_slew $data_slew $sequence]
    dict set parameters cload ${load}p
    # only samples of Q, since a measure that finds no edge would fail the run
    set read [expr {$close + $hold_ns}]
    set late [expr {$move + (1 + $arrival_margin) * $reference}]
    set stop [expr {max($read, $late, $move + [char::options::ramp $data_slew]) + 0.1}]
    set commands [list "meas tran stored find v(Q) at=[format %.4f $read]n" \
        "meas tran arrival find v(Q) at=[format %.4f $late]n"]
    variable trial_step_ps
    set values [char::transient session "setup and hold trial" $parameters $stop $commands $trial_step_ps]
    set expected [expr {$kind eq "setup" ? $value : $old}]
    if {[level [dict get $values stored] $vdd] ne $expected} {
        return 0
    }
    # where Q is to move, it must have passed 50 % by then
    if {$kind eq "setup"} {
        set moved [expr {$value ? [dict get $values arrival] > $vdd / 2 : [dict get $values arrival] < $vdd / 2}]
        return $moved
    }
    return 1
}

# Least passing offset by bisection, from a bracket that must hold one
# failing and one passing end
proc char::latch::search {label lowest highest test} {
    variable resolution
    set passes_high [uplevel 1 [list {*}$test $highest]]
    set passes_low [uplevel 1 [list {*}$test $lowest]]
    if {!$passes_high} {
        return -code error -errorcode {HCG BRACKET} "$label: the bracket holds no pass (fails at [format %.4f $highest] ns)"
    }
    if {$passes_low} {
        return -code error -errorcode {HCG BRACKET} "$label: the bracket holds no fail (passes at [format %.4f $lowest] ns)"
    }
    while {$highest - $lowest > $resolution} {
        set middle [expr {($lowest + $highest) / 2.0}]
        if {[uplevel 1 [list {*}$test $middle]]} {
            set highest $middle
        } else {
            set lowest $middle
        }
    }
    return $highest
}

# Unconstrained D to Q delay with GATE open, for the arrival test
proc char::latch::transparent_delay {sessionName description vdd value data_slew load} {
    upvar 1 $sessionName session
    set sequence [dict create gate_start 1 gate_edges {} data_start [expr {1 - $value}] \
        data_edges [list [list 1.0 $value]]]
    set parameters [trial $description $vdd 0.01 $data_slew $sequence]
    dict set parameters cload ${load}p
    set half [expr {$vdd / 2}]
    set direction [expr {$value ? "rise" : "fall"}]
    set values [char::transient session "transparent delay" $parameters [expr {4.0 + 2 * [char::options::ramp $data_slew]}] \
        [list "meas tran delay trig v(D) val=$half $direction=1 targ v(Q) val=$half $direction=1"]]
    if {![dict exists $values delay]} {
        error "[dict get $description cell]: no transparent delay measured"
    }
    return [expr {[dict get $values delay] * 1e9}]
}

# Least GATE pulse, 50 % to 50 %, that writes a new value; a pulse is never
# narrower than its own ramp, so the search starts there, as in the kit
proc char::latch::pulse_trial {sessionName description vdd value gate_slew width} {
    upvar 1 $sessionName session
    variable hold_ns
    # store the old value, close, move D, then pulse GATE
    set ramp [char::options::ramp $gate_slew]
    set first_close [expr {0.5 + $ramp}]
    set open [expr {$first_close + 1.0 + $ramp}]
    set close [expr {$open + $width}]
    set sequence [dict create gate_start 1 \
        gate_edges [list [list [start_for $first_close $gate_slew] 0] [list [start_for $open $gate_slew] 1] [list [start_for $close $gate_slew] 0]] \
        data_start [expr {1 - $value}] data_edges [list [list [expr {$first_close + 0.5}] $value]]]
    set parameters [trial $description $vdd $gate_slew 0.01 $sequence]
    set read [expr {$close + $hold_ns}]
    variable trial_step_ps
    set values [char::transient session "pulse trial" $parameters [expr {$read + 0.1}] [list "meas tran stored find v(Q) at=[format %.4f $read]n"] $trial_step_ps]
    return [expr {[level [dict get $values stored] $vdd] eq $value}]
}

# Operating point of each leakage state, with the stored value set by the
# deck's .nodeset: the static power of every source in nW and the supply's
# own current, at which an energy window closes. With GATE low the latch
# has two operating points, and a free op may settle in the other one.
proc char::latch::operating_points {sessionName description vdd} {
    upvar 1 $sessionName session
    variable states
    set cell [dict get $description cell]
    set result [dict create]
    foreach {data gate stored} $states {
        set state [list D $data GATE $gate Q $stored]
        set sequence [dict create gate_start $gate gate_edges {} data_start $data data_edges {} stored $stored]
        set sources [char::state_sources [dict create D $data GATE $gate] $vdd]
        lassign [char::session::point $session [trial $description $vdd 0.01 0.01 $sequence] \
            [list op "print [join [char::source_probes $sources]] v(Q)"]] session outcome
        set values [char::session::values [dict get $outcome lines]]
        if {[dict get $outcome status] ne "ok" || ![dict exists $values v(q)]} {
            error "$cell: the operating point of $state was not found: [join [dict get $outcome errors] {; }]"
        }
        if {[level [dict get $values v(q)] $vdd] ne $stored} {
            error "$cell: the operating point of $state holds Q at [dict get $values v(q)] V"
        }
        dict set result $state [char::static_figures $sources $values "$cell: the leakage of $state was not measured"]
    }
    return $result
}

# Supply currents at the operating points of each state, in order
proc char::latch::rests {operating states} {
    return [lmap state $states {dict get $operating $state supply}]
}

# Both output edges of one arc in one transient, measured as the
# combinational cells' points are: Q rises, then falls. layout takes the
# two settle times and returns the sequence of the inputs, the stop time,
# the energy and input windows and the ends of the two ramps that move Q.
proc char::latch::edge_pair {sessionName description vdd pin rests triggers slew load needed layout} {
    upvar 1 $sessionName session
    set label "[dict get $description cell] $pin at slew $slew ns and load $load pF"
    lassign $rests low high
    return [char::settled_edges session $label [list char::latch::pair_shape $description $vdd $slew $load $layout] \
        $pin Q $vdd $load rise $triggers [list $high $low] [char::settle_guess $load 1 $needed]]
}

# One layout as settled_edges takes it: the sequence of the inputs turned
# into the deck's parameters, with the load
proc char::latch::pair_shape {description vdd slew load layout settle_1 settle_2} {
    set shape [{*}$layout $settle_1 $settle_2]
    set parameters [trial $description $vdd $slew $slew [dict get $shape sequence]]
    dict set parameters cload ${load}p
    dict set shape parameters $parameters
    dict unset shape sequence
    return $shape
}

# D to Q with GATE open: D rises at t1 and falls at t2
proc char::latch::data_point {sessionName description vdd rests slew load {needed {}}} {
    upvar 1 $sessionName session
    return [edge_pair session $description $vdd D $rests {rise=1 fall=1} $slew $load $needed [list char::latch::data_layout [char::options::ramp $slew]]]
}

proc char::latch::data_layout {ramp settle_1 settle_2} {
    set t1 0.5
    set t2 [expr {$t1 + $ramp + $settle_1}]
    set stop [expr {$t2 + $ramp + $settle_2}]
    set sequence [dict create gate_start 1 gate_edges {} data_start 0 \
        data_edges [list [list $t1 1] [list $t2 0]]]
    return [dict create sequence $sequence stop $stop windows [list $t1 $t2 $t2 $stop] \
        inputs [list $t1 $t2 $t2 $stop] starts [list [expr {$t1 + $ramp}] [expr {$t2 + $ramp}]]]
}

# GATE to Q: with D moved while GATE is low, GATE's rise moves Q; first to
# a 1, then back to a 0
proc char::latch::gate_point {sessionName description vdd rests slew load {needed {}}} {
    upvar 1 $sessionName session
    return [edge_pair session $description $vdd GATE $rests {rise=1 rise=2} $slew $load $needed [list char::latch::gate_layout [char::options::ramp $slew]]]
}

proc char::latch::gate_layout {ramp settle_1 settle_2} {
    set close_1 0.5
    set t1 [expr {$close_1 + $ramp + 1.0}]
    set close_2 [expr {$t1 + $ramp + $settle_1}]
    set t2 [expr {$close_2 + $ramp + 1.0}]
    set stop [expr {$t2 + $ramp + $settle_2}]
    set sequence [dict create gate_start 1 \
        gate_edges [list [list $close_1 0] [list $t1 1] [list $close_2 0] [list $t2 1]] \
        data_start 0 data_edges [list [list [expr {$close_1 + $ramp + 0.5}] 1] [list [expr {$close_2 + $ramp + 0.5}] 0]]]
    # energy from just before each rise of GATE to just before GATE falls
    # again or the end; GATE's charge over each of its own edges alone
    set span [expr {$ramp + 0.5}]
    return [dict create sequence $sequence stop $stop \
        windows [list [expr {$t1 - 0.05}] [expr {$close_2 - 0.05}] [expr {$t2 - 0.05}] $stop] \
        inputs [list [expr {$t1 - 0.01}] [expr {$t1 + $span}] [expr {$close_2 - 0.01}] [expr {$close_2 + $span}]] \
        starts [list [expr {$t1 + $ramp}] [expr {$t2 + $ramp}]]]
}

# A D edge while GATE is low, with the value stored: D rises at t1 and
# falls at t2, and Q must hold. The internal energy of each edge is the
# supply's energy over its window, less the operating point's leakage of
# the new state.
proc char::latch::opaque_point {sessionName description vdd operating stored slew load {needed {}}} {
    upvar 1 $sessionName session
    set label "[dict get $description cell] D with GATE low and Q=$stored at slew $slew ns"
    set rests [rests $operating [list [list D 1 GATE 0 Q $stored] [list D 0 GATE 0 Q $stored]]]
    set rail [expr {$stored * $vdd}]
    set layout [list char::latch::pair_shape $description $vdd $slew $load [list char::latch::opaque_layout [char::options::ramp $slew] $stored]]
    lassign [char::settled_run session $label $layout char::latch::opaque_measures Q $vdd $rests [list $rail $rail] \
        [char::settle_guess $load 1 $needed] [list char::latch::holds $label $vdd $stored]] values windows needs
    set figures [dict create]
    foreach edge {1 2} direction {rise fall} {from to} $windows rest $rests {
        if {![dict exists $values supply_$edge]} {
            error "$label: supply_$edge was not measured"
        }
        set supplied [expr {-[dict get $values supply_$edge] * $vdd}]
        set leaked [expr {-$rest * $vdd * ($to - $from) * 1e-9}]
        dict set figures $direction supply [expr {$supplied * 1e12}]
        dict set figures $direction energy [expr {($supplied - $leaked) * 1e12}]
    }
    lassign $windows from_1 to_1 from_2 to_2
    dict set figures windows [list [expr {$to_1 - $from_1}] [expr {$to_2 - $from_2}]]
    dict set figures settle $needs
    return $figures
}

proc char::latch::opaque_layout {ramp stored settle_1 settle_2} {
    set t1 0.5
    set t2 [expr {$t1 + $ramp + $settle_1}]
    set stop [expr {$t2 + $ramp + $settle_2}]
    set sequence [dict create gate_start 0 gate_edges {} data_start 0 \
        data_edges [list [list $t1 1] [list $t2 0]] stored $stored]
    return [dict create sequence $sequence stop $stop windows [list $t1 $t2 $t2 $stop] \
        inputs [list $t1 $t2 $t2 $stop] starts [list [expr {$t1 + $ramp}] [expr {$t2 + $ramp}]]]
}

proc char::latch::opaque_measures {windows inputs} {
    lassign $windows from_1 to_1 from_2 to_2
    return [list "meas tran supply_1 integ i(vpwr) from=${from_1}n to=${to_1}n" \
        "meas tran supply_2 integ i(vpwr) from=${from_2}n to=${to_2}n" \
        "meas tran q_low min v(Q) from=0 to=${to_2}n" "meas tran q_high max v(Q) from=0 to=${to_2}n"]
}

# Q at the stored value throughout the run
proc char::latch::holds {label vdd stored values} {
    foreach name {q_low q_high} {
        if {![dict exists $values $name]} {
            error "$label: $name was not measured"
        }
        if {[level [dict get $values $name] $vdd] ne $stored} {
            error "$label: Q did not hold its $stored ($name [dict get $values $name] V)"
        }
    }
}

proc char::latch::job {cell corner_name netlist result_path} {
    variable storage
    variable constraint_slews
    variable reach
    variable near
    set description [char::description $cell {D GATE} Q "D" 1]
    set corner [char::corners::find $corner_name]
    set vdd [dict get $corner vdd]
    set folder [file dirname [file normalize $result_path]]
    file mkdir $folder
    set deck [file join $folder [file rootname [file tail $result_path]].sp]
    write_deck $deck $description $corner $netlist $storage
    set session [char::session::start $deck]
    set loads $char::options::loads

    set result [dict create cell $cell corner $corner kind latch description $description \
        thresholds [list $char::options::delay_threshold $char::options::slew_low $char::options::slew_high] \
        slews $char::options::slews loads $loads constraint_slews $constraint_slews]
    set operating [operating_points session $description $vdd]
    dict set result leakage [dict map {state figures} $operating {dict get $figures leakage}]
    set rests [rests $operating {{D 0 GATE 1 Q 0} {D 1 GATE 1 Q 1}}]
    foreach pin {D GATE} procedure {data_point gate_point} {
        dict set result arcs $pin [char::table $loads [list $procedure session $description $vdd $rests]]
    }
    foreach stored {0 1} {
        dict set result opaque $stored [char::table [lrange $loads 0 0] [list opaque_point session $description $vdd $operating $stored]]
    }

    # constraints at the least load, judged on the stored value; each search
    # starts near the last value found and falls back to the full bracket
    set load [lindex $loads 0]
    foreach kind {setup hold} {
        foreach value {1 0} {
            set table {}
            set last ""
            foreach gate_slew $constraint_slews {
                foreach data_slew $constraint_slews {
                    set reference [transparent_delay session $description $vdd $value $data_slew $load]
                    set label "$cell $kind of D [expr {$value ? {rising} : {falling}}] at GATE slew $gate_slew ns and D slew $data_slew ns"
                    set test [list constraint_trial session $description $vdd $kind $value $gate_slew $data_slew $reference $load]
                    set found ""
                    if {$last ne ""} {
                        # only a narrow bracket without both ends falls back;
                        # any other error stops the job
                        try {
                            set found [search $label [expr {$last - $near}] [expr {$last + $near}] $test]
                        } trap {HCG BRACKET} {} {}
                    }
                    if {$found eq ""} {
                        set wide [expr {$reach + [char::options::ramp $gate_slew] + [char::options::ramp $data_slew]}]
                        set found [search $label -$wide $wide $test]
                    }
                    lappend table $found
                    set last $found
                }
            }
            dict set result constraints $kind $value $table
        }
    }
    set widths {}
    foreach gate_slew $constraint_slews {
        set ramp [char::options::ramp $gate_slew]
        set widest 0.0
        foreach value {1 0} {
            if {[pulse_trial session $description $vdd $value $gate_slew $ramp]} {
                set width $ramp
            } else {
                set width [search "$cell GATE pulse at slew $gate_slew ns" $ramp [expr {$ramp + $reach}] \
                    [list pulse_trial session $description $vdd $value $gate_slew]]
            }
            set widest [expr {max($widest, $width)}]
        }
        lappend widths $widest
    }
    dict set result pulse $widths
    char::session::close_session $session

    set handle [open $result_path w]
    puts $handle $result
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh characterise/latch.tcl CELL CORNER NETLIST RESULT"
        exit 2
    }
    if {[catch {char::latch::job {*}$argv} message]} {
        puts stderr "characterise: $message"
        exit 1
    }
}
