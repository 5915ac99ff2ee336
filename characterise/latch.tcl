# The latch's job: arcs, D's own energy while GATE is low, constraints,
# pulse width and leakage of a transparent-high latch (D, GATE, Q) at one
# corner, in parts that run as separate processes and are merged into one
# result.
#
# Every input is a piecewise-linear source with up to four edges whose times
# and levels are deck parameters, so that write, hold and pulse sequences all
# run in the session that loaded the models once. So is the value stored at
# the start, which a .nodeset on the storage nets sets, because with GATE
# low the latch has two operating points. Setup and hold of one D edge share
# their trials: a trial writes the new value only if D moves before a write
# boundary, hold is that boundary and setup lies on its writing side, where
# Q's arrival is a continuous measure to interpolate on. Every boundary is
# still a pair of trials, one passing and one failing, 0.5 ps apart. A trial
# passes only if the right value is still stored 2 ns after GATE closes and,
# where Q is to move, Q arrives within 10 % of its unconstrained delay.
#
#   tclsh characterise/latch.tcl CELL CORNER NETLIST RESULT [PART]
#   tclsh characterise/latch.tcl merge RESULT PART_RESULT...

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
    variable near 0.25
    # half-widths of a first bracket around a predicted boundary: from both
    # neighbours on the grid, from two in a line, and from one
    variable widths {0.002 0.032 0.064}
    # the first point's guess, as a fraction of the unconstrained delay by
    # which D leads GATE's fall (0.55 on the latch at tt, D rising)
    variable first_lead 0.5
    # trials only decide pass or fail, so they take a coarser step, and the
    # earlier of D's and GATE's ramps starts this long into the run
    variable trial_step_ps 2
    variable lead_ns 0.1
    # a stored value is read this long after GATE closes
    variable hold_ns 2.0
    variable arrival_margin 0.10
    # storage nets and their level while Q is 1
    variable storage {n0 1 n1 0 n2 1 n3 0}
    # the kit's six leakage states, as D GATE Q
    variable states {1 1 1 0 1 0 1 0 1 1 0 0 0 0 1 0 0 0}
    # the parts of a job, each a process of its own: the arcs with D's own
    # energy and the leakage, and the setup and hold of each D edge, where
    # the falling edge's part also takes the least GATE pulse, so that the
    # two take about as long
    variable parts {arcs rise fall}
}

