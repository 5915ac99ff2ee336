# Reading Liberty back: one cell's group from a library file, its tables,
# and a value between table points

namespace eval char::libread {}

# Text of the group of one cell, found by matching braces
proc char::libread::cell_text {path cell} {
    if {![file readable $path]} {
        error "no Liberty at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        error "$path has no cell $cell"
    }
    set open [string first "\{" $text $start]
    set depth 0
    for {set index $open} {$index < [string length $text]} {incr index} {
        switch -- [string index $text $index] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [string range $text $open $index]
                }
            }
        }
    }
    error "$path: the group of cell $cell is not closed"
}

# Parses a group body into a list of items: {attribute NAME VALUE} or
# {group TYPE ARGUMENTS BODY}
proc char::libread::parse {text} {
    set tokens [regexp -all -inline {"(?:[^"\\]|\\.)*"|[A-Za-z_][\w.]*|[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?|[{}():;,]} [string map [list "\\\n" " "] $text]]
    set position 0
    set items [parse_body $tokens position]
    return $items
}

proc char::libread::parse_body {tokens positionName} {
    upvar 1 $positionName position
    set items {}
    while {$position < [llength $tokens]} {
        set token [lindex $tokens $position]
        if {$token eq "\}"} {
            incr position
            return $items
        }
        if {$token eq "\{"} {
            incr position
            continue
        }
        set name $token
        incr position
        set next [lindex $tokens $position]
        if {$next eq ":"} {
            incr position
            set value [string trim [lindex $tokens $position] \"]
            incr position
            if {[lindex $tokens $position] eq ";"} {
                incr position
            }
            lappend items [list attribute $name $value]
        } elseif {$next eq "("} {
            incr position
            set arguments {}
            while {[lindex $tokens $position] ne ")"} {
                set token [lindex $tokens $position]
                if {$token ne ","} {
                    lappend arguments [string trim $token \"]
                }
                incr position
                if {$position >= [llength $tokens]} {
                    error "Liberty: unclosed ( after $name"
                }
            }
            incr position
            if {[lindex $tokens $position] eq "\{"} {
                incr position
                lappend items [list group $name $arguments [parse_body $tokens position]]
            } else {
                if {[lindex $tokens $position] eq ";"} {
                    incr position
                }
                lappend items [list attribute $name $arguments]
            }
        } else {
            error "Liberty: unexpected '$next' after $name"
        }
    }
    return $items
}

proc char::libread::groups {items type} {
    return [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $items group] $type]
}

proc char::libread::attribute {items name} {
    foreach item $items {
        if {[lindex $item 0] eq "attribute" && [lindex $item 1] eq $name} {
            return [lindex $item 2]
        }
    }
    error "Liberty: no attribute $name"
}

# One cell: its area, pin capacitances and, per related pin, its tables
proc char::libread::cell {path cell} {
    set body [parse [string range [cell_text $path $cell] 1 end]]
    set result [dict create area [attribute $body area] pins [dict create] arcs [dict create]]
    foreach pin [groups $body pin] {
        set name [lindex $pin 2 0]
        set items [lindex $pin 3]
        if {[attribute $items direction] eq "input"} {
            dict set result pins $name [attribute $items capacitance]
            foreach timing [groups $items timing] {
                set type [attribute [lindex $timing 3] timing_type]
                foreach table [lsearch -all -inline -index 0 [lindex $timing 3] group] {
                    dict set result constraints $name $type [lindex $table 1] [table [lindex $table 3]]
                }
            }
            continue
        }
        foreach timing [groups $items timing] {
            set related [attribute [lindex $timing 3] related_pin]
            foreach table [lsearch -all -inline -index 0 [lindex $timing 3] group] {
                dict set result arcs $related [lindex $table 1] [table [lindex $table 3]]
            }
        }
        foreach power [groups $items internal_power] {
            set related [attribute [lindex $power 3] related_pin]
            foreach table [lsearch -all -inline -index 0 [lindex $power 3] group] {
                dict set result arcs $related [lindex $table 1] [table [lindex $table 3]]
            }
        }
    }
    return $result
}

proc char::libread::table {items} {
    set slews [split_numbers [attribute $items index_1]]
    # a table of one index is read as one of a single column
    set loads [expr {[catch {attribute $items index_2} second] ? {0} : [split_numbers $second]}]
    set values [split_numbers [attribute $items values]]
    if {[llength $values] != [llength $slews] * [llength $loads]} {
        error "Liberty: a table of [llength $slews] by [llength $loads] holds [llength $values] values"
    }
    return [dict create slews $slews loads $loads values $values]
}

# numbers from the quoted, comma-separated strings of a complex attribute
proc char::libread::split_numbers {strings} {
    set numbers {}
    foreach text $strings {
        foreach value [split $text ,] {
            set value [string trim $value]
            if {$value ne ""} {
                lappend numbers $value
            }
        }
    }
    return $numbers
}

# Bilinear interpolation between table points, extrapolating at the edges
proc char::libread::lookup {table slew load} {
    set slews [dict get $table slews]
    set loads [dict get $table loads]
    lassign [bracket $slews $slew] i1 i2 fs
    if {[llength $loads] == 1} {
        set values [dict get $table values]
        return [expr {[lindex $values $i1] + ([lindex $values $i2] - [lindex $values $i1]) * $fs}]
    }
    lassign [bracket $loads $load] j1 j2 fl
    set count [llength $loads]
    set values [dict get $table values]
    set v11 [lindex $values [expr {$i1 * $count + $j1}]]
    set v12 [lindex $values [expr {$i1 * $count + $j2}]]
    set v21 [lindex $values [expr {$i2 * $count + $j1}]]
    set v22 [lindex $values [expr {$i2 * $count + $j2}]]
    set low [expr {$v11 + ($v12 - $v11) * $fl}]
    set high [expr {$v21 + ($v22 - $v21) * $fl}]
    return [expr {$low + ($high - $low) * $fs}]
}

proc char::libread::bracket {index value} {
    set last [expr {[llength $index] - 1}]
    set i 0
    while {$i < $last - 1 && $value > [lindex $index [expr {$i + 1}]]} {
        incr i
    }
    set a [lindex $index $i]
    set b [lindex $index [expr {$i + 1}]]
    return [list $i [expr {$i + 1}] [expr {($value - $a) / double($b - $a)}]]
}

# An input pin's capacitance from a Liberty file, refused above a limit (pF)
proc char::libread::pin_capacitance_within {path cell pin limit} {
    set pins [dict get [cell $path $cell] pins]
    if {![dict exists $pins $pin]} {
        error "$path: cell $cell has no input pin $pin"
    }
    set value [dict get $pins $pin]
    if {![string is double -strict $value]} {
        error "$path: the capacitance of $cell/$pin is not a number: $value"
    }
    if {$value > $limit} {
        error [format "%s: %s/%s has %.4f fF, above the limit of %.4f fF" $path $cell $pin [expr {$value * 1e3}] [expr {$limit * 1e3}]]
    }
    return $value
}
