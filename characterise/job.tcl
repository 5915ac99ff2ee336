# One job: every table point of one cell at one corner, in one ngspice
# session, one copy of the cell a point. Writes the results as a Tcl dict.
#
#   tclsh characterise/job.tcl CELL CORNER NETLIST RESULT [TOPOLOGY]

source [file join [file dirname [file normalize [info script]]] cell.tcl]
source [file join $char::root characterise options.tcl]
source [file join $char::root characterise session.tcl]
source [file join $char::root characterise corners.tcl]

# A deck of one cell at one corner: the kit's models, the extracted
# netlist, the supplies, a load on the output, and the caller's parameter
# lines and input sources
proc char::frame_deck {path title description corner netlist parameters sources} {
    set cell [dict get $description cell]
    set ports [subckt_ports $netlist $cell]
    set pdk [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set handle [open $path w]
    puts $handle "* $title of $cell at [dict get $corner name]"
    puts $handle ".lib \"$pdk\" [dict get $corner process]"
    puts $handle ".include \"[file normalize $netlist]\""
    foreach line $parameters {
        puts $handle $line
    }
    puts $handle ".option temp={tempc} $char::options::spice_options"
    puts $handle "VPWR VPWR 0 {vdd}"
    puts $handle "VPB VPB 0 {vdd}"
    puts $handle "VGND VGND 0 0"
    puts $handle "VNB VNB 0 0"
    foreach line $sources {
        puts $handle $line
    }
    puts $handle "CL [dict get $description output] 0 {cload}"
    puts $handle "X1 $ports $cell"
    puts $handle ".end"
    close $handle
}

proc char::write_deck {path description corner netlist} {
    set parameters [list ".param vdd=[dict get $corner vdd] tempc=[dict get $corner temp] cload=1f ramp=0.1n t1=0.1n t2=2n"]
    set sources {}
    foreach pin [dict get $description inputs] {
        set lo "{[string tolower $pin]_lo}"
        set hi "{[string tolower $pin]_hi}"
        lappend parameters ".param [string tolower $pin]_lo=0 [string tolower $pin]_hi=0"
        lappend sources "V$pin $pin 0 pwl(0 $lo {t1} $lo {t1+ramp} $hi {t2} $hi {t2+ramp} $lo)"
    }
    frame_deck $path characterisation $description $corner $netlist $parameters $sources
}

# Parameters that hold every input at the levels of a state
proc char::static_levels {state vdd} {
    set parameters [dict create]
    dict for {pin level} $state {
        set value [expr {$level ? $vdd : 0}]
        dict set parameters [string tolower $pin]_lo $value
        dict set parameters [string tolower $pin]_hi $value
    }
    return $parameters
}

# Operating point of every input state: its leakage in nW, the static power
# of every source (the inputs and the bodies' supply included, since at a
# few pW the body and gate currents are as large as the supply's own), and
# the supply's own current, at which an energy window may close
proc char::operating_points {sessionName description vdd} {
    upvar 1 $sessionName session
    set result [dict create]
    foreach state [input_states [dict get $description inputs]] {
        set sources [state_sources $state $vdd]
        lassign [session::point $session [static_levels $state $vdd] [list op "print [join [source_probes $sources]]"]] session outcome
        set values [session::values [dict get $outcome lines]]
        set label "[dict get $description cell]: the leakage of state $state was not measured"
        if {[dict get $outcome status] ne "ok"} {
            error "$label: [join [dict get $outcome errors] {; }]"
        }
        dict set result $state [static_figures $sources $values $label]
    }
    return $result
}

# The sources of an input state: the supply, the n-well and every input
proc char::state_sources {state vdd} {
    set sources [dict create vpwr $vdd vpb $vdd]
    dict for {pin level} $state {
        dict set sources v[string tolower $pin] [expr {$level ? $vdd : 0}]
    }
    return $sources
}

proc char::source_probes {sources} {
    return [lmap source [dict keys $sources] {format i(%s) $source}]
}

# An operating point's leakage in nW, the static power of every source, and
# the supply's own current; label names a missing current
proc char::static_figures {sources values label} {
    set power 0.0
    dict for {source volts} $sources {
        if {![dict exists $values i($source)]} {
            error $label
        }
        set power [expr {$power - $volts * [dict get $values i($source)]}]
    }
    return [dict create leakage [expr {abs($power) * 1e9}] supply [dict get $values i(vpwr)]]
}

# The input state of an arc's side state with its pin at level, with the
# pins in the order of input_states
proc char::arc_state {description arc level} {
    set state [dict create]
    foreach pin [dict get $description inputs] {
        dict set state $pin [expr {$pin eq [dict get $arc pin] ? $level : [dict get $arc side $pin]}]
    }
    return $state
}

# An arc's supply currents at the operating points of its states with the
# pin low and high, from the operating_points of the job
proc char::arc_rests {operating description arc} {
    return [lmap level {0 1} {dict get $operating [arc_state $description $arc $level] supply}]
}

# One transient, returning its measured values. ngspice now and then stops
# at a breakpoint with "timestep too small"; the same run with a slightly
# smaller or larger largest step goes through.
proc char::transient {sessionName label parameters stop commands {step 1}} {
    upvar 1 $sessionName session
    foreach scale {1.0 0.9 1.1} {
        set largest [format %.3f [expr {$step * $scale}]]
        set all [concat [list "tran ${largest}p [options::grid $stop]n 0 ${largest}p"] $commands]
        lassign [session::point $session $parameters $all] session outcome
        if {[dict get $outcome status] eq "ok" || ![string match -nocase "*timestep too small*" [join [dict get $outcome lines]]]} {
            break
        }
    }
    if {[dict get $outcome status] ne "ok"} {
        error "$label: [join [dict get $outcome errors] {; }]"
    }
    return [session::values [dict get $outcome lines]]
}

# First settle times of a point's two windows, in ns after each input ramp:
# the estimate of the options, or settle_neighbour times the longest that the
# neighbouring points needed, whichever is longer
proc char::settle_guess {load drive needed} {
    set guesses {}
    foreach edge {0 1} {
        set guess [options::settle $load $drive]
        foreach need $needed {
            set guess [expr {max($guess, $options::settle_neighbour * [lindex $need $edge] + 0.1)}]
        }
        lappend guesses $guess
    }
    return $guesses
}

# Commands that find, for each window {from to from to} in ns, the last time
# (late_1, late_2, in s) at which the supply current lies more than
# settle_current from rests or the output more than settle_rail of the
# supply from rails, each a list of two
proc char::window_checks {output vdd windows rests rails} {
    set commands {}
    set current $options::settle_current
    set voltage [expr {$options::settle_rail * $vdd}]
    foreach edge {1 2} {from to} $windows rest $rests rail $rails {
        lappend commands "let late_$edge = vecmax(time * ((abs(i(vpwr) - ($rest)) gt $current) | (abs(v($output) - ($rail)) gt $voltage)) * (time ge ${from}e-9) * (time le ${to}e-9))" \
            "print late_$edge"
    }
    return $commands
}

# From the measured late times: the settle time that each window needed
# after the end of its input ramp (starts, in ns), and the settle times to
# run with next. A window closed if it met both bounds for at least
# settle_guard_ns before its end; one that did not is doubled, and past
# longest_settle_ns the point fails.
proc char::window_verdict {values windows starts settles label} {
    set needs {}
    set next {}
    foreach edge {1 2} {from to} $windows start $starts settle $settles {
        if {![dict exists $values late_$edge] || ![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} [dict get $values late_$edge]]} {
            error "$label: window $edge was not checked"
        }
        set late [expr {[dict get $values late_$edge] * 1e9}]
        lappend needs [expr {max(0.0, $late - $start)}]
        if {$late > $to - $options::settle_guard_ns} {
            set settle [expr {2 * $settle}]
            if {$settle > $options::longest_settle_ns} {
                error "$label: window $edge does not close within $options::longest_settle_ns ns of its input ramp"
            }
        }
        lappend next $settle
    }
    return [list $needs $next]
}

