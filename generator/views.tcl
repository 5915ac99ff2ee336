# Views: the CDL from the table, the site LEF, and Magic's own .mag, GDS and LEF

# The CDL states each device at its drawn width, the sum of its fingers; a
# folded series stack is stated once a copy
proc hcg::write_cdl {topo netlist cell path} {
    variable models
    set ports [ports $topo]
    set info {}
    foreach port $ports {
        set direction I
        foreach pin [dict get $topo pins] {
            if {[lindex $pin 0] eq $port && [lindex $pin 1] eq "output"} {
                set direction O
            }
        }
        lappend info "$port:$direction"
    }

    set handle [open $path w]
    puts $handle "* $cell, written by generator/hcg.tcl from generator/topology/[dict get $topo family].tcl"
    if {[dict get $topo function] ne ""} {
        puts $handle "* function: [dict get $topo function]"
    }
    puts $handle ".SUBCKT $cell [join $ports]"
    puts $handle "*.PININFO [join $info]"
    if {[dict get $topo kind] eq "tap"} {
        puts $handle "* the n-well is tied to VPWR and the substrate to VGND inside the cell"
    }
    foreach device $netlist {
        puts $handle [format "M%s %s %s %s %s %s W=%.3f L=%.2f" \
            [dict get $device name] [dict get $device drain] [dict get $device gate] \
            [dict get $device source] [dict get $device body] \
            [dict get $models [dict get $device type]] [dict get $device width] $hcg::template::gate_length]
    }
    puts $handle ".ENDS $cell"
    close $handle
}

proc hcg::mark_generated {path line} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle "$line\n$text"
    close $handle
}

# .mag with a fixed timestamp, GDS and LEF of the cell being edited
proc hcg::write_views {cell build} {
    select clear
    cellname timestamp $cell 1
    set here [pwd]
    cd [file join $build mag]
    save $cell
    cd $here
    gds write [file join $build gds $cell.gds]
    set lef [file join $build lef $cell.lef]
    lef write $lef
    mark_generated $lef "# $cell, written by Magic's lef write from generator/hcg.tcl"
}

# Site LEF, from the template

proc hcg::write_site_lef {path} {
    set handle [open $path w]
    puts $handle "# hcg15t site, written by generator/hcg.tcl from generator/template.tcl"
    puts $handle "VERSION 5.7 ;"
    puts $handle "UNITS"
    puts $handle "  DATABASE MICRONS 1000 ;"
    puts $handle "END UNITS"
    puts $handle ""
    puts $handle "SITE $hcg::template::site_name"
    puts $handle "  CLASS CORE ;"
    puts $handle "  SYMMETRY Y ;"
    puts $handle [format "  SIZE %.3f BY %.3f ;" $hcg::template::site_width $hcg::template::height]
    puts $handle "END $hcg::template::site_name"
    puts $handle ""
    puts $handle "END LIBRARY"
    close $handle
}