proc char::latch::ns {time} {
    return [char::options::grid $time]n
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
    set parameters [dict create ${name}_ramp [ns [char::options::ramp $slew]] ${name}_l0 [expr {$start * $vdd}]]
    set level $start
    set index 1
    foreach edge $changes {
        lassign $edge time level
        dict set parameters ${name}_t$index [ns $time]
        dict set parameters ${name}_l$index [expr {$level * $vdd}]
        incr index
    }
    for {} {$index <= $edges} {incr index} {
        dict set parameters ${name}_t$index [ns [expr {1000 + $index}]]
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

# One trial of a D edge against GATE's fall: D moves to value with its
# midpoint u ns after GATE's falling midpoint (before it where u < 0). The
# earlier of the two ramps starts lead_ns into the run. Returns the level
# stored 2 ns after GATE's midpoint (1, 0, or "" between the rails), whether
# Q had passed 50 % towards value at the arrival limit (1.1 times the
# unconstrained delay after D's midpoint), and Q's first crossing of 50 %
# towards value in ns after D's midpoint, or "" if it has none.
proc char::latch::edge_trial {sessionName description vdd value gate_slew data_slew reference load u} {
    upvar 1 $sessionName session
    variable hold_ns
    variable arrival_margin
    variable trial_step_ps
    variable lead_ns
    set old [expr {1 - $value}]
    set close [expr {$lead_ns + max([char::options::ramp $gate_slew], [char::options::ramp $data_slew] - 2.0 * $u) / 2.0}]
    set move [expr {$close + $u}]
    set sequence [dict create gate_start 1 gate_edges [list [list [start_for $close $gate_slew] 0]] \
        data_start $old data_edges [list [list [start_for $move $data_slew] $value]]]
    set parameters [trial $description $vdd $gate_slew $data_slew $sequence]
    dict set parameters cload ${load}p
    set read [expr {$close + $hold_ns}]
    set late [expr {$move + (1 + $arrival_margin) * $reference}]
    set stop [expr {max($read, $late) + 0.05}]
    # a measure that finds no crossing fails the session, so a step at the
    # very end gives Q one in every run; a crossing within two steps of it
    # is that step's
    set forced [expr {$stop - 0.01}]
    set half [expr {$vdd / 2.0}]
    set sign [expr {$value ? "+" : "-"}]
    set direction [expr {$value ? "rise" : "fall"}]
    set commands [list "meas tran stored find v(Q) at=[ns $read]" \
        "meas tran arrival find v(Q) at=[ns $late]" \
        "let towards = v(Q) $sign 2 * $vdd * (time ge [ns $forced])" \
        "meas tran crossing when towards=$half $direction=1"]
    set values [char::transient session "setup and hold trial" $parameters $stop $commands $trial_step_ps]
    foreach name {stored arrival crossing} {
        if {![dict exists $values $name]} {
            error "[dict get $description cell]: $name was not measured in the trial at u = [format %.5f $u] ns"
        }
    }
    set arrival [dict get $values arrival]
    set crossing [expr {[dict get $values crossing] * 1e9}]
    return [dict create stored [level [dict get $values stored] $vdd] \
        arrived [expr {$value ? $arrival > $half : $arrival < $half}] \
        crossing [expr {$crossing < $forced - 0.002 * $trial_step_ps ? $crossing - $move : ""}]]
}

# Setup or hold of one trial: the old value kept (hold), or the new one
# stored and arrived in time (setup)
proc char::latch::verdict {kind value outcome} {
    if {$kind eq "hold"} {
        return [expr {[dict get $outcome stored] eq 1 - $value}]
    }
    return [expr {[dict get $outcome stored] eq $value && [dict get $outcome arrived]}]
}

# Setup or hold of D against GATE falling at one offset, as the Liberty
# defines them: setup offset x moves D x ns before GATE's midpoint, hold
# offset y moves it y ns after
proc char::latch::constraint_trial {sessionName description vdd kind value gate_slew data_slew reference load offset} {
    upvar 1 $sessionName session
    set u [expr {$kind eq "setup" ? -$offset : $offset}]
    return [verdict $kind $value [edge_trial session $description $vdd $value $gate_slew $data_slew $reference $load $u]]
}

# Least passing offset by bisection, from a bracket that must hold one
# failing and one passing end; a lower end already known to fail is not
# tried again
proc char::latch::search {label lowest highest test {low_fails 0}} {
    variable resolution
    set passes_high [uplevel 1 [list {*}$test $highest]]
    set passes_low [expr {$low_fails ? 0 : [uplevel 1 [list {*}$test $lowest]]}]
    if {!$passes_high} {
        return -code error -errorcode {HCG BRACKET} "$label: the bracket holds no pass (fails at [format %.5f $highest] ns)"
    }
    if {$passes_low} {
        return -code error -errorcode {HCG BRACKET} "$label: the bracket holds no fail (passes at [format %.5f $lowest] ns)"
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

# Hold and setup of one D edge from shared trials. test, a command prefix
# run in the caller's frame, takes u (D's midpoint less GATE's, in ns) and
# returns an outcome of edge_trial; target is the arrival limit, in ns
# after D's midpoint. The write boundary is bracketed around guess, width
# ns on each side, widening outward, within limit of zero, and setup_guess,
# if given, is the u of the first setup trial below it. Returns the
# hold (least u that keeps the old value) and the setup (least -u whose
# new value is stored in time), each the passing end of a pass and fail
# pair at most resolution apart, and the number of trials.
proc char::latch::edge_search {label value test guess width limit target {setup_guess ""}} {
    variable resolution
    # a bracket counts as closed within a rounding error of the resolution
    set closed [expr {$resolution * (1 + 1e-9)}]
    set trials [dict create]

    # the write boundary, with the old value kept above it
    set low [expr {max(-$limit, $guess - $width)}]
    set high [expr {min($limit, $guess + $width)}]
    foreach u [list $low $high] {
        dict set trials $u [checked $label [uplevel 1 [list {*}$test $u]]]
    }
    while {[verdict hold $value [dict get $trials $low]]} {
        if {$low <= -$limit} {
            return -code error -errorcode {HCG BRACKET} "$label: the old value is kept at every offset down to [format %.5f $low] ns"
        }
        set width [expr {2 * $width}]
        set high $low
        set low [expr {max(-$limit, $high - $width)}]
        dict set trials $low [checked $label [uplevel 1 [list {*}$test $low]]]
    }
    while {![verdict hold $value [dict get $trials $high]]} {
        if {$high >= $limit} {
            return -code error -errorcode {HCG BRACKET} "$label: the old value is lost at every offset up to [format %.5f $high] ns"
        }
        set width [expr {2 * $width}]
        set low $high
        set high [expr {min($limit, $low + $width)}]
        dict set trials $high [checked $label [uplevel 1 [list {*}$test $high]]]
    }
    while {$high - $low > $closed} {
        set middle [expr {($low + $high) / 2.0}]
        dict set trials $middle [checked $label [uplevel 1 [list {*}$test $middle]]]
        if {[verdict hold $value [dict get $trials $middle]]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set hold $high
    set boundary [expr {($low + $high) / 2.0}]

    # setup, below the boundary: the greatest u that passes, with a fail
    # at most resolution above it. Until a trial passes, trials step down
    # from the lowest; then regula falsi on Q's arrival against ln(boundary
    # - u), where the write's slowing near the boundary is close to a line,
    # narrows the bracket, and once its estimates settle two trials
    # straddle the last one.
    set kept ""
    set scale [dict create pass 1.0 fail 1.0]
    set estimate ""
    while {1} {
        lassign [setup_bracket $value $trials] passing failing
        if {$passing ne "" && $failing - $passing <= $closed} {
            break
        }
        if {$passing eq ""} {
            set lowest [tcl::mathfunc::min {*}[dict keys $trials]]
            set floor [expr {$lowest - 4.0 * max($width, $boundary - $lowest)}]
            set root [arrival_root $trials $boundary $target]
            if {$setup_guess ne "" && $setup_guess < $lowest} {
                set next [expr {max(-$limit, $setup_guess - $resolution)}]
                set setup_guess ""
            } elseif {$root ne "" && $root < $lowest - $resolution} {
                # a little beyond the root, to land on the passing side
                set next [expr {max($floor, $root - max($resolution, 0.25 * ($lowest - $root)))}]
            } else {
                set next [expr {$lowest - max($width, $boundary - $lowest)}]
            }
            if {$next <= -$limit} {
                return -code error -errorcode {HCG BRACKET} "$label: no setup passes down to [format %.5f $next] ns"
            }
            dict set trials $next [checked $label [uplevel 1 [list {*}$test $next]]]
            continue
        }
        set late [dict get $trials $failing crossing]
        set early [dict get $trials $passing crossing]
        if {$late eq "" || $early eq "" || $late <= $early} {
            set next [expr {($passing + $failing) / 2.0}]
            set estimate ""
        } else {
            set x_pass [expr {log($boundary - $passing)}]
            set x_fail [expr {log($boundary - $failing)}]
            set f_pass [expr {($early - $target) * [dict get $scale pass]}]
            set f_fail [expr {($late - $target) * [dict get $scale fail]}]
            set x [expr {$f_fail == $f_pass ? ($x_pass + $x_fail) / 2.0 : $x_pass - $f_pass * ($x_fail - $x_pass) / ($f_fail - $f_pass)}]
            set root [expr {$boundary - exp($x)}]
            set settled [expr {$estimate ne "" && abs($root - $estimate) < $resolution / 4.0}]
            set estimate $root
            if {$settled && $failing - $passing > 2 * $resolution} {
                # a root outside the bracket places neither, and the step
                # below is taken instead
                set placed 0
                foreach next [list [expr {$root - $resolution / 2.0}] [expr {$root + $resolution / 2.0}]] {
                    if {$next > $passing && $next < $failing} {
                        dict set trials $next [checked $label [uplevel 1 [list {*}$test $next]]]
                        incr placed
                    }
                }
                if {$placed} {
                    continue
                }
            }
            set margin [expr {min($resolution / 2.0, ($failing - $passing) / 4.0)}]
            set next [expr {min($failing - $margin, max($passing + $margin, $root))}]
        }
        dict set trials $next [checked $label [uplevel 1 [list {*}$test $next]]]
        # Illinois: an end kept twice in a row weighs half as much
        set side [expr {[verdict setup $value [dict get $trials $next]] ? "pass" : "fail"}]
        set other [expr {$side eq "pass" ? "fail" : "pass"}]
        dict set scale $side 1.0
        if {$kept eq $other} {
            dict set scale $other [expr {[dict get $scale $other] / 2.0}]
        }
        set kept $other
    }
    return [list $hold [expr {-$passing}] [dict size $trials]]
}

# An outcome of a trial as edge_trial gives it; any other fails the search
proc char::latch::checked {label outcome} {
    if {[catch {dict size $outcome}] || [lsort [dict keys $outcome]] ne {arrived crossing stored}
        || [dict get $outcome stored] ni {0 1 ""} || [dict get $outcome arrived] ni {0 1}
        || ([dict get $outcome crossing] ne "" && ![string is double -strict [dict get $outcome crossing]])} {
        error "$label: a trial gave no stored value, arrival and crossing: $outcome"
    }
    return $outcome
}

# The setup bracket of a set of trials, in u: the greatest passing u, or ""
# if none passes, and the least failing u above it
proc char::latch::setup_bracket {value trials} {
    set passing ""
    foreach u [lsort -real [dict keys $trials]] {
        if {[verdict setup $value [dict get $trials $u]]} {
            set passing $u
        }
    }
    set failing ""
    foreach u [lsort -real -decreasing [dict keys $trials]] {
        if {($passing eq "" || $u > $passing) && ![verdict setup $value [dict get $trials $u]]} {
            set failing $u
        }
    }
    return [list $passing $failing]
}

# Where Q's arrival d (ns after D) reaches target, on the line through
# (ln(boundary - u), d) of the two writing trials whose arrivals lie
# nearest it, preferring one on each side; "" without two such trials
proc char::latch::arrival_root {trials boundary target} {
    set points {}
    dict for {u outcome} $trials {
        set crossing [dict get $outcome crossing]
        if {$crossing ne "" && $u < $boundary} {
            lappend points [list $u $crossing [expr {abs($crossing - $target)}]]
        }
    }
    if {[llength $points] < 2} {
        return ""
    }
    set early [lsort -real -index 2 [lmap point $points {expr {[lindex $point 1] <= $target ? $point : [continue]}}]]
    set late [lsort -real -index 2 [lmap point $points {expr {[lindex $point 1] > $target ? $point : [continue]}}]]
    if {[llength $early] && [llength $late]} {
        set pair [list [lindex $early 0] [lindex $late 0]]
    } else {
        set pair [lrange [lsort -real -index 2 $points] 0 1]
    }
    lassign $pair first second
    lassign $first u1 d1
    lassign $second u2 d2
    if {$d1 == $d2} {
        return ""
    }
    set x1 [expr {log($boundary - $u1)}]
    set x2 [expr {log($boundary - $u2)}]
    set x [expr {$x1 + ($target - $d1) * ($x2 - $x1) / ($d2 - $d1)}]
    # far outside the trials' own range the line means little
    if {$x > 5.0} {
        return ""
    }
    return [expr {$boundary - exp($x)}]
}

# Unconstrained D to Q delay with GATE open, for the arrival test, at a
# 1 ps step: at the trials' 2 ps it came out up to 0.07 ps longer and moved
# a setup by 0.6 ps (finding R47)
proc char::latch::transparent_delay {sessionName description vdd value data_slew load} {
    upvar 1 $sessionName session
    variable lead_ns
    set sequence [dict create gate_start 1 gate_edges {} data_start [expr {1 - $value}] \
        data_edges [list [list $lead_ns $value]]]
    set parameters [trial $description $vdd 0.01 $data_slew $sequence]
    dict set parameters cload ${load}p
    set half [expr {$vdd / 2}]
    set direction [expr {$value ? "rise" : "fall"}]
    set values [char::transient session "transparent delay" $parameters [expr {$lead_ns + 3.0 + 2 * [char::options::ramp $data_slew]}] \
        [list "meas tran delay trig v(D) val=$half $direction=1 targ v(Q) val=$half $direction=1"] 1]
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
    variable lead_ns
    # store the old value, close, move D, then pulse GATE once D's own
    # stage has long settled
    set ramp [char::options::ramp $gate_slew]
    set first_close [expr {$lead_ns + $ramp / 2.0}]
    set move [expr {$first_close + $ramp / 2.0 + 0.05}]
    set open [expr {$move + 0.5 + $ramp / 2.0}]
    set close [expr {$open + $width}]
    set sequence [dict create gate_start 1 \
        gate_edges [list [list [start_for $first_close $gate_slew] 0] [list [start_for $open $gate_slew] 1] [list [start_for $close $gate_slew] 0]] \
        data_start [expr {1 - $value}] data_edges [list [list $move $value]]]
    set parameters [trial $description $vdd $gate_slew 0.01 $sequence]
    set read [expr {$close + $hold_ns}]
    variable trial_step_ps
    set values [char::transient session "pulse trial" $parameters [expr {$read + 0.05}] [list "meas tran stored find v(Q) at=[ns $read]"] $trial_step_ps]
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
        $pin Q $vdd $load rise $triggers [list $high $low] [char::settle_guess $load 1 $needed] $char::options::latch_step_ps]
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
        [char::settle_guess $load 1 $needed] [list char::latch::holds $label $vdd $stored] $char::options::latch_step_ps] values windows needs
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

# A first guess at the write boundary of grid point (row, column), from the
# boundaries found before it row by row, and the half-width of its bracket;
# none for the first point
proc char::latch::predict {found row column} {
    variable widths
    variable constraint_slews
    set count [llength $constraint_slews]
    set at [list apply {{found count row column} {lindex $found [expr {$row * $count + $column}]}} $found $count]
    lassign $widths both line one
    if {$row > 0 && $column > 0} {
        return [list [expr {[{*}$at $row [expr {$column - 1}]] + [{*}$at [expr {$row - 1}] $column] - [{*}$at [expr {$row - 1}] [expr {$column - 1}]]}] $both]
    }
    if {$column >= 2} {
        return [list [expr {2 * [{*}$at 0 [expr {$column - 1}]] - [{*}$at 0 [expr {$column - 2}]]}] $line]
    }
    if {$row >= 2} {
        # GATE's ramp moves the boundary about in proportion to its length
        lassign [lrange $constraint_slews [expr {$row - 2}] $row] first second third
        set previous [{*}$at [expr {$row - 1}] 0]
        return [list [expr {$previous + ($previous - [{*}$at [expr {$row - 2}] 0]) * ($third - $second) / ($second - $first)}] $line]
    }
    if {$row + $column == 1} {
        return [list [{*}$at 0 0] $one]
    }
    return {}
}

# Setup and hold tables of D moving to value, GATE's slew by D's, at the
# least load: a combined search at each point, and the number of trials
proc char::latch::constraints {sessionName description vdd value} {
    upvar 1 $sessionName session
    variable constraint_slews
    variable reach
    variable arrival_margin
    variable first_lead
    variable widths
    set cell [dict get $description cell]
    set load [lindex $char::options::loads 0]
    set references [dict create]
    set setup {}
    set hold {}
    set count 0
    set row 0
    foreach gate_slew $constraint_slews {
        set column 0
        foreach data_slew $constraint_slews {
            if {![dict exists $references $data_slew]} {
                dict set references $data_slew [transparent_delay session $description $vdd $value $data_slew $load]
            }
            set reference [dict get $references $data_slew]
            set limit [expr {$reach + [char::options::ramp $gate_slew] + [char::options::ramp $data_slew]}]
            lassign [predict $hold $row $column] guess width
            if {$guess eq ""} {
                # the first point: D must lead GATE's fall by about half
                # its own delay to be written
                set guess [expr {-$first_lead * $reference}]
                set width [lindex $widths end]
            }
            set setup_guess [lindex [predict [lmap found $setup {expr {-$found}}] $row $column] 0]
            set label "$cell setup and hold of D [expr {$value ? {rising} : {falling}}] at GATE slew $gate_slew ns and D slew $data_slew ns"
            set test [list edge_trial session $description $vdd $value $gate_slew $data_slew $reference $load]
            lassign [edge_search $label $value $test $guess $width $limit [expr {(1 + $arrival_margin) * $reference}] $setup_guess] \
                found_hold found_setup trials
            lappend hold $found_hold
            lappend setup $found_setup
            incr count $trials
            incr column
        }
        incr row
    }
    return [list $setup $hold $count]
}

# Least GATE pulse at each constraint slew, the wider of writing a 1 and a 0
proc char::latch::pulse_widths {sessionName description vdd} {
    upvar 1 $sessionName session
    variable constraint_slews
    variable reach
    variable near
    set widths {}
    foreach gate_slew $constraint_slews {
        set ramp [char::options::ramp $gate_slew]
        set widest 0.0
        foreach value {1 0} {
            set label "[dict get $description cell] GATE pulse at slew $gate_slew ns"
            set test [list pulse_trial session $description $vdd $value $gate_slew]
            if {[pulse_trial session $description $vdd $value $gate_slew $ramp]} {
                set width $ramp
            } else {
                # a narrow bracket first, then the whole reach
                try {
                    set width [search $label $ramp [expr {$ramp + $near}] $test 1]
                } trap {HCG BRACKET} {} {
                    set width [search $label [expr {$ramp + $near}] [expr {$ramp + $reach}] $test 1]
                }
            }
            set widest [expr {max($widest, $width)}]
        }
        lappend widths $widest
    }
    return $widths
}

# The figures of one part of a job, as pairs of a path in the result and
# its value
proc char::latch::part {name sessionName description vdd} {
    upvar 1 $sessionName session
    variable parts
    set loads $char::options::loads
    switch -- $name {
        arcs {
            set operating [operating_points session $description $vdd]
            set rests [rests $operating {{D 0 GATE 1 Q 0} {D 1 GATE 1 Q 1}}]
            set entries [list leakage [dict map {state figures} $operating {dict get $figures leakage}]]
            foreach pin {D GATE} procedure {data_point gate_point} {
                lappend entries [list arcs $pin] [char::table $loads [list $procedure session $description $vdd $rests]]
            }
            foreach stored {0 1} {
                lappend entries [list opaque $stored] [char::table [lrange $loads 0 0] [list opaque_point session $description $vdd $operating $stored]]
            }
            return $entries
        }
        rise - fall {
            set value [expr {$name eq "rise"}]
            lassign [constraints session $description $vdd $value] setup hold
            set entries [list [list constraints setup $value] $setup [list constraints hold $value] $hold]
            if {$name eq "fall"} {
                lappend entries pulse [pulse_widths session $description $vdd]
            }
            return $entries
        }
    }
    error "[dict get $description cell]: no part $name of a latch job (one of $parts)"
}

# The paths of a whole result, in the order it is written
proc char::latch::result_paths {} {
    return {leakage {arcs D} {arcs GATE} {opaque 0} {opaque 1} {constraints setup 1} {constraints setup 0} {constraints hold 1} {constraints hold 0} pulse}
}

# One job: the named parts (all of them by default) in one session. A whole
# job writes its result; a job of some parts writes them beside the result's
# header, for merge.
proc char::latch::job {cell corner_name netlist result_path {names ""}} {
    variable storage
    variable constraint_slews
    variable parts
    if {$names eq ""} {
        set names $parts
    }
    foreach name $names {
        if {$name ni $parts} {
            error "$cell: no part $name of a latch job (one of $parts)"
        }
    }
    set description [char::description $cell {D GATE} Q "D" 1]
    set corner [char::corners::find $corner_name]
    set vdd [dict get $corner vdd]
    set folder [file dirname [file normalize $result_path]]
    file mkdir $folder
    set deck [file join $folder [file rootname [file tail $result_path]].sp]
    write_deck $deck $description $corner $netlist $storage
    set session [char::session::start $deck]
    set entries {}
    foreach name $names {
        lappend entries {*}[part $name session $description $vdd]
    }
    char::session::close_session $session

    set header [dict create cell $cell corner $corner kind latch description $description \
        thresholds [list $char::options::delay_threshold $char::options::slew_low $char::options::slew_high] \
        slews $char::options::slews loads $char::options::loads constraint_slews $constraint_slews]
    if {[lsort $names] eq [lsort $parts]} {
        set output [assemble $header $entries]
    } else {
        set output [dict create header $header parts $names entries $entries]
    }
    set handle [open $result_path w]
    puts $handle $output
    close $handle
}

# A whole result from its header and the entries of every part; a path
# missing or given twice fails
proc char::latch::assemble {header entries} {
    set found [dict create]
    foreach {path value} $entries {
        if {[dict exists $found $path]} {
            error "[dict get $header cell]: $path is given twice"
        }
        dict set found $path $value
    }
    set result $header
    foreach path [result_paths] {
        if {![dict exists $found $path]} {
            error "[dict get $header cell]: no part gives $path"
        }
        dict set result {*}$path [dict get $found $path]
        dict unset found $path
    }
    if {[dict size $found]} {
        error "[dict get $header cell]: no result holds [join [dict keys $found] {, }]"
    }
    return $result
}

# The result of a job from the files of its parts, which must share one
# header
proc char::latch::merge {result_path args} {
    if {![llength $args]} {
        error "no part to merge into $result_path"
    }
    set header ""
    set entries {}
    foreach path $args {
        set part [char::read_text $path "no part result"]
        if {[catch {dict get $part header} this] || [catch {dict get $part entries} more]} {
            error "$path is no part of a latch job"
        }
        if {$header eq ""} {
            set header $this
        } elseif {$this ne $header} {
            error "$path belongs to another cell, corner or grid than [lindex $args 0]"
        }
        lappend entries {*}$more
    }
    set result [assemble $header $entries]
    set handle [open $result_path w]
    puts $handle $result
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "merge" && [llength $argv] >= 3} {
        set command [list char::latch::merge {*}[lrange $argv 1 end]]
    } elseif {[llength $argv] == 4 || [llength $argv] == 5} {
        set command [list char::latch::job {*}$argv]
    } else {
        puts stderr "usage: tclsh characterise/latch.tcl CELL CORNER NETLIST RESULT \[PART\]\n       tclsh characterise/latch.tcl merge RESULT PART_RESULT..."
        exit 2
    }
    if {[catch {{*}$command} message]} {
        puts stderr "characterise: $message"
        exit 1
    }
}