# A transient whose two energy windows each close only once the output is
# within settle_rail of its rail (rails) and the supply current within
# settle_current of the operating point of the new input state (rests). The
# next input edge starts after that, so a window that has not closed is made
# longer and the run repeated.
#
# layout is a command prefix that takes the two settle times and returns
# the transient's parameters, stop, windows {from to from to}, the input's
# charge windows, and the ends of the two input ramps (starts), all in ns.
# measures takes the windows and the input windows and returns the run's
# measure commands, and check, if given, is handed each run's values. step
# is the largest step in ps, the options' own by default.
# Returns the values, the windows and the settle time that each window
# needed after its input ramp.
proc char::settled_run {sessionName label layout measures output vdd rests rails settles {check ""} {step ""}} {
    upvar 1 $sessionName session
    if {$step eq ""} {
        set step $options::largest_step_ps
    }
    while {1} {
        set shape [{*}$layout {*}$settles]
        set windows [lmap time [dict get $shape windows] {options::grid $time}]
        set inputs [lmap time [dict get $shape inputs] {options::grid $time}]
        set commands [concat [{*}$measures $windows $inputs] [window_checks $output $vdd $windows $rests $rails]]
        set values [transient session $label [dict get $shape parameters] [dict get $shape stop] $commands $step]
        if {$check ne ""} {
            {*}$check $values
        }
        lassign [window_verdict $values $windows [dict get $shape starts] $settles $label] needs next
        if {$next eq $settles} {
            return [list $values $windows $needs]
        }
        set settles $next
    }
}

