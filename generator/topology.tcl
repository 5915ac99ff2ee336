# Topology tables: reading, checking and sizing, with no Magic command

namespace eval hcg {
    variable supplies {VPWR VGND VPB VNB}
}

proc hcg::cell_name {family drive} {
    return "hcg_${family}_${drive}"
}

proc hcg::fail {cell row message} {
    if {$row eq ""} {
        error "$cell: $message"
    }
    error "$cell: topology row $row: $message"
}

proc hcg::expect_fields {cell row fields count usage} {
    if {[llength $fields] != $count} {
        fail $cell $row "expected '$usage', found [llength $fields] fields"
    }
}

proc hcg::read_topology {path cell} {
    if {![file readable $path]} {
        fail $cell "" "no topology table at $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle

    set topo [dict create family "" function "" kind logic pins {} drive {} devices {} \
        orders {} pairs {} aligns {} labels {}]
    set row 0
    foreach line $lines {
        incr row
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {![string is list $text]} {
            fail $cell $row "not a list of fields: $text"
        }
        set fields [lrange $text 1 end]
        switch -- [lindex $text 0] {
            cell {
                expect_fields $cell $row $fields 1 "cell FAMILY"
                dict set topo family [lindex $fields 0]
            }
            function {
                expect_fields $cell $row $fields 1 "function EXPRESSION"
                dict set topo function [lindex $fields 0]
            }
            kind {
                expect_fields $cell $row $fields 1 "kind logic|tap"
                set kind [lindex $fields 0]
                if {$kind ni {logic tap}} {
                    fail $cell $row "unknown kind '$kind'"
                }
                dict set topo kind $kind
            }
            pin {
                expect_fields $cell $row $fields 2 "pin NAME input|output"
                lassign $fields name direction
                if {$direction ni {input output}} {
                    fail $cell $row "pin $name has direction '$direction', not input or output"
                }
                dict lappend topo pins [list $name $direction]
            }
            drive {
                if {[llength $fields] < 1} {
                    fail $cell $row "expected 'drive GROUP ...'"
                }
                dict set topo drive $fields
            }
            device {
                expect_fields $cell $row $fields 8 "device NAME TYPE DRAIN GATE SOURCE BODY WIDTH GROUP"
                lassign $fields name type drain gate source body width group
                if {$type ni {nfet pfet}} {
                    fail $cell $row "device $name has type '$type', not nfet or pfet"
                }
                if {![string is double -strict $width] || $width <= 0} {
                    fail $cell $row "device $name has width '$width', not a positive number of um"
                }
                set expected [expr {$type eq "nfet" ? "VNB" : "VPB"}]
                if {$body ne $expected} {
                    fail $cell $row "device $name has body $body, not $expected"
                }
                dict lappend topo devices [dict create row $row name $name type $type \
                    drain $drain gate $gate source $source body $body width $width group $group]
            }
            order {
                if {[llength $fields] < 2 || [lindex $fields 0] ni {nfet pfet}} {
                    fail $cell $row "expected 'order nfet|pfet DEVICE ...' with '|' where the diffusion is cut"
                }
                set type [lindex $fields 0]
                if {[dict exists $topo orders $type]} {
                    fail $cell $row "a second order row for the $type row"
                }
                dict set topo orders $type [dict create row $row items [lrange $fields 1 end]]
            }
            pair {
                expect_fields $cell $row $fields 2 "pair NET\[:nfet|:pfet\] NET\[:nfet|:pfet\]"
                set ends {}
                foreach end $fields {
                    set parts [split $end :]
                    if {[llength $parts] > 2 || ([llength $parts] == 2 && [lindex $parts 1] ni {nfet pfet})} {
                        fail $cell $row "pair end '$end' is not NET, NET:nfet or NET:pfet"
                    }
                    set type [expr {[llength $parts] == 2 ? [lindex $parts 1] : "any"}]
                    lappend ends [list [lindex $parts 0] $type]
                }
                dict lappend topo pairs [dict create row $row ends $ends]
            }
            align {
                if {[llength $fields] < 2 || [lindex $fields 0] ni {rail gap near}} {
                    fail $cell $row "expected 'align rail|near|gap DEVICE|nfet|pfet ...'"
                }
                foreach name [lrange $fields 1 end] {
                    dict lappend topo aligns [list $name [lindex $fields 0] $row]
                }
            }
            label {
                if {[llength $fields] < 1} {
                    fail $cell $row "expected 'label NET ...'"
                }
                dict set topo labels [concat [dict get $topo labels] $fields]
            }
            default {
                fail $cell $row "unknown keyword '[lindex $text 0]'"
            }
        }
    }
    if {[dict get $topo family] eq ""} {
        fail $cell "" "topology table $path names no cell family"
    }
    check_topology $topo $cell
    return $topo
}

# Whole-table checks: names, orders and pairs

proc hcg::check_topology {topo cell} {
    set names {}
    set nets {}
    foreach device [dict get $topo devices] {
        set name [dict get $device name]
        if {$name in $names} {
            fail $cell [dict get $device row] "device $name is named twice"
        }
        lappend names $name
        foreach terminal {drain gate source} {
            lappend nets [dict get $device $terminal]
        }
    }

    # SPICE reads names in any case, so A and a would be one net in the CDL
    set folded [dict create]
    foreach net [concat [lsort -unique $nets] [lmap pin [dict get $topo pins] {lindex $pin 0}]] {
        set key [string tolower $net]
        if {[dict exists $folded $key] && [dict get $folded $key] ne $net} {
            fail $cell "" "nets [dict get $folded $key] and $net differ only in case, which SPICE reads as one net"
        }
        dict set folded $key $net
    }

    dict for {type order} [dict get $topo orders] {
        set seen {}
        foreach item [dict get $order items] {
            if {$item eq "|"} {
                continue
            }
            set found ""
            foreach device [dict get $topo devices] {
                if {[dict get $device name] eq $item} {
                    set found $device
                }
            }
            if {$found eq ""} {
                fail $cell [dict get $order row] "order names $item, which is no device of the table"
            }
            if {[dict get $found type] ne $type} {
                fail $cell [dict get $order row] "order of the $type row names $item, which is a [dict get $found type]"
            }
            if {$item in $seen} {
                fail $cell [dict get $order row] "order names $item twice"
            }
            lappend seen $item
        }
        foreach device [dict get $topo devices] {
            if {[dict get $device type] eq $type && [dict get $device name] ni $seen} {
                fail $cell [dict get $order row] "order of the $type row leaves out device [dict get $device name]"
            }
        }
    }

    foreach pair [dict get $topo pairs] {
        foreach end [dict get $pair ends] {
            if {[lindex $end 0] ni $nets} {
                fail $cell [dict get $pair row] "pair names net [lindex $end 0], which no device reaches"
            }
        }
    }

    foreach align [dict get $topo aligns] {
        lassign $align name position row
        if {$name ni $names && $name ni {nfet pfet}} {
            fail $cell $row "align names $name, which is no device of the table"
        }
    }

    foreach net [dict get $topo labels] {
        if {$net ni $nets} {
            fail $cell "" "label names net $net, which no device reaches"
        }
    }
}

# Widths of one drive, checked against the template

proc hcg::size_devices {topo drive cell} {
    set scaled {}
    set groups [dict get $topo drive]
    foreach device [dict get $topo devices] {
        set width [dict get $device width]
        if {[dict get $device group] in $groups} {
            set width [expr {$width * $drive}]
        }
        set width [template::snap $width]
        if {$width < $hcg::template::min_width - 1e-9} {
            fail $cell [dict get $device row] \
                "device [dict get $device name] is [format %.3f $width] um wide, below the template's least width $hcg::template::min_width um (no nfet_01v8 model bin below it)"
        }
        dict set device width $width
        lappend scaled $device
    }
    return $scaled
}

proc hcg::ports {topo} {
    variable supplies
    set names {}
    foreach pin [dict get $topo pins] {
        lappend names [lindex $pin 0]
    }
    if {[dict get $topo kind] eq "tap"} {
        lappend names VGND VPWR
    } else {
        lappend names {*}$supplies
    }
    return [lsort $names]
}
