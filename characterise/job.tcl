# One job: every table point of one cell at one corner, in one ngspice
# session, one copy of the cell a point. Writes the results as a Tcl dict.
#
#   tclsh characterise/job.tcl CELL CORNER NETLIST RESULT [TOPOLOGY]

source [file join [file dirname [file normalize [info script]]] cell.tcl]
source [file join $char::root characterise options.tcl]
source [file join $char::root characterise session.tcl]
source [file join $char::root characterise corners.tcl]

# The deck of one job: the cell, its supplies, a source on every input whose
# two levels and edge times are parameters, and a load on the output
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

# Leakage of every input state, in nW: the static power of every source,
# the inputs and the bodies' supply included, since at a few pW the body
# and gate currents are as large as the supply's own
proc char::leakage {sessionName description vdd} {
    upvar 1 $sessionName session
    set result [dict create]
    foreach state [input_states [dict get $description inputs]] {
        set sources [dict create vpwr $vdd vpb $vdd]
        dict for {pin level} $state {
            dict set sources v[string tolower $pin] [expr {$level ? $vdd : 0}]
        }
        set probes [lmap source [dict keys $sources] {format i(%s) $source}]
        lassign [session::point $session [static_levels $state $vdd] [list op "print [join $probes]"]] session outcome
        set values [session::values [dict get $outcome lines]]
        set power 0.0
        dict for {source volts} $sources {
            if {[dict get $outcome status] ne "ok" || ![dict exists $values i($source)]} {
                error "[dict get $description cell]: the leakage of state $state was not measured: [join [dict get $outcome errors] {; }]"
            }
            set power [expr {$power - $volts * [dict get $values i($source)]}]
        }
        dict set result $state [expr {abs($power) * 1e9}]
    }
    return $result
}

# One point of one arc: the input rises at t1 and falls at t2. Returns
# delays and slews in ns, internal and supplied energies in pJ and input
# charge as pF.
proc char::point {sessionName description arc vdd slew load {nudge 0}} {
    upvar 1 $sessionName session
    set pin [dict get $arc pin]
    set output [dict get $description output]
    set ramp [options::ramp $slew]
    set drive [dict get $description drive]
    set settle [options::settle $ramp $load $drive]
    set step [options::max_step $load $drive]
    # edge times on a 0.1 ps grid: a breakpoint such as 3.4225000000000003 ns
    # stops ngspice with "timestep too small"
    set ramp [format %.4f $ramp]
    set t1 [format %.4f $options::start_ns]
    set t2 [format %.4f [expr {$t1 + $ramp + $settle + $nudge}]]
    set stop [format %.4f [expr {$t2 + $ramp + $settle}]]

    set parameters [static_levels [dict get $arc side] $vdd]
    dict set parameters [string tolower $pin]_lo 0
    dict set parameters [string tolower $pin]_hi $vdd
    dict set parameters cload ${load}p
    dict set parameters ramp ${ramp}n
    dict set parameters t1 ${t1}n
    dict set parameters t2 ${t2}n

    # output edges: the first follows the input's rise, the second its fall
    set first [expr {[dict get $arc sense] eq "positive_unate" ? "rise" : "fall"}]
    set commands [concat [list "tran ${step}p ${stop}n 0 ${step}p"] \
        [edge_measures $pin $output $vdd $first "rise=1" "fall=1" [list $t1 $t2 $t2 $stop] [list $t1 $t2 $t2 $stop]]]

    lassign [session::point $session $parameters $commands] session outcome
    set values [session::values [dict get $outcome lines]]

    # ngspice now and then stops at a breakpoint with "timestep too small";
    # the same point with its second edge 0.7 ps later runs, so it is tried
    # twice more that way before it counts as failed
    if {[dict get $outcome status] ne "ok" && [string match -nocase "*timestep too small*" [join [dict get $outcome lines]]] && $nudge < 0.0014} {
        return [point session $description $arc $vdd $slew $load [expr {$nudge + 0.0007}]]
    }
    if {[dict get $outcome status] ne "ok"} {
        error "[dict get $description cell]: arc $pin [dict get $arc side] at slew $slew ns and load $load pF: [join [dict get $outcome errors] {; }]"
    }
    return [edge_figures $values $vdd $load $first [list $t1 $t2 $t2 $stop] \
        "[dict get $description cell]: arc $pin [dict get $arc side] at slew $slew ns and load $load pF"]
}

# Measures of two output edges after two edges of an input: delays from
# the input's 50 % (triggers such as rise=1), 10 % to 90 % slews, the
# supply's charge and resting current over each window {from to from to},
# and the input's charge over each of its own windows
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
        "meas tran rest_1 find i(vpwr) at=[format %.4f [expr {$to_1 - 0.01}]]n" \
        "meas tran rest_2 find i(vpwr) at=[format %.4f [expr {$to_2 - 0.01}]]n" \
        "meas tran input_1 integ i(v$pin) from=${in_1}n to=${out_1}n" \
        "meas tran input_2 integ i(v$pin) from=${in_2}n to=${out_2}n"
    return $commands
}

# Figures of the two edges: delays and slews in ns, internal and supplied
# energy in pJ (the supply's energy less leakage over the window and, on a
# rising output, the load's C V^2), and the input's charge as capacitance
proc char::edge_figures {values vdd load first windows label} {
    foreach name {delay_1 delay_2 slew_1 slew_2 supply_1 supply_2 rest_1 rest_2 input_1 input_2} {
        if {![dict exists $values $name]} {
            error "$label: $name was not measured"
        }
    }
    set second [expr {$first eq "rise" ? "fall" : "rise"}]
    lassign $windows from_1 to_1 from_2 to_2
    set result [dict create]
    foreach {edge direction window} [list 1 $first [expr {($to_1 - $from_1) * 1e-9}] 2 $second [expr {($to_2 - $from_2) * 1e-9}]] {
        set supplied [expr {-[dict get $values supply_$edge] * $vdd}]
        set leaked [expr {-[dict get $values rest_$edge] * $vdd * $window}]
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
    dict set result leakage [leakage session $description $vdd]
    set tables {}
    foreach arc [dict get $description arcs] {
        set points {}
        foreach slew $options::slews {
            foreach load [dict get $result loads] {
                lappend points [point session $description $arc $vdd $slew $load]
            }
        }
        lappend tables [dict create arc $arc points $points]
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
