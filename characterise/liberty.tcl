# Liberty of one corner, from the results of the jobs of every cell
#
#   tclsh characterise/liberty.tcl CORNER OUT.lib RESULT...

source [file join [file dirname [file normalize [info script]]] cell.tcl]
source [file join $char::root characterise options.tcl]
source [file join $char::root characterise corners.tcl]

namespace eval char::liberty {}

proc char::liberty::number {value} {
    return [format %.7f $value]
}

proc char::liberty::quoted_list {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

# Per point, the largest value over every side state of one input
proc char::liberty::worst {tables pin direction key} {
    set worst {}
    foreach table $tables {
        if {[dict get $table arc pin] ne $pin} {
            continue
        }
        set index 0
        foreach point [dict get $table points] {
            set value [dict get $point $direction $key]
            if {$index >= [llength $worst]} {
                lappend worst $value
            } elseif {$value > [lindex $worst $index]} {
                lset worst $index $value
            }
            incr index
        }
    }
    if {![llength $worst]} {
        error "no table of pin $pin"
    }
    return $worst
}

proc char::liberty::table {indent name template slews loads values} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name (\"$template\") \{" \
        "$pad    index_1([quoted_list $slews]);" \
        "$pad    index_2([quoted_list $loads]);"]
    set rows {}
    set count [llength $loads]
    for {set row 0} {$row < [llength $slews]} {incr row} {
        lappend rows [quoted_list [lrange $values [expr {$row * $count}] [expr {($row + 1) * $count - 1}]]]
    }
    lappend lines "$pad    values([join $rows ", \\\n$pad        "]);" "$pad\}"
    return [join $lines "\n"]
}

proc char::liberty::when {state} {
    set terms {}
    dict for {pin level} $state {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

proc char::liberty::area {cell} {
    set lef [file join $char::root views lef $cell.lef]
    if {![file readable $lef]} {
        error "$cell: no LEF at $lef, so no area"
    }
    set handle [open $lef r]
    set text [read $handle]
    close $handle
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]} {
        error "$cell: $lef states no SIZE"
    }
    return [expr {$width * $height}]
}

proc char::liberty::pg_pins {} {
    return [join [list \
        "        pg_pin (\"VGND\") \{" \
        "            pg_type : \"primary_ground\";" \
        "            related_bias_pin : \"VNB\";" \
        "            voltage_name : \"VGND\";" \
        "        \}" \
        "        pg_pin (\"VNB\") \{" \
        "            pg_type : \"pwell\";" \
        "            physical_connection : \"device_layer\";" \
        "            voltage_name : \"VNB\";" \
        "        \}" \
        "        pg_pin (\"VPB\") \{" \
        "            pg_type : \"nwell\";" \
        "            physical_connection : \"device_layer\";" \
        "            voltage_name : \"VPB\";" \
        "        \}" \
        "        pg_pin (\"VPWR\") \{" \
        "            pg_type : \"primary_power\";" \
        "            related_bias_pin : \"VPB\";" \
        "            voltage_name : \"VPWR\";" \
        "        \}"] "\n"]
}

# Leakage of each state, the area and the mean leakage of a cell
proc char::liberty::leakage_lines {cell leakage} {
    set lines {}
    set total 0.0
    dict for {state value} $leakage {
        lappend lines "        leakage_power () \{" "            value : [number $value];" \
            "            when : \"[when $state]\";" "        \}"
        set total [expr {$total + $value}]
    }
    lappend lines "        area : [number [area $cell]];" \
        "        cell_leakage_power : [number [expr {$total / [dict size $leakage]}]];"
    return $lines
}

# One internal_power group of the output, from a pin's fall and rise energies
proc char::liberty::power_lines {pin slews loads fall rise} {
    return [list "            internal_power () \{" \
        [table 16 fall_power power_outputs_1 $slews $loads $fall] \
        "                related_pin : \"$pin\";" \
        [table 16 rise_power power_outputs_1 $slews $loads $rise] \
        "            \}"]
}