# Both output edges of one point, each in a window of settled_run. Returns
# the figures of edge_figures, with the lengths of the two windows and the
# settle time that each needed after its input ramp.
proc char::settled_edges {sessionName label layout pin output vdd load first triggers rests settles {step ""}} {
    upvar 1 $sessionName session
    set rails [list [expr {$first eq "rise" ? $vdd : 0}] [expr {$first eq "rise" ? 0 : $vdd}]]
    lassign [settled_run session $label $layout [list edge_measures $pin $output $vdd $first {*}$triggers] \
        $output $vdd $rests $rails $settles "" $step] values windows needs
    set figures [edge_figures $values $vdd $load $first $windows $rests $label]
    lassign $windows from_1 to_1 from_2 to_2
    dict set figures windows [list [expr {$to_1 - $from_1}] [expr {$to_2 - $from_2}]]
    dict set figures settle $needs
    return $figures
}

# Every point of one table, slews by loads. Each point's windows start from
# what its neighbours needed (the same load at the last slew, and the last
# load at this slew), given to command, a prefix run in the caller's frame,
# after the slew and the load.
proc char::table {loads command} {
    set points {}
    set above {}
    foreach slew $options::slews {
        set row {}
        foreach load $loads {
            set needed [concat [lrange $above [llength $row] [llength $row]] [lrange $row end end]]
            set figures [uplevel 1 [list {*}$command $slew $load $needed]]
            lappend points $figures
            lappend row [dict get $figures settle]
        }
        set above $row
    }
    return $points
}

# Edge times of a combinational point: the input rises at t1 and falls at
# t2, each ramp followed by its settle time
proc char::point_layout {parameters ramp settle_1 settle_2} {
    set t1 [options::grid $options::start_ns]
    set t2 [options::grid [expr {$t1 + $ramp + $settle_1}]]
    set stop [options::grid [expr {$t2 + $ramp + $settle_2}]]
    dict set parameters t1 ${t1}n
    dict set parameters t2 ${t2}n
    return [dict create parameters $parameters stop $stop windows [list $t1 $t2 $t2 $stop] \
        inputs [list $t1 $t2 $t2 $stop] starts [list [expr {$t1 + $ramp}] [expr {$t2 + $ramp}]]]
}

# One point of one arc: the input rises at t1 and falls at t2. Returns
# delays and slews in ns, internal and supplied energies in pJ, input
# charge as pF, and the settle time that each window needed. rests holds
# the supply current at the operating points of the input states with the
# pin low and high; needed, the settle times of neighbouring points.
proc char::point {sessionName description arc vdd rests slew load {needed {}}} {
    upvar 1 $sessionName session
    set pin [dict get $arc pin]
    set ramp [options::ramp $slew]
    set drive [dict get $description drive]
    # edge times on the grid: a breakpoint such as 3.4225000000000003 ns
    # stops ngspice with "timestep too small"
    set ramp [options::grid $ramp]

    set parameters [static_levels [dict get $arc side] $vdd]
    dict set parameters [string tolower $pin]_lo 0
    dict set parameters [string tolower $pin]_hi $vdd
    dict set parameters cload ${load}p
    dict set parameters ramp ${ramp}n

    # output edges: the first follows the input's rise, the second its fall
    set first [expr {[dict get $arc sense] eq "positive_unate" ? "rise" : "fall"}]
    lassign $rests low high
    return [settled_edges session "[dict get $description cell]: arc $pin [dict get $arc side] at slew $slew ns and load $load pF" \
        [list char::point_layout $parameters $ramp] $pin [dict get $description output] $vdd $load $first {rise=1 fall=1} \
        [list $high $low] [settle_guess $load $drive $needed]]
}

