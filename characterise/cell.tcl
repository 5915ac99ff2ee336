# What the characteriser needs of a cell: pins, function, arcs and side
# states, from the cell's topology table and its extracted netlist

namespace eval char {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source [file join $char::root generator template.tcl]
source [file join $char::root generator topology.tcl]

# Function of a table, written with ! & | and pin names, as a Tcl expression
proc char::function_expr {function} {
    set expression [string map {& && | ||} $function]
    return [regsub -all {\m([A-Za-z_]\w*)\M} $expression {$\1}]
}

proc char::evaluate {expression state} {
    dict with state {}
    return [expr $expression ? 1 : 0]
}

# Every assignment of the inputs, as dicts, in counting order
proc char::input_states {inputs} {
    set states {}
    set count [llength $inputs]
    for {set value 0} {$value < (1 << $count)} {incr value} {
        set state [dict create]
        for {set bit 0} {$bit < $count} {incr bit} {
            dict set state [lindex $inputs $bit] [expr {($value >> ($count - 1 - $bit)) & 1}]
        }
        lappend states $state
    }
    return $states
}

# Arcs: for every input, the side states in which it alone moves the output,
# with the output's sense in that state
proc char::arcs {inputs expression} {
    set arcs {}
    foreach pin $inputs {
        set others [lsearch -all -inline -exact -not $inputs $pin]
        foreach side [input_states $others] {
            set low [evaluate $expression [dict merge $side [dict create $pin 0]]]
            set high [evaluate $expression [dict merge $side [dict create $pin 1]]]
            if {$low != $high} {
                set sense [expr {$high ? "positive_unate" : "negative_unate"}]
                lappend arcs [dict create pin $pin side $side sense $sense]
            }
        }
    }
    return $arcs
}

# A cell described by its pins and function alone (a kit cell, say)
proc char::description {cell inputs output function drive} {
    set expression [function_expr $function]
    return [dict create cell $cell family "" drive $drive inputs $inputs output $output \
        function $function expression $expression arcs [arcs $inputs $expression]]
}

# The cell as the characteriser sees it, from its topology table
proc char::describe {cell {topology ""}} {
    if {![regexp {^hcg_(.+)_(\d+)$} $cell -> family drive]} {
        error "$cell: not a cell name of the form hcg_FAMILY_DRIVE"
    }
    if {$topology eq ""} {
        set topology [file join $char::root generator topology $family.tcl]
    }
    set topo [hcg::read_topology $topology $cell]
    set inputs {}
    set outputs {}
    foreach pin [dict get $topo pins] {
        lassign $pin name direction
        if {$direction eq "input"} {
            lappend inputs $name
        } else {
            lappend outputs $name
        }
    }
    if {[llength $outputs] != 1} {
        error "$cell: the characteriser takes cells of one output, and this one has [llength $outputs]"
    }
    set function [dict get $topo function]
    if {$function eq ""} {
        error "$cell: the table states no function"
    }
    return [description $cell $inputs [lindex $outputs 0] $function $drive]
}

# The text of a file written by an earlier step; missing names what is
# missing when it cannot be read
proc char::read_text {path missing} {
    if {![file readable $path]} {
        error "$missing at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# The text of the cell's extracted netlist
proc char::netlist_text {netlist cell} {
    return [read_text $netlist "$cell: no extracted netlist"]
}

# Port order of the extracted subcircuit
proc char::subckt_ports {netlist cell} {
    set text [netlist_text $netlist $cell]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "$cell: $netlist holds no subcircuit $cell"
    }
    return [string trim $ports]
}
