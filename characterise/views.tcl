# Verilog models and one-page datasheets, written from the Liberty files
#
#   tclsh characterise/views.tcl verilog CELL TT.lib OUT.v
#   tclsh characterise/views.tcl datasheet CELL TT.lib SS.lib OUT.md

source [file join [file dirname [file normalize [info script]]] cell.tcl]
source [file join $char::root characterise options.tcl]
source [file join $char::root characterise libread.tcl]

namespace eval char::views {
    # the stated point: the second input slew, and a load of four hcg_inv_1 inputs
    variable slew_index 1
    variable fanout 4
    variable kit_lib_folder [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
}

proc char::views::point {lib} {
    variable slew_index
    variable fanout
    set inverter [char::libread::cell $lib hcg_inv_1]
    set load [expr {$fanout * [dict get $inverter pins A]}]
    return [list [lindex $char::options::slews $slew_index] $load]
}

proc char::views::verilog_expression {function} {
    return [string map {! ~} $function]
}

proc char::views::verilog {cell lib path} {
    set lines [list "// $cell, written by characterise/views.tcl from [file tail $lib]" \
        "`timescale 1ns / 1ps" "`celldefine"]
    if {[string match hcg_dlxtp_* $cell]} {
        lassign [point $lib] slew load
        set tables [char::libread::cell $lib $cell]
        set figures [latch_figures $tables $slew $load]
        lappend lines "module $cell (" "    Q," "    D," "    GATE" \
            "`ifdef USE_POWER_PINS" "    , VPWR, VGND, VPB, VNB" "`endif" ");" \
            "    output Q;" "    input D;" "    input GATE;" \
            "`ifdef USE_POWER_PINS" "    inout VPWR, VGND, VPB, VNB;" "`endif" "    reg stored;" "" \
            "    // transparent while GATE is high" \
            "    always @(GATE or D)" "        if (GATE)" "            stored <= D;" \
            "    assign Q = stored;" "" \
            "    // delays of the Liberty at an input slew of $slew ns and a load of [format %.5f $load] pF," \
            "    // setup, hold and width at the same GATE and D slews" \
            "    specify" \
            [format "        (D => Q) = (%.4f, %.4f);" [dict get $figures D cell_rise] [dict get $figures D cell_fall]] \
            [format "        (posedge GATE => (Q +: D)) = (%.4f, %.4f);" [dict get $figures GATE cell_rise] [dict get $figures GATE cell_fall]] \
            [format "        \$setup(D, negedge GATE, %.4f);" [dict get $figures setup]] \
            [format "        \$hold(negedge GATE, D, %.4f);" [dict get $figures hold]] \
            [format "        \$width(posedge GATE, %.4f);" [dict get $figures width]] \
            "    endspecify" "endmodule"
    } elseif {[string match hcg_tap_* $cell]} {
        lappend lines "module $cell (" "`ifdef USE_POWER_PINS" "    VPWR," "    VGND" "`endif" ");" \
            "`ifdef USE_POWER_PINS" "    inout VPWR;" "    inout VGND;" "`endif" "endmodule"
    } else {
        set description [char::describe $cell]
        set output [dict get $description output]
        set inputs [dict get $description inputs]
        lassign [point $lib] slew load
        set tables [char::libread::cell $lib $cell]
        lappend lines "module $cell (" "    $output," "    [join $inputs ",\n    "]" \
            "`ifdef USE_POWER_PINS" "    , VPWR, VGND, VPB, VNB" "`endif" ");" \
            "    output $output;"
        foreach pin $inputs {
            lappend lines "    input $pin;"
        }
        lappend lines "`ifdef USE_POWER_PINS" "    inout VPWR, VGND, VPB, VNB;" "`endif" \
            "" "    assign $output = [verilog_expression [dict get $description function]];" "" \
            "    // delays of the Liberty at an input slew of $slew ns and a load of [format %.5f $load] pF" \
            "    specify"
        foreach pin $inputs {
            set rise [char::libread::lookup [dict get $tables arcs $pin cell_rise] $slew $load]
            set fall [char::libread::lookup [dict get $tables arcs $pin cell_fall] $slew $load]
            lappend lines [format "        (%s => %s) = (%.4f, %.4f);" $pin $output $rise $fall]
        }
        lappend lines "    endspecify" "endmodule"
    }
    lappend lines "`endcelldefine"
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
}

# A latch's figures at one point, in ns: delays of both arcs, and the
# larger of the rise and fall constraints
proc char::views::latch_figures {tables slew load} {
    set figures [dict create]
    foreach pin {D GATE} {
        foreach name {cell_rise cell_fall rise_transition fall_transition} {
            dict set figures $pin $name [char::libread::lookup [dict get $tables arcs $pin $name] $slew $load]
        }
        dict set figures $pin energy [expr {[char::libread::lookup [dict get $tables arcs $pin rise_power] $slew $load] + \
            [char::libread::lookup [dict get $tables arcs $pin fall_power] $slew $load]}]
    }
    foreach {kind type} {setup setup_falling hold hold_falling} {
        set worst ""
        foreach edge {rise_constraint fall_constraint} {
            set value [char::libread::lookup [dict get $tables constraints D $type $edge] $slew $slew]
            if {$worst eq "" || $value > $worst} {
                set worst $value
            }
        }
        dict set figures $kind $worst
    }
    dict set figures width [char::libread::lookup [dict get $tables constraints GATE min_pulse_width rise_constraint] $slew 0]
    return $figures
}

# Figures of one cell in one Liberty at the stated point: per input, delay
# and slew of both output edges, the energy of a rise and a fall, and the
# input capacitance
proc char::views::figures {lib cell slew load} {
    set tables [char::libread::cell $lib $cell]
    set result [dict create area [dict get $tables area]]
    dict for {pin arcs} [dict get $tables arcs] {
        set row [dict create capacitance [expr {[dict get $tables pins $pin] * 1000}]]
        foreach name {cell_rise cell_fall rise_transition fall_transition} {
            dict set row $name [expr {[char::libread::lookup [dict get $arcs $name] $slew $load] * 1000}]
        }
        dict set row energy [expr {([char::libread::lookup [dict get $arcs rise_power] $slew $load] + \
            [char::libread::lookup [dict get $arcs fall_power] $slew $load]) * 1000}]
        dict set result pins $pin $row
    }
    return $result
}

proc char::views::kit_name {cell} {
    return "sky130_fd_sc_hd__[string range $cell 4 end]"
}

proc char::views::latch_datasheet {cell tt ss path} {
    variable kit_lib_folder
    set kit [kit_name $cell]
    lassign [point $tt] slew load
    set lines [list "<!-- $cell, written by characterise/views.tcl from [file tail $tt] and [file tail $ss] -->" \
        "# $cell" "" \
        "$cell is a DICE latch, transparent while GATE is high (Q = D). Its counterpart in the kit is $kit, which is not hardened." "" \
        "| Pin | Direction |" "| --- | --- |" "| D | input |" "| GATE | input, enable |" "| Q | output |" \
        "| VPWR, VGND, VPB, VNB | supply and bodies |" ""]
    set ours [char::libread::cell $tt $cell]
    set theirs [char::libread::cell [file join $kit_lib_folder sky130_fd_sc_hd__tt_025C_1v80.lib] $kit]
    lappend lines [format "Area: %.3f um2 (the kit's cell: %.3f um2)." [dict get $ours area] [dict get $theirs area]] ""
    lappend lines [format "Figures at an input slew of %s ns and a load of %.2f fF (four hcg_inv_1 inputs), constraints at GATE and D slews of %s ns. Delays run from 50 %% to 50 %%; our slews from 10 %% to 90 %% and the kit's from 20 %% to 80 %%. Setup and hold are the larger of D rising and D falling; energy is the internal energy of one rising and one falling Q." $slew [expr {$load * 1000}] $slew] ""
    lappend lines "| Corner | Cell | D to Q rise (ps) | D to Q fall (ps) | GATE to Q rise (ps) | GATE to Q fall (ps) | Setup (ps) | Hold (ps) | Least GATE pulse (ps) | Energy, D arc (fJ) | D capacitance (fF) | GATE capacitance (fF) |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    foreach {corner ours_lib kit_file} [list tt_025C_1v80 $tt sky130_fd_sc_hd__tt_025C_1v80.lib ss_100C_1v60 $ss sky130_fd_sc_hd__ss_100C_1v60.lib] {
        foreach {name lib} [list $cell $ours_lib $kit [file join $kit_lib_folder $kit_file]] {
            set tables [char::libread::cell $lib $name]
            set figures [latch_figures $tables $slew $load]
            lappend lines [format "| %s | %s | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f | %.2f | %.2f | %.2f |" $corner $name \
                [expr {[dict get $figures D cell_rise] * 1000}] [expr {[dict get $figures D cell_fall] * 1000}] \
                [expr {[dict get $figures GATE cell_rise] * 1000}] [expr {[dict get $figures GATE cell_fall] * 1000}] \
                [expr {[dict get $figures setup] * 1000}] [expr {[dict get $figures hold] * 1000}] \
                [expr {[dict get $figures width] * 1000}] [expr {[dict get $figures D energy] * 1000}] \
                [expr {[dict get $tables pins D] * 1000}] [expr {[dict get $tables pins GATE] * 1000}]]
        }
    }
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
}

