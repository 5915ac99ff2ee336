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

# A plain batch run of a deck in a folder of its own, whose .spiceinit holds
# the kit's start-up; its "name = value" lines as a dict
proc batch_run {deck} {
    set folder [file join $::scratch batch_[file rootname [file tail $deck]]]
    char::spiceinit::write $folder
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice -b [file tail $deck] failed: $output"
    }
    return [char::session::values [split $output "\n"]]
}

# A deck with a control block in place of its .end
proc with_control {deck name lines} {
    set handle [open $deck r]
    set text [string map [list ".end" ".control\n[join $lines "\n"]\n.endc\n.end"] [read $handle]]
    close $handle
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
    set values [batch_run [with_control [case_deck width.sp {tempc 100}] batch.sp {op "print i(vd)"}]]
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

# an input pin's capacitance against a limit
proc one_pin_lib {name capacitance} {
    set path [file join $::scratch $name.lib]
    set handle [open $path w]
    puts $handle "library (\"x\") { cell (\"c\") { area : 1.0; pin (\"D\") { direction : \"input\"; capacitance : $capacitance; } } }"
    close $handle
    return $path
}
test pin-capacitance-at-limit "a pin at exactly the limit passes" -body {
    char::libread::pin_capacitance_within [one_pin_lib at 0.0030000] c D 0.003
} -result 0.0030000
test pin-capacitance-past-limit "a pin 0.0001 fF past the limit fails" -body {
    refusal {char::libread::pin_capacitance_within [one_pin_lib past 0.0030001] c D 0.003}
} -match glob -result {*c/D has 3.0001 fF, above the limit of 3.0000 fF}
test pin-capacitance-missing-pin "a pin that the cell lacks fails" -body {
    refusal {char::libread::pin_capacitance_within [one_pin_lib missing 0.001] c GATE 0.003}
} -match glob -result {*cell c has no input pin GATE}
test pin-capacitance-garbled "a capacitance that is not a number fails" -body {
    refusal {char::libread::pin_capacitance_within [one_pin_lib garbled {"0.00x1"}] c D 0.003}
} -match glob -result {*the capacitance of c/D is not a number: 0.00x1}
test pin-capacitance-missing-file "a missing Liberty fails" -body {
    refusal {char::libread::pin_capacitance_within [file join $::scratch absent.lib] c D 0.003}
} -match glob -result {no Liberty at */absent.lib}

# The latch's D input loads its driver like an ordinary cell input: at most
# 3 fF at tt, from the Liberty that make characterise wrote.
test latch-d-capacitance "hcg_dlxtp_1's D is at most 3 fF at tt" -body {
    set value [char::libread::pin_capacitance_within [file join $::root build lib hcg15t__tt_025C_1v80.lib] hcg_dlxtp_1 D 0.003]
    expr {$value > 0}
} -result 1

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

# supply currents at the operating points of an arc's states, pin low and high
proc rests {sessionName description arc vdd} {
    upvar 1 $sessionName session
    return [char::arc_rests [char::operating_points session $description $vdd] $description $arc]
}

# one table point of each family against a 1 ps step, by default at the
# fourth slew and the fifth load
proc family_point {cell step {slew_index 3} {load_index 4}} {
    set description [char::describe $cell]
    set corner [char::corners::find tt_025C_1v80]
    set deck [file join $::scratch $cell.sp]
    char::write_deck $deck $description $corner [file join $::extracted $cell.spice]
    set session [char::session::start $deck]
    set saved $char::options::largest_step_ps
    if {$step ne ""} {
        set char::options::largest_step_ps $step
    }
    set slew [lindex $char::options::slews $slew_index]
    set load [expr {[lindex $char::options::loads $load_index] * [dict get $description drive]}]
    set arc [lindex [dict get $description arcs] 0]
    set result [char::point session $description $arc 1.8 [rests session $description $arc 1.8] $slew $load]
    set char::options::largest_step_ps $saved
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

# the point where a 50 ps largest step moved hcg_maj3_1's rising energy
# by 1.5 % (finding R46): 0.65 ns and 67.9 fF at tt
test options-energy-hcg_maj3_1 "hcg_maj3_1's energies at 0.65 ns and 67.9 fF lie within 1 % of a 1 ps step" -body {
    set ours [family_point hcg_maj3_1 "" 5 5]
    set fine [family_point hcg_maj3_1 1 5 5]
    lmap direction {rise fall} {
        set a [dict get $ours $direction energy]
        set b [dict get $fine $direction energy]
        expr {abs($a - $b) / abs($b) < 0.01 ? "within" : "[format %.2f [expr {100 * ($a - $b) / abs($b)}]] %"}
    }
} -result {within within}

# The arcs check's point at ff, -40 C (hcg_inv_1's rise at 10 ps and 181.3
# fF), where the kit's start-up moves the delay by about 6 %: a session run
# from root, in a tclsh of its own
proc ff_session_delay {root} {
    set script [file join $::scratch ff_[file tail $root].tcl]
    set handle [open $script w]
    puts $handle [string map [list @ROOT@ $root @DECK@ [file join $::scratch ff_[file tail $root].sp] @NETLIST@ [file join $::extracted hcg_inv_1.spice]] {
        source @ROOT@/characterise/job.tcl
        set description [char::describe hcg_inv_1]
        char::write_deck @DECK@ $description [char::corners::find ff_n40C_1v95] @NETLIST@
        set session [char::session::start @DECK@]
        set arc [lindex [dict get $description arcs] 0]
        set rests [char::arc_rests [char::operating_points session $description 1.95] $description $arc]
        set point [char::point session $description $arc 1.95 $rests 0.01 0.181284]
        char::session::close_session $session
        puts "delay = [dict get $point rise delay]"
    }]
    close $handle
    return [dict get [char::session::values [split [exec tclsh $script] "\n"]] delay]
}

# the same point in a plain batch run with the kit's start-up, at a 1 ps step
proc ff_batch_delay {} {
    set deck [file join $::scratch ff_batch_deck.sp]
    char::write_deck $deck [char::describe hcg_inv_1] [char::corners::find ff_n40C_1v95] [file join $::extracted hcg_inv_1.spice]
    set batch [with_control $deck ff_batch.sp {
        "alterparam a_hi=1.95" "alterparam cload=0.181284p" "alterparam ramp=0.0125n" "alterparam t1=0.1n" "alterparam t2=15n" reset
        "tran 1p 30n 0 1p" "meas tran delay trig v(A) val=0.975 fall=1 targ v(Y) val=0.975 rise=1"}]
    return [expr {[dict get [batch_run $batch] delay] * 1e9}]
}

test ff-start-up "a session's point at ff, -40 C lies within 1 % of a batch run with the kit's start-up, and one without the start-up does not" -body {
    set copy [file join $::scratch without_init]
    foreach path {characterise generator signoff} {
        file mkdir [file join $copy $path]
    }
    foreach path [concat [glob [file join $::root characterise *.tcl]] [list [file join $::root signoff hcg.limits.toml] \
            [file join $::root generator template.tcl] [file join $::root generator topology.tcl]]] {
        file copy $path [file join $copy [file tail [file dirname $path]] [file tail $path]]
    }
    file copy [file join $::root generator topology] [file join $copy generator topology]
    set here [pwd]
    cd $copy
    exec git apply -p1 [file join $::root tests cases characterise session_without_init.patch]
    cd $here
    set batch [ff_batch_delay]
    set ours [ff_session_delay $::root]
    set without [ff_session_delay $copy]
    list [expr {abs($ours - $batch) < 0.01 * $batch}] [expr {abs($without - $batch) > 0.01 * $batch}]
} -result {1 1}

# the constraint search
source [file join $::root characterise latch.tcl]

proc never {offset} { return 0 }
proc always {offset} { return 1 }
proc from {edge offset} { expr {$offset >= $edge} }
test search-no-pass "a bracket that holds no pass is a failed search" -body {
    refusal {char::latch::search "probe" -1.0 1.0 never}
} -result {probe: the bracket holds no pass (fails at 1.00000 ns)}
test search-no-fail "a bracket that holds no fail is a failed search" -body {
    refusal {char::latch::search "probe" -1.0 1.0 always}
} -result {probe: the bracket holds no fail (passes at -1.00000 ns)}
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

# the stored value by .nodeset: the line, and netlists that cannot carry it
test latch-nodeset-line "the .nodeset line sets each storage net of the extracted latch to its level" -body {
    char::latch::nodesets [file join $::extracted hcg_dlxtp_1.spice] hcg_dlxtp_1 $char::latch::storage
} -result {.nodeset v(x1.n0)={vdd*stored} v(x1.n1)={vdd*(1-stored)} v(x1.n2)={vdd*stored} v(x1.n3)={vdd*(1-stored)}}

test latch-nodeset-refused "a missing netlist, one without a storage net and one cut off before .ends are refused" -body {
    lmap name {absent.spice latch_no_n2.spice latch_open.spice} {
        refusal {char::latch::nodesets [file join $::cases .. characterise $name] hcg_dlxtp_1 $char::latch::storage}
    }
} -match glob -result {{hcg_dlxtp_1: no extracted netlist at */absent.spice} {hcg_dlxtp_1: */latch_no_n2.spice has no net n2, so its stored value cannot be set} {hcg_dlxtp_1: */latch_open.spice holds no complete subcircuit hcg_dlxtp_1}}

# The extracted latch at ss, 1.60 V, 100 C in a session of its own, with
# the stored value set by .nodeset or, with no storage nets, left free
proc ss_latch_deck {name storage} {
    set description [char::description hcg_dlxtp_1 {D GATE} Q "D" 1]
    set deck [file join $::scratch $name.sp]
    char::latch::write_deck $deck $description [char::corners::find ss_100C_1v60] [file join $::extracted hcg_dlxtp_1.spice] $storage
    return [list $deck $description]
}

test latch-free-op "without .nodeset an operating point with GATE low settles in the other stored value, and the job refuses it" -body {
    lassign [ss_latch_deck free {}] deck description
    set session [char::session::start $deck]
    set message [refusal {char::latch::operating_points session $description 1.6}]
    char::session::close_session $session
    set message
} -match glob -result {hcg_dlxtp_1: the operating point of D ? GATE 0 Q ? holds Q at * V}

# A D edge with GATE low in a plain batch run of the same deck with each
# window four times as long as the point's own, and the leakage taken as the
# supply current at the end of each long window: the energies in fJ, and
# whether Q held its value throughout
proc opaque_batch {description slew load points} {
    set deck [lindex [ss_latch_deck opaque_long $char::latch::storage] 0]
    set ramp [char::options::ramp $slew]
    set lines {}
    set spans [dict create]
    dict for {stored point} $points {
        lassign [dict get $point windows] first second
        set shape [char::latch::pair_shape $description 1.6 $slew $load \
            [list char::latch::opaque_layout $ramp $stored] [expr {4 * $first - $ramp}] [expr {4 * $second - $ramp}]]
        set windows [lmap time [dict get $shape windows] {format %.4f $time}]
        lassign $windows t1 t2
        set stop [lindex $windows end]
        dict for {name value} [dict get $shape parameters] {
            lappend lines "alterparam $name=$value"
        }
        lappend lines reset "tran ${char::options::largest_step_ps}p ${stop}n 0 ${char::options::largest_step_ps}p" \
            "meas tran charge_${stored}_1 integ i(vpwr) from=${t1}n to=${t2}n" "meas tran charge_${stored}_2 integ i(vpwr) from=${t2}n to=${stop}n" \
            "meas tran rest_${stored}_1 find i(vpwr) at=[expr {$t2 - 0.01}]n" "meas tran rest_${stored}_2 find i(vpwr) at=[expr {$stop - 0.01}]n" \
            "meas tran low_$stored min v(Q) from=0 to=${stop}n" "meas tran high_$stored max v(Q) from=0 to=${stop}n"
        dict set spans $stored [list [expr {$t2 - $t1}] [expr {$stop - $t2}]]
    }
    set values [batch_run [with_control $deck opaque_batch.sp $lines]]
    set result [dict create]
    dict for {stored lengths} $spans {
        foreach edge {1 2} direction {rise fall} length $lengths {
            set charge [dict get $values charge_${stored}_$edge]
            set rest [dict get $values rest_${stored}_$edge]
            dict set result $stored $direction [expr {-1.6 * ($charge - $rest * $length * 1e-9) * 1e15}]
        }
        dict set result $stored held [expr {[char::latch::level [dict get $values low_$stored] 1.6] eq $stored && \
            [char::latch::level [dict get $values high_$stored] 1.6] eq $stored}]
    }
    return $result
}

# With GATE low at ss, 1.60 V, 100 C a free op can settle in the other
# stored value, which leaks more than the cell, and a window that waits for
# its current never closes. With the value set, both windows of each stored
# value must close inside the limit, and each energy agree with the long
# batch run within 5 % or 0.5 fJ.
test latch-opaque-energy "D edges with GATE low at ss, 1.60 V, 100 C close their windows for both stored values and agree with windows four times as long" -body {
    lassign [ss_latch_deck opaque $char::latch::storage] deck description
    set slew [lindex $char::options::slews 0]
    set load [lindex $char::options::loads 0]
    set session [char::session::start $deck]
    set operating [char::latch::operating_points session $description 1.6]
    set points [dict create]
    foreach stored {0 1} {
        dict set points $stored [char::latch::opaque_point session $description 1.6 $operating $stored $slew $load]
    }
    char::session::close_session $session
    set long [opaque_batch $description $slew $load $points]
    set verdicts {}
    dict for {stored point} $points {
        set closed [expr {[tcl::mathfunc::max {*}[dict get $point windows]] < $char::options::longest_settle_ns}]
        set agree [lmap direction {rise fall} {
            set ours [expr {[dict get $point $direction energy] * 1000}]
            set second [dict get $long $stored $direction]
            expr {abs($ours - $second) <= max(0.5, 0.05 * abs($second))}
        }]
        lappend verdicts [list $closed {*}$agree [dict get $long $stored held]]
    }
    set verdicts
} -result {{1 1 1 1} {1 1 1 1}}

# D's own internal power in the Liberty
test latch-opaque-power "D's internal_power takes the larger energy of the two stored values at each slew, and a table short of a slew fails" -body {
    set zero {{rise {energy 0.002} fall {energy 0.008}} {rise {energy 0.004} fall {energy 0.006}}}
    set one {{rise {energy 0.003} fall {energy 0.007}} {rise {energy 0.001} fall {energy 0.009}}}
    set text [join [char::liberty::opaque_power_lines {0.01 0.1} [dict create 0 $zero 1 $one]] "\n"]
    set values [regexp -all -inline {values\("[^"]*"\)} $text]
    list $values [refusal {char::liberty::opaque_power_lines {0.01 0.1 1.0} [dict create 0 $zero 1 $one]}]
} -result {{{values("0.0080000, 0.0090000")} {values("0.0030000, 0.0040000")}} {the D edges with GATE low hold 2 points for 3 slews}}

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
    set arc [lindex [dict get $description arcs] 0]
    set point [char::point session $description $arc 1.8 [rests session $description $arc 1.8] [lindex $char::options::slews 3] $load]
    char::session::close_session $session
    set hand [expr {$load * 1.8 * 1.8}]
    expr {abs([dict get $point rise supply] - $hand) < 0.05 * $hand}
} -result 1

# Energy against a second simulation: the same edges in a plain batch run
# with each window four times as long as the point's own, the leakage taken
# as the supply current at the end of each long window
proc long_window_energy {cell slew load point} {
    set description [char::describe $cell]
    set arc [lindex [dict get $description arcs] 0]
    set pin [string tolower [dict get $arc pin]]
    set deck [file join $::scratch long_$cell.sp]
    char::write_deck $deck $description [char::corners::find tt_025C_1v80] [file join $::extracted $cell.spice]
    set ramp [format %.4f [char::options::ramp $slew]]
    lassign [dict get $point windows] first second
    set t1 0.1
    set t2 [format %.4f [expr {$t1 + 4 * $first}]]
    set stop [format %.4f [expr {$t2 + 4 * $second}]]
    set lines {}
    dict for {name level} [dict get $arc side] {
        lappend lines "alterparam [string tolower $name]_lo=[expr {1.8 * $level}]" "alterparam [string tolower $name]_hi=[expr {1.8 * $level}]"
    }
    lappend lines "alterparam ${pin}_hi=1.8" "alterparam cload=${load}p" "alterparam ramp=${ramp}n" "alterparam t1=${t1}n" "alterparam t2=${t2}n" reset \
        "tran ${char::options::largest_step_ps}p ${stop}n 0 ${char::options::largest_step_ps}p" \
        "meas tran charge_1 integ i(vpwr) from=${t1}n to=${t2}n" "meas tran charge_2 integ i(vpwr) from=${t2}n to=${stop}n" \
        "meas tran rest_1 find i(vpwr) at=[expr {$t2 - 0.01}]n" "meas tran rest_2 find i(vpwr) at=[expr {$stop - 0.01}]n"
    set values [batch_run [with_control $deck long_${cell}_batch.sp $lines]]
    set energies [dict create]
    set directions [expr {[dict get $arc sense] eq "positive_unate" ? {rise fall} : {fall rise}}]
    foreach edge {1 2} direction $directions length [list [expr {$t2 - $t1}] [expr {$stop - $t2}]] {
        set energy [expr {-1.8 * ([dict get $values charge_$edge] - [dict get $values rest_$edge] * $length * 1e-9)}]
        if {$direction eq "rise"} {
            set energy [expr {$energy - $load * 1e-12 * 1.8 * 1.8}]
        }
        dict set energies $direction [expr {$energy * 1e15}]
    }
    return $energies
}

# Both energies of one point of arc 0 at tt, in fJ, from a session and from
# the long windows; each pair must agree within 5 % or 0.5 fJ
proc energy_agreement {cell slew load} {
    set description [char::describe $cell]
    set deck [file join $::scratch point_$cell.sp]
    char::write_deck $deck $description [char::corners::find tt_025C_1v80] [file join $::extracted $cell.spice]
    set session [char::session::start $deck]
    set arc [lindex [dict get $description arcs] 0]
    set point [char::point session $description $arc 1.8 [rests session $description $arc 1.8] $slew $load]
    char::session::close_session $session
    set long [long_window_energy $cell $slew $load $point]
    set agree {}
    foreach direction {rise fall} {
        set ours [expr {[dict get $point $direction energy] * 1000}]
        set second [dict get $long $direction]
        lappend agree [expr {abs($ours - $second) <= max(0.5, 0.05 * abs($second))}]
    }
    return $agree
}

foreach cell {hcg_inv_1 hcg_maj3_1} {
    test energy-largest-load-$cell "$cell's energies at 10 ps and the largest load agree with windows four times as long" -body {
        energy_agreement $cell [lindex $char::options::slews 0] [lindex $char::options::loads end]
    } -result {1 1}
    test energy-middle-$cell "$cell's energies in the middle of the table agree with windows four times as long" -body {
        energy_agreement $cell [lindex $char::options::slews 3] [lindex $char::options::loads 3]
    } -result {1 1}
}

# The energy window: an RC step whose supply current and output settle at
# times known by hand. VPWR charges 1 pF through 1 kOhm after the other
# plate falls by 1.8 V, so the current is 1.8 mA exp(-t / 1 ns) and the
# output 1.8 V (1 - exp(-t / 1 ns)) from the end of the 1 ps fall at 1.001 ns.
proc rc_late {current} {
    set saved $char::options::settle_current
    set char::options::settle_current $current
    set session [char::session::start [case_deck rc.sp {}]]
    set commands [concat [list "tran 10p 40n 0 10p"] [char::window_checks y 1.8 {0.5 39.0 0 0} {0 0} {1.8 0}]]
    lassign [char::session::point $session {} $commands] session outcome
    char::session::close_session $session
    set char::options::settle_current $saved
    return [expr {([dict get [char::session::values [dict get $outcome lines]] late_1] * 1e9 - 1.001)}]
}

test window-current-by-hand "the window closes when the supply current is within 1 nA of rest, 1 ns ln(1.8e6) after the edge" -body {
    set late [rc_late 1e-9]
    set hand [expr {log(1.8e-3 / 1e-9)}]
    expr {abs($late - $hand) < 0.02 * $hand}
} -result 1

test window-output-by-hand "with the current bound out of reach, the window closes when the output is within 1 % of its rail, 1 ns ln(100) after the edge" -body {
    set late [rc_late 1.0]
    set hand [expr {log(100.0)}]
    expr {abs($late - $hand) < 0.02 * $hand}
} -result 1

# the window verdict on measured late times, in s
test window-closed "a window whose last excursion ends 21 ps before its end is closed" -body {
    char::window_verdict {late_1 4.979e-9 late_2 9.0e-9} {0 5.0 5.0 10.0} {1.0 6.0} {4.0 4.0} probe
} -result {{3.979 3.0} {4.0 4.0}}

test window-open "a window whose last excursion ends 19 ps before its end is doubled" -body {
    char::window_verdict {late_1 4.981e-9 late_2 9.0e-9} {0 5.0 5.0 10.0} {1.0 6.0} {4.0 4.0} probe
} -result {{3.981 3.0} {8.0 4.0}}

test window-limit "a window that would grow past the longest settle time fails the point" -body {
    refusal {char::window_verdict {late_1 1e-9 late_2 399.99e-9} {0 100.0 100.0 400.0} {1.0 101.0} {99.0 300.0} probe}
} -result {probe: window 2 does not close within 400.0 ns of its input ramp}

test window-missing "a window with no late time, or a garbled one, fails the point" -body {
    list [refusal {char::window_verdict {late_1 1e-9} {0 5.0 5.0 10.0} {1.0 6.0} {4.0 4.0} probe}] \
        [refusal {char::window_verdict {late_1 nan late_2 1e-9} {0 5.0 5.0 10.0} {1.0 6.0} {4.0 4.0} probe}]
} -result {{probe: window 2 was not checked} {probe: window 1 was not checked}}

test settle-guess-larger "a point's first settle times take the longer need of its neighbours, in either order" -body {
    lmap needed {{{1.0 2.0} {3.0 0.5}} {{3.0 0.5} {1.0 2.0}}} {
        lmap guess [char::settle_guess 0.0005 1 $needed] {format %.4f $guess}
    }
} -result {{3.4000 2.3000} {3.4000 2.3000}}

file delete -force $::scratch
cleanupTests
