# Latch constraints: the shared search of setup and hold on a model latch,
# the guesses from the grid, the merge of a job's parts, and the search on
# the extracted latch at tt with the trial step against a 1 ps step. Needs
# `make` first, for the extracted latch.
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root characterise latch.tcl]

set ::scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] hcg_constraints_[pid]]
file mkdir $::scratch
set ::extracted [file join $::root build extracted]
set ::resolution $char::latch::resolution

# A model latch: D moving u ns after GATE writes below boundary, and Q's
# arrival after D slows near it as a write does
proc model_arrival {boundary reference u} {
    return [expr {$reference + 0.03 * log(0.1 / ($boundary - $u)) + 0.3 * exp(-($boundary - $u) / 0.05)}]
}

proc model_trial {boundary reference value u} {
    incr ::trials
    if {$u >= $boundary} {
        return [dict create stored [expr {1 - $value}] arrived 0 crossing ""]
    }
    set arrival [model_arrival $boundary $reference $u]
    return [dict create stored $value arrived [expr {$arrival <= 1.1 * $reference}] crossing $arrival]
}

# the model's setup boundary in u, bisected to 1e-9 ns
proc model_setup {boundary reference} {
    set low [expr {$boundary - 2.0}]
    set high $boundary
    while {$high - $low > 1e-9} {
        set middle [expr {($low + $high) / 2.0}]
        if {[model_arrival $boundary $reference $middle] <= 1.1 * $reference} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# hold and setup of a search on the model, each as its offset from the
# model's own boundary in ps, and the number of trials
proc model_search {value boundary guess width {limit 3.0} {setup_guess ""} {reference 0.6}} {
    set ::trials 0
    lassign [char::latch::edge_search model $value [list model_trial $boundary $reference $value] \
        $guess $width $limit [expr {1.1 * $reference}] $setup_guess] hold setup count
    set true_setup [expr {-[model_setup $boundary $reference]}]
    return [list [expr {($hold - $boundary) * 1000}] [expr {($setup - $true_setup) * 1000}] $count $::trials]
}

# a boundary offset lies on the passing side within the resolution
proc within {offset} {
    expr {$offset >= 0 && $offset <= $::resolution * 1000 * (1 + 1e-9)}
}

foreach value {1 0} {
    test model-search-$value "hold and setup of D moving to $value lie within 0.5 ps above the model's boundaries" -body {
        lassign [model_search $value -0.9627 -0.9620 0.002] hold setup count trials
        list [within $hold] [within $setup] [expr {$count == $trials}]
    } -result {1 1 1}
}

test model-guess-high "a guess 200 ps above the boundary widens to it" -body {
    lassign [model_search 1 -0.9627 -0.7627 0.016] hold setup
    list [within $hold] [within $setup]
} -result {1 1}

test model-guess-low "a guess 200 ps below the boundary widens to it" -body {
    lassign [model_search 1 -0.9627 -1.1627 0.016] hold setup
    list [within $hold] [within $setup]
} -result {1 1}

test model-setup-guess "a setup guess 20 ps off, on either side, gives the same boundaries" -body {
    set true [model_setup -0.9627 0.6]
    lmap offset {-0.02 0.02} {
        lassign [model_search 1 -0.9627 -0.9620 0.002 3.0 [expr {$true + $offset}]] hold setup
        list [within $hold] [within $setup]
    }
} -result {{1 1} {1 1}}

test model-fewer-trials "from a guess 1 ps off, both boundaries take at most 12 trials" -body {
    lassign [model_search 1 -0.9627 -0.9617 0.002] hold setup count
    expr {$count <= 12}
} -result 1

# a long unconstrained delay puts setup just below the boundary
test model-limit-inside "boundaries 1 ps inside either limit are found" -body {
    lmap boundary {-0.999 0.999} {
        lassign [model_search 1 $boundary 0.0 1.0 1.0 "" 10.0] hold setup
        list [within $hold] [within $setup]
    }
} -result {{1 1} {1 1}}

test model-limit-low "a boundary 1 ps below the lower limit fails the search" -body {
    refusal {model_search 1 -1.001 0.0 1.0 1.0 "" 10.0}
} -result {model: the old value is kept at every offset down to -1.00000 ns}

test model-limit-high "a boundary 1 ps above the upper limit fails the search" -body {
    refusal {model_search 1 1.001 0.0 1.0 1.0 "" 10.0}
} -result {model: the old value is lost at every offset up to 1.00000 ns}

proc never_arrives {value u} {
    if {$u >= 0.0} {
        return [dict create stored [expr {1 - $value}] arrived 0 crossing ""]
    }
    return [dict create stored $value arrived 0 crossing 0.9]
}
test model-setup-nowhere "a write that never arrives in time fails the search" -body {
    refusal {char::latch::edge_search model 1 {never_arrives 1} 0.01 0.002 1.0 0.66}
} -match glob -result {model: no setup passes down to *}

proc garbled_trial {value u} {
    return [dict create stored [expr {$u < 0 ? $value : 1 - $value}] arrived 1]
}
test model-garbled-outcome "an outcome without Q's crossing fails the search" -body {
    refusal {char::latch::edge_search model 1 {garbled_trial 1} 0.01 0.002 1.0 0.66}
} -result {model: a trial gave no stored value, arrival and crossing: stored 0 arrived 1}

# the root of Q's arrival on points that lie on d = a - tau ln(b - u)
test arrival-root-by-hand "two points on the line give its root: a = 0.4, tau = 0.05, b = 0, target 0.6" -body {
    set trials [dict create]
    foreach u {-0.1 -0.001} {
        dict set trials $u [dict create stored 1 arrived 0 crossing [expr {0.4 - 0.05 * log(-$u)}]]
    }
    # 0.6 = 0.4 - 0.05 ln(-u), so u = -exp(-4)
    format %.6f [char::latch::arrival_root $trials 0.0 0.6]
} -result [format %.6f [expr {-exp(-4)}]]

# times on the 0.01 ps grid (finding R18)
test grid-edges "an input's edge times and ramp are written to 0.01 ps" -body {
    set parameters [char::latch::waveform D 0.0230506 0 {{1.234567 1}} 1.8]
    list [dict get $parameters d_t1] [dict get $parameters d_ramp] [char::latch::ns 3.4225000000000003]
} -result {1.23457n 0.02881n 3.42250n}

# guesses from the grid, boundaries in ns, slews 0.01, 0.5 and 1.5 ns
proc guess {found row column} {
    lassign [char::latch::predict $found $row $column] value width
    return [list [format %.4f $value] $width]
}
test predict-both "a point with both neighbours adds the row's step to the one before it" -body {
    guess {-0.2 -0.3 -0.4 -0.35} 1 1
} -result {-0.4500 0.002}
test predict-column-line "the third point of the first row follows the line of the first two" -body {
    guess {-0.2 -0.3} 0 2
} -result {-0.4000 0.032}
test predict-row-line "the first point of the third row moves in proportion to GATE's slew" -body {
    guess {-0.2 -0.3 -0.4 -0.35 -0.45 -0.55} 2 0
} -result [list [format %.4f [expr {-0.35 - 0.15 * 1.0 / 0.49}]] 0.032]
test predict-one "a point with one neighbour starts from it" -body {
    list [guess {-0.2} 0 1] [guess {-0.2 -0.3 -0.4} 1 0]
} -result {{-0.2000 0.064} {-0.2000 0.064}}
test predict-none "the first point has no guess" -body {
    char::latch::predict {} 0 0
} -result {}

# The widest pulse of writing a 1 and a 0 at each slew, from a model whose
# least pulse is the ramp plus one and zero ns: each width's excess over
# the wider model pulse, in ps
proc pulse_widths_with {one zero} {
    rename char::latch::pulse_trial saved_pulse_trial
    proc char::latch::pulse_trial {sessionName description vdd value gate_slew width} [format {
        set least [expr {$value ? %s : %s}]
        return [expr {$width >= [char::options::ramp $gate_slew] + $least}]
    } $one $zero]
    set session {}
    try {
        set widths [char::latch::pulse_widths session {cell model} 1.8]
    } finally {
        rename char::latch::pulse_trial {}
        rename saved_pulse_trial char::latch::pulse_trial
    }
    return [lmap width $widths slew $char::latch::constraint_slews {
        set excess [expr {($width - [char::options::ramp $slew] - max($one, $zero)) * 1000}]
        expr {$excess >= 0 && $excess <= 0.5 ? "within" : [format %.3f $excess]}
    }]
}
test pulse-wider-one "writing a 1 wider than a 0 sets the width" -body {
    pulse_widths_with 0.1 0.05
} -result {within within within}
test pulse-wider-zero "writing a 0 wider than a 1 sets the width" -body {
    pulse_widths_with 0.05 0.1
} -result {within within within}
test pulse-beyond-near "a pulse beyond the narrow bracket is found in the whole reach" -body {
    pulse_widths_with 0.4 0.05
} -result {within within within}

# the merge of a job's parts
proc part_file {name header entries} {
    set path [file join $::scratch $name.tcl]
    set handle [open $path w]
    puts $handle [dict create header $header parts [list $name] entries $entries]
    close $handle
    return $path
}
set ::header [dict create cell model corner {name tt_025C_1v80} kind latch]
proc all_parts {} {
    return [list \
        [part_file arcs $::header {leakage l {arcs D} d {arcs GATE} g {opaque 0} o0 {opaque 1} o1}] \
        [part_file rise $::header {{constraints setup 1} s1 {constraints hold 1} h1}] \
        [part_file fall $::header {{constraints setup 0} s0 {constraints hold 0} h0 pulse p}]]
}
test merge-whole "the parts give one result with every figure in place" -body {
    set result [file join $::scratch merged.tcl]
    char::latch::merge $result {*}[all_parts]
    set handle [open $result r]
    set merged [read $handle]
    close $handle
    list [dict get $merged arcs] [dict get $merged constraints] [dict get $merged pulse] [dict get $merged cell]
} -result {{D d GATE g} {setup {1 s1 0 s0} hold {1 h1 0 h0}} p model}
test merge-missing "a missing part fails" -body {
    refusal {char::latch::merge [file join $::scratch merged.tcl] {*}[lrange [all_parts] 0 end-1]}
} -result {model: no part gives constraints setup 0}
test merge-twice "a figure given twice fails" -body {
    refusal {char::latch::merge [file join $::scratch merged.tcl] {*}[all_parts] [part_file again $::header {pulse q}]}
} -result {model: pulse is given twice}
test merge-other-corner "a part of another corner fails" -body {
    set parts [all_parts]
    lset parts end [part_file other [dict replace $::header corner {name ss_100C_1v60}] {pulse p}]
    refusal {char::latch::merge [file join $::scratch merged.tcl] {*}$parts}
} -match glob -result {*other.tcl belongs to another cell, corner or grid than *arcs.tcl}
test merge-garbled "a file that is no part, and a missing one, fail" -body {
    set garbled [file join $::scratch garbled.tcl]
    set handle [open $garbled w]
    puts $handle "cell model corner"
    close $handle
    list [refusal {char::latch::merge [file join $::scratch merged.tcl] $garbled}] \
        [refusal {char::latch::merge [file join $::scratch merged.tcl] [file join $::scratch absent.tcl]}]
} -match glob -result {{*garbled.tcl is no part of a latch job} {no part result at *absent.tcl}}
test job-unknown-part "a part that a latch job does not have is refused" -body {
    refusal {char::latch::job hcg_dlxtp_1 tt_025C_1v80 [file join $::extracted hcg_dlxtp_1.spice] [file join $::scratch x.tcl] strikes}
} -result {hcg_dlxtp_1: no part strikes of a latch job (one of arcs rise fall)}

# Setup, hold and pulse of D rising at 10 ps slews on the extracted latch
# at tt, with a given largest step of a trial
proc latch_boundaries {step} {
    set description [char::description hcg_dlxtp_1 {D GATE} Q "D" 1]
    set deck [file join $::scratch step_$step.sp]
    char::latch::write_deck $deck $description [char::corners::find tt_025C_1v80] \
        [file join $::extracted hcg_dlxtp_1.spice] $char::latch::storage
    set saved $char::latch::trial_step_ps
    set char::latch::trial_step_ps $step
    set session [char::session::start $deck]
    try {
        set load [lindex $char::options::loads 0]
        set reference [char::latch::transparent_delay session $description 1.8 1 0.01 $load]
        set limit [expr {$char::latch::reach + 2 * [char::options::ramp 0.01]}]
        lassign [char::latch::edge_search step 1 \
            [list char::latch::edge_trial session $description 1.8 1 0.01 0.01 $reference $load] \
            -0.227 0.002 $limit [expr {1.1 * $reference}]] hold setup
        set ramp [char::options::ramp 0.01]
        set pulse [char::latch::search pulse $ramp [expr {$ramp + $char::latch::near}] \
            [list char::latch::pulse_trial session $description 1.8 1 0.01]]
    } finally {
        char::session::close_session $session
        set char::latch::trial_step_ps $saved
    }
    return [list $setup $hold $pulse $reference]
}

set ::coarse [latch_boundaries $char::latch::trial_step_ps]
set ::fine [latch_boundaries 1]
foreach kind {setup hold pulse} index {0 1 2} {
    test step-$kind "the $kind of D rising at tt with the trial step lies within 1 ps of a 1 ps step" -body {
        set difference [expr {abs([lindex $::coarse $index] - [lindex $::fine $index]) * 1000}]
        expr {$difference <= 1.0 ? "within" : "[format %.3f $difference] ps apart"}
    } -result within
}

test reference-step "the unconstrained delay does not follow the trial step (finding R47)" -body {
    expr {[lindex $::coarse 3] == [lindex $::fine 3]}
} -result 1

file delete -force $::scratch
cleanupTests
