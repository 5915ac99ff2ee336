# Kit cells through our characteriser at tt, beside the kit's own Liberty.
#
# Every point is run with the kit's slew thresholds and on the kit cell's own
# table index, so the two tables can be compared point for point. Our tables
# are reduced to the slowest side state of each input, as our Liberty is.
#
#   tclsh studies/kit_compare/compare.tcl

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root characterise job.tcl]
source [file join $root characterise libread.tcl]
source [file join $root characterise liberty.tcl]

namespace eval compare {
    variable corner tt_025C_1v80
    variable folder [file join $::root build kit_compare]
    variable kinds {cell_rise {rise delay} cell_fall {fall delay} rise_transition {rise slew} fall_transition {fall slew}}
    variable cells {
        sky130_fd_sc_hd__inv_1  {A}     Y {!A}
        sky130_fd_sc_hd__maj3_1 {A B C} X {(A&B)|(B&C)|(C&A)}
    }
}

proc compare::number {value what} {
    if {![string is double -strict $value]} {
        error "$what is not a number: '$value'"
    }
    return $value
}

proc compare::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {!$count} {
        error "median of no values"
    }
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

# Median of the signed differences, median and largest of their magnitudes,
# and where the largest is
proc compare::summary {differences} {
    set signed [lmap entry $differences {lindex $entry 0}]
    set largest [lindex [lsort -real -decreasing -index 0 [lmap entry $differences {
        lreplace $entry 0 0 [expr {abs([lindex $entry 0])}]
    }]] 0]
    return [list [median $signed] [median [lmap value $signed {expr {abs($value)}}]] {*}$largest]
}

proc compare::summary_line {label differences} {
    lassign [summary $differences] median magnitude largest pin slew load
    return [format "%-16s %9.2f %10.2f %11.2f   %-4s %9.4f %9.5f" \
        $label [expr {100 * $median}] [expr {100 * $magnitude}] [expr {100 * $largest}] $pin $slew $load]
}

# rise_capacitance and fall_capacitance of the kit's input pins, which
# libread does not keep
proc compare::kit_pin_capacitances {library cell} {
    set body [char::libread::parse [string range [char::libread::cell_text $library $cell] 1 end]]
    set found [dict create]
    foreach pin [char::libread::groups $body pin] {
        set items [lindex $pin 3]
        if {[char::libread::attribute $items direction] ne "input"} {
            continue
        }
        dict set found [lindex $pin 2 0] [list \
            [char::libread::attribute $items capacitance] \
            [char::libread::attribute $items rise_capacitance] \
            [char::libread::attribute $items fall_capacitance]]
    }
    return $found
}

proc compare::cell {library cell inputs output function} {
    variable corner
    variable folder
    variable kinds

    # kit tables
    set netlist [file join $folder extracted $cell.spice]
    if {![file readable $netlist]} {
        error "$cell: no extracted netlist at $netlist"
    }
    set kit [char::libread::cell $library $cell]
    foreach pin $inputs {
        foreach kind [dict keys $kinds] {
            if {![dict exists $kit arcs $pin $kind]} {
                error "$cell: the kit Liberty has no $kind related to pin $pin"
            }
        }
    }
    set index [dict get $kit arcs [lindex $inputs 0] cell_rise]

    # our run on the kit grid
    set char::options::slew_low 0.2
    set char::options::slew_high 0.8
    set char::options::slews [dict get $index slews]
    set char::options::loads [dict get $index loads]
    set description [char::description $cell $inputs $output $function 1]
    set path [file join $folder $cell.tcl]
    file delete $path
    char::run $description $corner $netlist $path
    if {![file readable $path]} {
        error "$cell: char::run wrote no results at $path"
    }
    set handle [open $path r]
    set result [read $handle]
    close $handle
    set slews [dict get $result slews]
    set loads [dict get $result loads]
    set points [expr {[llength $slews] * [llength $loads]}]
    if {$points != 49} {
        error "$cell: the kit grid has $points points, not 49"
    }

    puts "$cell at $corner, $points points a table, slew from 20 % to 80 %, slowest side state"
    puts [format "%-16s %9s %10s %11s   %-4s %9s %9s" table "median %" "median |%|" "largest |%|" pin "slew ns" "load pF"]

    # differences per table kind and over the cell
    set every {}
    dict for {kind measure} $kinds {
        lassign $measure direction key
        set differences {}
        foreach pin $inputs {
            set ours [char::liberty::worst [dict get $result tables] $pin $direction $key]
            if {[llength $ours] != $points} {
                error "$cell: pin $pin has [llength $ours] values of $direction $key, not $points"
            }
            set table [dict get $kit arcs $pin $kind]
            set position 0
            foreach slew $slews {
                foreach load $loads {
                    set value [number [lindex $ours $position] "$cell $kind of $pin at $slew ns, $load pF"]
                    set reference [number [char::libread::lookup $table $slew $load] "kit $cell $kind of $pin at $slew ns, $load pF"]
                    if {$reference == 0} {
                        error "kit $cell: $kind of $pin at $slew ns, $load pF is zero"
                    }
                    lappend differences [list [expr {($value - $reference) / $reference}] $pin $slew $load]
                    incr position
                }
            }
        }
        puts [summary_line $kind $differences]
        lappend every {*}$differences
    }
    puts [summary_line all $every]

    # input capacitance as our Liberty takes it
    set at [expr {$char::options::capacitance_slew * [llength $loads]}]
    set kit_pins [kit_pin_capacitances $library $cell]
    puts ""
    puts [format "input capacitance at slew %.4f ns and load %.5f pF" [lindex $slews $char::options::capacitance_slew] [lindex $loads 0]]
    puts [format "%-4s %9s %9s %9s %9s %9s %9s %12s" pin "ours fF" "kit fF" "rise fF" "kit rise" "fall fF" "kit fall" "difference %"]
    foreach pin $inputs {
        set rise 0.0
        set fall 0.0
        set arcs 0
        foreach table [dict get $result tables] {
            if {[dict get $table arc pin] ne $pin} {
                continue
            }
            set point [lindex [dict get $table points] $at]
            set rise [expr {max($rise, [number [dict get $point input_rise] "$cell input_rise of $pin"])}]
            set fall [expr {max($fall, [number [dict get $point input_fall] "$cell input_fall of $pin"])}]
            incr arcs
        }
        if {!$arcs || $rise <= 0 || $fall <= 0} {
            error "$cell: no input charge measured on pin $pin"
        }
        set ours [expr {($rise + $fall) / 2}]
        lassign [dict get $kit_pins $pin] capacitance kit_rise kit_fall
        set capacitance [number $capacitance "kit capacitance of $cell pin $pin"]
        puts [format "%-4s %9.3f %9.3f %9.3f %9.3f %9.3f %9.3f %12.2f" $pin \
            [expr {1000 * $ours}] [expr {1000 * $capacitance}] \
            [expr {1000 * $rise}] [expr {1000 * $kit_rise}] \
            [expr {1000 * $fall}] [expr {1000 * $kit_fall}] \
            [expr {100 * ($ours - $capacitance) / $capacitance}]]
    }
    puts ""
}

proc compare::main {} {
    variable cells
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT must name the folder that holds sky130A"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    foreach {cell inputs output function} $cells {
        cell $library $cell $inputs $output $function
    }
}

if {[catch {compare::main} message]} {
    puts stderr "kit_compare: $message"
    exit 1
}