# One timing group of the output, from a pin's tables of delay and slew
proc char::liberty::timing_lines {pin sense type slews loads fall_delay rise_delay fall_slew rise_slew} {
    return [list "            timing () \{" \
        [table 16 cell_fall del_1_7_7 $slews $loads $fall_delay] \
        [table 16 cell_rise del_1_7_7 $slews $loads $rise_delay] \
        [table 16 fall_transition del_1_7_7 $slews $loads $fall_slew] \
        "                related_pin : \"$pin\";" \
        [table 16 rise_transition del_1_7_7 $slews $loads $rise_slew] \
        "                timing_sense : \"$sense\";" \
        "                timing_type : \"$type\";" \
        "            \}"]
}

proc char::liberty::cell {result} {
    set description [dict get $result description]
    set cell [dict get $description cell]
    set slews [dict get $result slews]
    set loads [dict get $result loads]
    set tables [dict get $result tables]
    set output [dict get $description output]
    set lines [list "    cell (\"$cell\") \{"]
    lappend lines {*}[leakage_lines $cell [dict get $result leakage]] [pg_pins]

    # inputs: capacitance as charge over swing, on one slew and the least load
    set at [expr {$char::options::capacitance_slew * [llength $loads]}]
    foreach pin [dict get $description inputs] {
        set rise 0.0
        set fall 0.0
        foreach table $tables {
            if {[dict get $table arc pin] eq $pin} {
                set point [lindex [dict get $table points] $at]
                set rise [expr {max($rise, [dict get $point input_rise])}]
                set fall [expr {max($fall, [dict get $point input_fall])}]
            }
        }
        lappend lines "        pin (\"$pin\") \{" \
            "            capacitance : [number [expr {($rise + $fall) / 2}]];" \
            "            direction : \"input\";" \
            "            fall_capacitance : [number $fall];" \
            "            max_transition : [number [lindex $slews end]];" \
            "            related_ground_pin : \"VGND\";" \
            "            related_power_pin : \"VPWR\";" \
            "            rise_capacitance : [number $rise];" \
            "        \}"
    }

    lappend lines "        pin (\"$output\") \{" \
        "            direction : \"output\";" \
        "            function : \"([dict get $description function])\";"
    foreach pin [dict get $description inputs] {
        lappend lines {*}[power_lines $pin $slews $loads [worst $tables $pin fall energy] [worst $tables $pin rise energy]]
    }
    lappend lines "            max_capacitance : [number [lindex $loads end]];" \
        "            related_ground_pin : \"VGND\";" \
        "            related_power_pin : \"VPWR\";"
    foreach pin [dict get $description inputs] {
        set senses [lsort -unique [lmap table $tables {
            expr {[dict get $table arc pin] eq $pin ? [dict get $table arc sense] : [continue]}
        }]]
        if {[llength $senses] != 1} {
            error "$cell: pin $pin is not unate ($senses)"
        }
        lappend lines {*}[timing_lines $pin [lindex $senses 0] combinational $slews $loads \
            [worst $tables $pin fall delay] [worst $tables $pin rise delay] \
            [worst $tables $pin fall slew] [worst $tables $pin rise slew]]
    }
    lappend lines "        \}" "    \}"
    return [join $lines "\n"]
}