# Measures of two output edges after two edges of an input: delays from
# the input's 50 % (triggers such as rise=1), 10 % to 90 % slews, the
# supply's charge over each window {from to from to}, and the input's
# charge over each of its own windows
proc char::edge_measures {pin output vdd first trigger_1 trigger_2 windows inputs} {
    set second [expr {$first eq "rise" ? "fall" : "rise"}]
    set half [expr {$vdd * $options::delay_threshold}]
    set low [expr {$vdd * $options::slew_low}]
    set high [expr {$vdd * $options::slew_high}]
    set commands [list \
        "meas tran delay_1 trig v($pin) val=$half $trigger_1 targ v($output) val=$half $first=1" \
        "meas tran delay_2 trig v($pin) val=$half $trigger_2 targ v($output) val=$half $second=1"]
    foreach {edge direction} [list 1 $first 2 $second] {
        if {$direction eq "rise"} {
            lappend commands "meas tran slew_$edge trig v($output) val=$low rise=1 targ v($output) val=$high rise=1"
        } else {
            lappend commands "meas tran slew_$edge trig v($output) val=$high fall=1 targ v($output) val=$low fall=1"
        }
    }
    lassign $windows from_1 to_1 from_2 to_2
    lassign $inputs in_1 out_1 in_2 out_2
    lappend commands \
        "meas tran supply_1 integ i(vpwr) from=${from_1}n to=${to_1}n" \
        "meas tran supply_2 integ i(vpwr) from=${from_2}n to=${to_2}n" \
        "meas tran input_1 integ i(v$pin) from=${in_1}n to=${out_1}n" \
        "meas tran input_2 integ i(v$pin) from=${in_2}n to=${out_2}n"
    return $commands
}

# Figures of the two edges: delays and slews in ns, internal and supplied
# energy in pJ, and the input's charge as capacitance. The internal energy
# is the supply's energy over the window, less the leakage of the new
# state's operating point (rests, the supply currents after each edge) over
# the window and, on a rising output, less the load's C V^2.
proc char::edge_figures {values vdd load first windows rests label} {
    foreach name {delay_1 delay_2 slew_1 slew_2 supply_1 supply_2 input_1 input_2} {
        if {![dict exists $values $name]} {
            error "$label: $name was not measured"
        }
    }
    set second [expr {$first eq "rise" ? "fall" : "rise"}]
    lassign $windows from_1 to_1 from_2 to_2
    set result [dict create]
    foreach {edge direction window} [list 1 $first [expr {($to_1 - $from_1) * 1e-9}] 2 $second [expr {($to_2 - $from_2) * 1e-9}]] {
        set supplied [expr {-[dict get $values supply_$edge] * $vdd}]
        set leaked [expr {-[lindex $rests [expr {$edge - 1}]] * $vdd * $window}]
        set energy [expr {$supplied - $leaked}]
        if {$direction eq "rise"} {
            set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
        }
        dict set result $direction supply [expr {$supplied * 1e12}]
        dict set result $direction delay [expr {[dict get $values delay_$edge] * 1e9}]
        dict set result $direction slew [expr {[dict get $values slew_$edge] * 1e9}]
        dict set result $direction energy [expr {$energy * 1e12}]
    }
    dict set result input_rise [expr {abs([dict get $values input_1]) / $vdd * 1e12}]
    dict set result input_fall [expr {abs([dict get $values input_2]) / $vdd * 1e12}]
    return $result
}

proc char::job {cell corner_name netlist result_path {topology ""}} {
    run [describe $cell $topology] $corner_name $netlist $result_path
}

# Every point of one described cell at one corner, written to result_path
proc char::run {description corner_name netlist result_path} {
    set cell [dict get $description cell]
    set corner [corners::find $corner_name]
    set vdd [dict get $corner vdd]
    set folder [file dirname [file normalize $result_path]]
    file mkdir $folder
    set deck [file join $folder [file rootname [file tail $result_path]].sp]
    write_deck $deck $description $corner $netlist
    set session [session::start $deck]

    set result [dict create cell $cell corner $corner description $description \
        thresholds [list $options::delay_threshold $options::slew_low $options::slew_high] \
        slews $options::slews loads [lmap load $options::loads {expr {$load * [dict get $description drive]}}]]
    set operating [operating_points session $description $vdd]
    dict set result leakage [dict map {state figures} $operating {dict get $figures leakage}]

    set tables {}
    foreach arc [dict get $description arcs] {
        set rests [arc_rests $operating $description $arc]
        lappend tables [dict create arc $arc points [table [dict get $result loads] [list point session $description $arc $vdd $rests]]]
    }
    dict set result tables $tables
    session::close_session $session

    set handle [open $result_path w]
    puts $handle $result
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh characterise/job.tcl CELL CORNER NETLIST RESULT \[TOPOLOGY\]"
        exit 2
    }
    if {[catch {char::job {*}$argv} message]} {
        puts stderr "characterise: $message"
        exit 1
    }
}
