# Characteriser: the session's hazards, the simulator options, the worst
# side state and figures against hand calculations. Needs `make` first,
# for the extracted netlists.
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root characterise job.tcl]
source [file join $::root characterise liberty.tcl]
source [file join $::root characterise libread.tcl]

set ::scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] hcg_characterise_[pid]]
file mkdir $::scratch
set ::extracted [file join $::root build extracted]

# a case deck with the kit's path filled in
proc case_deck {name parameters} {
    set handle [open [file join $::cases .. characterise $name] r]
    set text [string map [list {${PDK_ROOT}} $::env(PDK_ROOT)] [read $handle]]
    close $handle
    dict for {key value} $parameters {
        regsub "\\m$key=\\S+" $text "$key=$value" text
    }
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc drain_current {sessionName parameters} {
    upvar 1 $sessionName session
    lassign [char::session::point $session $parameters [list op "print i(vd)"]] session outcome
    set values [char::session::values [dict get $outcome lines]]
    return [list [dict get $outcome status] [expr {[dict exists $values i(vd)] ? [dict get $values i(vd)] : ""}]]
}

test failed-point-then-fresh "a width with no model after a good point fails, and the next point is fresh" -body {
    set session [char::session::start [case_deck width.sp {}]]
    set first [drain_current session {wn 0.65}]
    set failed [drain_current session {wn 0.30}]
    set again [drain_current session {wn 0.65}]
    set wider [drain_current session {wn 1.0}]
    char::session::close_session $session
    list [lindex $first 0] [lindex $failed 0] [lindex $failed 1] [expr {[lindex $again 1] == [lindex $first 1]}] \
        [expr {[lindex $wider 1] != [lindex $first 1]}]
} -result {ok failed {} 1 1}

test temperature-parameter "a point at 100 C equals a fresh batch run at 100 C and differs from 25 C" -body {
    set session [char::session::start [case_deck width.sp {}]]
    set cold [lindex [drain_current session {tempc 25}] 1]
    set hot [lindex [drain_current session {tempc 100}] 1]
    char::session::close_session $session
    set deck [case_deck width.sp {tempc 100}]
    set handle [open $deck r]
    set text [string map [list ".end" ".control\nop\nprint i(vd)\n.endc\n.end"] [read $handle]]
    close $handle
    set batch [file join $::scratch batch.sp]
    set handle [open $batch w]
    puts -nonewline $handle $text
    close $handle
    set values [char::session::values [split [exec ngspice -b $batch 2>@1] "\n"]]
    list [expr {$hot == [dict get $values i(vd)]}] [expr {abs($hot - $cold) > 1e-3 * abs($cold)}]
} -result {1 1}

test garbled-deck "a deck that ngspice cannot read fails with a message" -body {
    refusal {char::session::start [case_deck garbled.sp {}]}
} -match glob -result {ngspice cannot load garbled.sp: *}

test missing-netlist "a missing netlist fails with a message" -body {
    refusal {char::run [char::describe hcg_inv_1] tt_025C_1v80 [file join $::scratch absent.spice] [file join $::scratch absent.tcl]}
} -match glob -result {hcg_inv_1: no extracted netlist at */absent.spice}

test unparsed-values "lines that are no number give no value" -body {
    char::session::values {{delay = nan} {Error: measure delay failed} {slew = 1.5e-10 targ= 2e-9}}
} -result {slew 1.5e-10}

# the worst side state, per point, in both orders
set ::slow {arc {pin A side {B 0} sense positive_unate} points {{rise {delay 0.30}} {rise {delay 0.10}}}}
set ::fast {arc {pin A side {B 1} sense positive_unate} points {{rise {delay 0.20}} {rise {delay 0.40}}}}
test worst-side-state "the slower side state is taken at each point" -body {
    char::liberty::worst [list $::slow $::fast] A rise delay
} -result {0.30 0.40}
test worst-side-state-reversed "the same with the side states in the other order" -body {
    char::liberty::worst [list $::fast $::slow] A rise delay
} -result {0.30 0.40}
test worst-side-state-missing-pin "a pin with no table fails" -body {
    refusal {char::liberty::worst [list $::fast] C rise delay}
} -result {no table of pin C}

# Liberty in and out: missing and garbled inputs
test liberty-missing-results "a Liberty from a missing results file fails" -body {
    refusal {char::liberty::write tt_025C_1v80 [file join $::scratch out.lib] [list [file join $::scratch absent.tcl]]}
} -match glob -result {no results at */absent.tcl}

test liberty-other-corner "results of another corner are refused" -body {
    set path [file join $::scratch other.tcl]
    set handle [open $path w]
    puts $handle [dict create cell hcg_inv_1 corner [char::corners::find ss_100C_1v60]]
    close $handle
    refusal {char::liberty::write tt_025C_1v80 [file join $::scratch out.lib] [list $path]}
} -match glob -result {*other.tcl holds no results of corner tt_025C_1v80}

test unknown-corner "a corner that the specification does not name is refused" -body {
    refusal {char::corners::find nokit_025C_1v80}
} -result {no corner named nokit_025C_1v80 in the specification}

test libread-garbled-table "a table with a value missing fails" -body {
    source [file join $::root characterise libread.tcl]
    set path [file join $::scratch garbled.lib]
    set handle [open $path w]
    puts $handle {library ("x") { cell ("c") { area : 1.0; pin ("Y") { direction : "output"; timing () { related_pin : "A";
        cell_rise ("t") { index_1("0.1, 0.2"); index_2("0.01, 0.02"); values("1, 2", "3"); } } } } }}
    close $handle
    refusal {char::libread::cell $path c}
} -result {Liberty: a table of 2 by 2 holds 3 values}

test libread-interpolation "a value between table points is interpolated, and edges extrapolate" -body {
    source [file join $::root characterise libread.tcl]
    set table [dict create slews {0.1 0.2} loads {0.01 0.02} values {1.0 2.0 3.0 4.0}]
    list [char::libread::lookup $table 0.15 0.015] [char::libread::lookup $table 0.3 0.01]
} -result {2.5 5.0}

# a latch's datasheet figures: setup and hold are the larger of D rising
# and D falling, whichever edge holds it
proc flat {value} { dict create slews {0.01 1.0} loads {0.001 1.0} values [list $value $value $value $value] }
proc latch_tables {setup_rise setup_fall hold_rise hold_fall} {
    set tables [dict create]
    foreach pin {D GATE} {
        foreach name {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            dict set tables arcs $pin $name [flat 0.1]
        }
    }
    dict set tables constraints D setup_falling rise_constraint [flat $setup_rise]
    dict set tables constraints D setup_falling fall_constraint [flat $setup_fall]
    dict set tables constraints D hold_falling rise_constraint [flat $hold_rise]
    dict set tables constraints D hold_falling fall_constraint [flat $hold_fall]
    dict set tables constraints GATE min_pulse_width rise_constraint [dict create slews {0.01 1.0} loads {0} values {0.08 0.08}]
    return $tables
}
test latch-figures-larger "setup and hold take the larger of D rising and falling in either order, and the pulse its own table" -body {
    source [file join $::root characterise views.tcl]
    set first [char::views::latch_figures [latch_tables 0.15 0.12 -0.08 -0.03] 0.02 0.01]
    set second [char::views::latch_figures [latch_tables 0.12 0.15 -0.03 -0.08] 0.02 0.01]
    lmap figures [list $first $second] {list [dict get $figures setup] [dict get $figures hold] [dict get $figures width]}
} -result {{0.15 -0.03 0.08} {0.15 -0.03 0.08}}

# one table point of each family against a 1 ps step
proc family_point {cell step} {
    set description [char::describe $cell]
    set corner [char::corners::find tt_025C_1v80]
    set deck [file join $::scratch $cell.sp]
    char::write_deck $deck $description $corner [file join $::extracted $cell.spice]
    set session [char::session::start $deck]
    set saved [list $char::options::least_step_ps $char::options::largest_step_ps]
    if {$step ne ""} {
        set char::options::least_step_ps $step
        set char::options::largest_step_ps $step
    }
    set slew [lindex $char::options::slews 3]
    set load [expr {[lindex $char::options::loads 4] * [dict get $description drive]}]
    set result [char::point session $description [lindex [dict get $description arcs] 0] 1.8 $slew $load]
    lassign $saved char::options::least_step_ps char::options::largest_step_ps
    char::session::close_session $session
    return $result
}

foreach cell {hcg_inv_1 hcg_buf_8 hcg_maj3_1} {
    test options-$cell "a table point of $cell lies within 1 % of a 1 ps step" -body {
        set ours [family_point $cell ""]
        set fine [family_point $cell 1]
        set worst 0.0
        foreach direction {rise fall} {
            foreach key {delay slew} {
                set a [dict get $ours $direction $key]
                set b [dict get $fine $direction $key]
                set worst [expr {max($worst, abs($a - $b) / $b)}]
            }
        }
        expr {$worst < 0.01}
    } -result 1
}

# stands in for the arcs check at this point, where signoff's reference is
# read from a coarsely saved transient
test ff-corner-point "hcg_inv_1's rise at ff, 10 ps and 181.3 fF lies within 1 % of a 1 ps step" -body {
    source [file join $::root characterise libread.tcl]
    set table [dict get [char::libread::cell [file join $::root build lib hcg15t__ff_n40C_1v95.lib] hcg_inv_1] arcs A cell_rise]
    set listed [char::libread::lookup $table 0.01 0.181284]
    set description [char::describe hcg_inv_1]
    set deck [file join $::scratch ff.sp]
    char::write_deck $deck $description [char::corners::find ff_n40C_1v95] [file join $::extracted hcg_inv_1.spice]
    set session [char::session::start $deck]
    set char::options::least_step_ps 1
    set char::options::largest_step_ps 1
    set point [char::point session $description [lindex [dict get $description arcs] 0] 1.95 0.01 0.181284]
    char::session::close_session $session
    expr {abs($listed - [dict get $point rise delay]) < 0.01 * [dict get $point rise delay]}
} -cleanup {
    source [file join $::root characterise options.tcl]
} -result 1

# the constraint search
source [file join $::root characterise latch.tcl]

# stands in for the arcs check at this point, where signoff's reference is
# read from a transient saved at a 75 ps maximum step
test ff-latch-point "hcg_dlxtp_1's D-Q rise at ff, 23.05 ps and 181.3 fF lies within 1 % of a 1 ps step" -body {
    set table [dict get [char::libread::cell [file join $::root build lib hcg15t__ff_n40C_1v95.lib] hcg_dlxtp_1] arcs D cell_rise]
    set listed [char::libread::lookup $table 0.0230506 0.181284]
    set description [char::description hcg_dlxtp_1 {D GATE} Q "D" 1]
    set corner [char::corners::find ff_n40C_1v95]
    set deck [file join $::scratch ff_latch.sp]
    char::latch::write_deck $deck $description $corner [file join $::extracted hcg_dlxtp_1.spice]
    set session [char::session::start $deck]
    set char::options::least_step_ps 1
    set char::options::largest_step_ps 1
    set point [char::latch::data_point session $description [dict get $corner vdd] 0.0230506 0.181284]
    char::session::close_session $session
    expr {abs($listed - [dict get $point rise delay]) < 0.01 * [dict get $point rise delay]}
} -cleanup {
    source [file join $::root characterise options.tcl]
} -result 1
proc never {offset} { return 0 }
proc always {offset} { return 1 }
proc from {edge offset} { expr {$offset >= $edge} }
test search-no-pass "a bracket that holds no pass is a failed search" -body {
    refusal {char::latch::search "probe" -1.0 1.0 never}
} -result {probe: the bracket holds no pass (fails at 1.0000 ns)}
test search-no-fail "a bracket that holds no fail is a failed search" -body {
    refusal {char::latch::search "probe" -1.0 1.0 always}
} -result {probe: the bracket holds no fail (passes at -1.0000 ns)}
test search-bracket-code "a failed bracket carries its own error code, and a failing trial's error passes through unchanged" -body {
    catch {char::latch::search "probe" -1.0 1.0 never} message options
    set bracket [dict get $options -errorcode]
    catch {char::latch::search "probe" -1.0 1.0 {error "simulator stopped"}} message options
    list $bracket $message [expr {[dict get $options -errorcode] ne {HCG BRACKET}}]
} -result {{HCG BRACKET} {simulator stopped} 1}
test search-threshold "a search finds a threshold to 0.5 ps, from above" -body {
    set found [char::latch::search "probe" -1.0 1.0 {from 0.1234}]
    list [expr {$found >= 0.1234}] [expr {$found - 0.1234 <= 0.0005}]
} -result {1 1}

# the stored-value test on the kit's latch, with the kit's slew thresholds
source [file join [file dirname [file normalize [info script]]] kit_latch.tcl]

test kit-hold-falling "the hold of D falling on the kit's dlxtp_1 at tt lies within 5 ps of the kit's table, and a wrong stored value is refused" -body {
    kit_hold 0
} -result {1 0}

# hand figures: gate oxide of 4.1 nm (Cox = 8.42 fF/um2) over the channel
# area, plus the extracted wiring on A; and C V^2 of the largest load
test input-capacitance-by-hand "hcg_inv_1's input capacitance lies within 25 % of its gate and wiring" -body {
    set point [family_point hcg_inv_1 ""]
    set wiring 0.0
    set handle [open [file join $::extracted hcg_inv_1.spice] r]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value] && ("A" in [list $a $b])} {
            set wiring [expr {$wiring + $value * 1e12}]
        }
    }
    close $handle
    set gate [expr {3.9 * 8.854e-3 / 0.0041 * (0.65 + 1.00) * 0.15 * 1e-3}]
    set hand [expr {$gate + $wiring}]
    set measured [dict get $point input_rise]
    list [expr {$wiring > 0}] [expr {abs($measured - $hand) < 0.25 * $hand}]
} -result {1 1}

test supply-energy-by-hand "the energy drawn to charge the largest load lies within 5 % of its C V^2" -body {
    set description [char::describe hcg_inv_1]
    set corner [char::corners::find tt_025C_1v80]
    set deck [file join $::scratch energy.sp]
    char::write_deck $deck $description $corner [file join $::extracted hcg_inv_1.spice]
    set session [char::session::start $deck]
    set load [lindex $char::options::loads end]
    set point [char::point session $description [lindex [dict get $description arcs] 0] 1.8 [lindex $char::options::slews 3] $load]
    char::session::close_session $session
    set hand [expr {$load * 1.8 * 1.8}]
    expr {abs([dict get $point rise supply] - $hand) < 0.05 * $hand}
} -result 1

file delete -force $::scratch
cleanupTests