# The latch: leakage by state, the latch group, setup and hold of D against
# GATE falling, the least GATE pulse, and the D and GATE arcs to Q
proc char::liberty::latch_cell {result} {
    set cell [dict get $result cell]
    set slews [dict get $result slews]
    set loads [dict get $result loads]
    set grid [dict get $result constraint_slews]
    set lines [list "    cell (\"$cell\") \{"]
    lappend lines {*}[leakage_lines $cell [dict get $result leakage]] \
        "        latch (\"IQ\",\"IQ_N\") \{" "            data_in : \"D\";" "            enable : \"GATE\";" "        \}" \
        [pg_pins]

    # pin capacitance from each pin's own arc, on one slew and the least load
    set at [expr {$char::options::capacitance_slew * [llength $loads]}]
    foreach pin {D GATE} {
        set point [lindex [dict get $result arcs $pin] $at]
        set rise [dict get $point input_rise]
        set fall [dict get $point input_fall]
        lappend lines "        pin (\"$pin\") \{" \
            "            capacitance : [number [expr {($rise + $fall) / 2}]];" \
            "            clock : \"[expr {$pin eq {GATE} ? {true} : {false}}]\";" \
            "            direction : \"input\";" \
            "            fall_capacitance : [number $fall];"
        if {$pin eq "D"} {
            lappend lines {*}[opaque_power_lines $slews [dict get $result opaque]]
        }
        lappend lines "            max_transition : [number [lindex $slews end]];" \
            "            related_ground_pin : \"VGND\";" \
            "            related_power_pin : \"VPWR\";" \
            "            rise_capacitance : [number $rise];"
        if {$pin eq "D"} {
            foreach kind {setup hold} {
                lappend lines "            timing () \{" \
                    [constraint 16 fall_constraint $grid [dict get $result constraints $kind 0]] \
                    "                related_pin : \"GATE\";" \
                    [constraint 16 rise_constraint $grid [dict get $result constraints $kind 1]] \
                    "                timing_type : \"${kind}_falling\";" \
                    "            \}"
            }
        } else {
            lappend lines "            timing () \{" \
                "                related_output_pin : \"Q\";" \
                "                related_pin : \"GATE\";" \
                "                rise_constraint (\"constraint_3_0_1\") \{" \
                "                    index_1([quoted_list $grid]);" \
                "                    values([quoted_list [dict get $result pulse]]);" \
                "                \}" \
                "                timing_type : \"min_pulse_width\";" \
                "            \}"
        }
        lappend lines "        \}"
    }

    lappend lines "        pin (\"Q\") \{" "            direction : \"output\";" "            function : \"IQ\";"
    foreach pin {GATE D} {
        set points [dict get $result arcs $pin]
        lappend lines {*}[power_lines $pin $slews $loads \
            [lmap point $points {dict get $point fall energy}] [lmap point $points {dict get $point rise energy}]]
    }
    lappend lines "            max_capacitance : [number [lindex $loads end]];" \
        "            related_ground_pin : \"VGND\";" \
        "            related_power_pin : \"VPWR\";"
    foreach pin {D GATE} sense {positive_unate non_unate} type {combinational rising_edge} {
        set points [dict get $result arcs $pin]
        lappend lines {*}[timing_lines $pin $sense $type $slews $loads \
            [lmap point $points {dict get $point fall delay}] [lmap point $points {dict get $point rise delay}] \
            [lmap point $points {dict get $point fall slew}] [lmap point $points {dict get $point rise slew}]]
    }
    lappend lines "        \}" "    \}"
    return [join $lines "\n"]
}

# D's own internal_power, from its edges while GATE is low: at each slew
# the larger energy of the two stored values
proc char::liberty::opaque_power_lines {slews opaque} {
    set lines [list "            internal_power () \{"]
    foreach direction {fall rise} {
        set values {}
        foreach one [dict get $opaque 0] other [dict get $opaque 1] {
            lappend values [expr {max([dict get $one $direction energy], [dict get $other $direction energy])}]
        }
        if {[llength $values] != [llength $slews]} {
            error "the D edges with GATE low hold [llength $values] points for [llength $slews] slews"
        }
        lappend lines "                ${direction}_power (\"power_inputs_1\") \{" \
            "                    index_1([quoted_list $slews]);" \
            "                    values([quoted_list $values]);" \
            "                \}"
    }
    lappend lines "            \}"
    return $lines
}

proc char::liberty::constraint {indent name grid values} {
    set pad [string repeat " " $indent]
    set count [llength $grid]
    set rows {}
    for {set row 0} {$row < $count} {incr row} {
        lappend rows [quoted_list [lrange $values [expr {$row * $count}] [expr {($row + 1) * $count - 1}]]]
    }
    return [join [list "$pad$name (\"vio_3_3_1\") \{" "$pad    index_1([quoted_list $grid]);" \
        "$pad    index_2([quoted_list $grid]);" "$pad    values([join $rows ", \\\n$pad        "]);" "$pad\}"] "\n"]
}

