# hcg15t cell generator, run inside Magic 8.3 with the sky130A tech file.
#
# hcg::generate reads a cell family's topology table, writes the CDL from it,
# places the folded devices in the table's column order, routes every net on
# the li1 and met1 grid, paints, labels and ports the result, and writes the
# .mag, GDS and LEF views. Drive scales the groups that the table names, so
# every drive comes from the same procedure.

namespace eval hcg {
    variable root [file dirname [file normalize [info script]]]
    variable models {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8}
}

foreach part {template topology place route paint views} {
    source [file join $hcg::root $part.tcl]
}

# Placement and routing alone, with no Magic command: returns the
# placement, the routing and every shape in internal units
proc hcg::layout {topo devices cell} {
    set placement [place::place $topo $devices $cell]
    set pins [lmap pin [dict get $topo pins] {lindex $pin 0}]
    set routing [route::route $placement $pins $cell]
    set shapes [dict get $placement shapes]
    foreach strap [dict get $placement straps] {
        lassign $strap g type net x1 y1 x2 y2
        lappend shapes [list locali $net $x1 $y1 $x2 $y2]
    }
    foreach group [dict get $placement groups] {
        foreach rect [dict get $group fixed] {
            lappend shapes [list poly [dict get $group net] {*}$rect]
        }
    }
    if {[catch {route::shapes $placement $routing} routed]} {
        error "$cell: $routed"
    }
    lappend shapes {*}$routed
    return [dict create placement $placement routing $routing shapes $shapes]
}

proc hcg::generate {family drive args} {
    variable root
    set options [dict create -topology [file join $root topology $family.tcl] -build [file join [file dirname $root] build]]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "hcg::generate: unknown option $key"
        }
        dict set options $key $value
    }
    set cell [cell_name $family $drive]
    if {![string is integer -strict $drive] || $drive < 1} {
        fail $cell "" "drive '$drive' is not a whole number from 1"
    }
    set topo [read_topology [dict get $options -topology] $cell]
    if {[dict get $topo family] ne $family} {
        fail $cell "" "the topology table describes '[dict get $topo family]', not '$family'"
    }
    set devices [size_devices $topo $drive $cell]
    set kind [dict get $topo kind]
    if {$kind eq "tap" && $drive != 1} {
        fail $cell "" "the tap is drawn one site wide, at drive 1 only"
    }
    set netlist {}
    if {$kind eq "logic"} {
        set drawn [layout $topo $devices $cell]
        set netlist [dict get $drawn placement netlist]
    }

    set build [dict get $options -build]
    foreach folder {mag gds lef cdl} {
        file mkdir [file join $build $folder]
    }
    write_cdl $topo $netlist $cell [file join $build cdl $cell.cdl]

    # paint
    tech unlock *
    snap internal
    drc off
    load $cell -silent
    box values 0 0 0 0
    select top cell
    erase *
    set ports [ports $topo]
    if {$kind eq "tap"} {
        set width $hcg::template::site_width
        paint_tap $width
    } else {
        set width [expr {[dict get $drawn placement sites] * $hcg::template::site_width}]
        paint_shapes [dict get $drawn shapes]
    }
    paint_rails $width
    paint_wells $width

    # labels and ports
    if {$kind eq "logic"} {
        label_cell $topo [dict get $drawn placement] [dict get $drawn routing] $ports
    }
    label_supplies $width $ports
    set_outline $cell $width $kind

    write_views $cell $build
    return $cell
}