proc char::views::datasheet {cell tt ss path} {
    variable kit_lib_folder
    if {[string match hcg_dlxtp_* $cell]} {
        return [latch_datasheet $cell $tt $ss $path]
    }
    set description [char::describe $cell]
    set kit [kit_name $cell]
    lassign [point $tt] slew load
    set lines [list "<!-- $cell, written by characterise/views.tcl from [file tail $tt] and [file tail $ss] -->" \
        "# $cell" "" \
        "$cell computes [dict get $description output] = [dict get $description function]. Its counterpart in the kit is $kit." ""]
    lappend lines "| Pin | Direction |" "| --- | --- |"
    foreach pin [dict get $description inputs] {
        lappend lines "| $pin | input |"
    }
    lappend lines "| [dict get $description output] | output |" "| VPWR, VGND, VPB, VNB | supply and bodies |" ""

    set ours_tt [figures $tt $cell $slew $load]
    set kit_tt [figures [file join $kit_lib_folder sky130_fd_sc_hd__tt_025C_1v80.lib] $kit $slew $load]
    lappend lines [format "Area: %.3f um2 (the kit's cell: %.3f um2)." [dict get $ours_tt area] [dict get $kit_tt area]] ""
    lappend lines [format "Figures at an input slew of %s ns and a load of %.2f fF (four hcg_inv_1 inputs). Delays run from 50 %% to 50 %%. Our slews run from 10 %% to 90 %% and the kit's from 20 %% to 80 %%, so the same slew value is a somewhat steeper ramp in the kit's tables. Energy is the internal energy of one rising and one falling output, input capacitance the mean of rise and fall." $slew [expr {$load * 1000}]] ""
    lappend lines "| Corner | Cell | Pin | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) | Input capacitance (fF) |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    foreach {corner ours kit_file} [list tt_025C_1v80 $tt sky130_fd_sc_hd__tt_025C_1v80.lib ss_100C_1v60 $ss sky130_fd_sc_hd__ss_100C_1v60.lib] {
        set ours_figures [figures $ours $cell $slew $load]
        set kit_figures [figures [file join $kit_lib_folder $kit_file] $kit $slew $load]
        foreach {name figures} [list $cell $ours_figures $kit $kit_figures] {
            dict for {pin row} [dict get $figures pins] {
                lappend lines [format "| %s | %s | %s | %.1f | %.1f | %.1f | %.1f | %.2f | %.2f |" $corner $name $pin \
                    [dict get $row cell_rise] [dict get $row cell_fall] [dict get $row rise_transition] \
                    [dict get $row fall_transition] [dict get $row energy] [dict get $row capacitance]]
            }
        }
    }
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh characterise/views.tcl verilog CELL TT.lib OUT.v | datasheet CELL TT.lib SS.lib OUT.md"
    set kind [lindex $argv 0]
    if {!($kind eq "verilog" && [llength $argv] == 4) && !($kind eq "datasheet" && [llength $argv] == 5)} {
        puts stderr $usage
        exit 2
    }
    if {[catch {char::views::$kind {*}[lrange $argv 1 end]} message]} {
        puts stderr "characterise: $message"
        exit 1
    }
}