proc char::liberty::header {corner} {
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set index "1, 2, 3, 4, 5, 6, 7"
    set lines [list \
        "/* hcg15t at $name, written by characterise/liberty.tcl from ngspice runs on the extracted netlists */" \
        "library (\"hcg15t__$name\") \{" \
        "    comment : \"ngspice with the sky130A combined models, section [dict get $corner process]; .option $char::options::spice_options; largest step $char::options::largest_step_ps ps, $char::options::latch_step_ps ps for the latch; straight ramp input\";" \
        "    technology (\"cmos\");" \
        "    delay_model : \"table_lookup\";" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    current_unit : \"1mA\";" \
        "    leakage_power_unit : \"1nW\";" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    capacitive_load_unit (1.0000000000, \"pf\");" \
        "    default_cell_leakage_power : 0.0000000;" \
        "    default_fanout_load : 1.0000000;" \
        "    default_inout_pin_cap : 0.0000000;" \
        "    default_input_pin_cap : 0.0000000;" \
        "    default_output_pin_cap : 0.0000000;" \
        "    default_max_transition : 1.5000000;" \
        "    default_operating_conditions : \"$name\";" \
        "    operating_conditions (\"$name\") \{" \
        "        process : 1.0000000;" \
        "        temperature : [number [dict get $corner temp]];" \
        "        voltage : [number $vdd];" \
        "        tree_type : \"balanced_tree\";" \
        "    \}" \
        "    nom_process : 1.0000000;" \
        "    nom_temperature : [number [dict get $corner temp]];" \
        "    nom_voltage : [number $vdd];" \
        "    voltage_map (\"VPWR\", [number $vdd]);" \
        "    voltage_map (\"VPB\", [number $vdd]);" \
        "    voltage_map (\"VGND\", 0.0000000);" \
        "    voltage_map (\"VNB\", 0.0000000);" \
        "    input_threshold_pct_fall : [number [expr {100 * $char::options::delay_threshold}]];" \
        "    input_threshold_pct_rise : [number [expr {100 * $char::options::delay_threshold}]];" \
        "    output_threshold_pct_fall : [number [expr {100 * $char::options::delay_threshold}]];" \
        "    output_threshold_pct_rise : [number [expr {100 * $char::options::delay_threshold}]];" \
        "    slew_derate_from_library : 1.0000000;" \
        "    slew_lower_threshold_pct_fall : [number [expr {100 * $char::options::slew_low}]];" \
        "    slew_lower_threshold_pct_rise : [number [expr {100 * $char::options::slew_low}]];" \
        "    slew_upper_threshold_pct_fall : [number [expr {100 * $char::options::slew_high}]];" \
        "    slew_upper_threshold_pct_rise : [number [expr {100 * $char::options::slew_high}]];" \
        "    lu_table_template (\"del_1_7_7\") \{" \
        "        variable_1 : \"input_net_transition\";" \
        "        variable_2 : \"total_output_net_capacitance\";" \
        "        index_1(\"$index\");" \
        "        index_2(\"$index\");" \
        "    \}" \
        "    lu_table_template (\"vio_3_3_1\") \{" \
        "        variable_1 : \"related_pin_transition\";" \
        "        variable_2 : \"constrained_pin_transition\";" \
        "        index_1(\"1, 2, 3\");" \
        "        index_2(\"1, 2, 3\");" \
        "    \}" \
        "    lu_table_template (\"constraint_3_0_1\") \{" \
        "        variable_1 : \"related_pin_transition\";" \
        "        index_1(\"1, 2, 3\");" \
        "    \}" \
        "    power_lut_template (\"power_inputs_1\") \{" \
        "        variable_1 : \"input_transition_time\";" \
        "        index_1(\"$index\");" \
        "    \}" \
        "    power_lut_template (\"power_outputs_1\") \{" \
        "        variable_1 : \"input_transition_time\";" \
        "        variable_2 : \"total_output_net_capacitance\";" \
        "        index_1(\"$index\");" \
        "        index_2(\"$index\");" \
        "    \}"]
    return [join $lines "\n"]
}

proc char::liberty::write {corner_name path results} {
    set corner [char::corners::find $corner_name]
    set cells {}
    foreach result_path $results {
        set result [char::read_text $result_path "no results"]
        if {[catch {dict get $result corner name} name] || $name ne $corner_name} {
            error "$result_path holds no results of corner $corner_name"
        }
        if {[dict exists $result kind] && [dict get $result kind] eq "latch"} {
            dict set cells [dict get $result cell] [latch_cell $result]
        } else {
            dict set cells [dict get $result cell] [cell $result]
        }
    }
    set handle [open $path w]
    puts $handle [header $corner]
    foreach name [lsort [dict keys $cells]] {
        puts $handle ""
        puts $handle [dict get $cells $name]
    }
    puts $handle "\}"
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh characterise/liberty.tcl CORNER OUT.lib RESULT..."
        exit 2
    }
    if {[catch {char::liberty::write [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} message]} {
        puts stderr "characterise: $message"
        exit 1
    }
}
