# hcg15t cell generator, run inside Magic 8.3 with the sky130A tech file.
#
# hcg::generate reads a cell family's topology table, writes the CDL from the
# table, folds each transistor into fingers that fit the template, paints the
# devices and their wiring, labels and ports every pin, and writes the .mag,
# GDS and LEF views. The widths come from the table and the drive scales the
# groups that the table names, so every drive comes from the same procedure.

namespace eval hcg {
    variable root [file dirname [file normalize [info script]]]
    variable models {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8}
    variable supplies {VPWR VGND VPB VNB}
}

source [file join $hcg::root template.tcl]

proc hcg::cell_name {family drive} {
    return "hcg_${family}_${drive}"
}

proc hcg::fail {cell row message} {
    if {$row eq ""} {
        error "$cell: $message"
    }
    error "$cell: topology row $row: $message"
}

# Topology table

proc hcg::read_topology {path cell} {
    if {![file readable $path]} {
        fail $cell "" "no topology table at $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle

    set topo [dict create family "" function "" kind logic pins {} drive {} devices {}]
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
            default {
                fail $cell $row "unknown keyword '[lindex $text 0]'"
            }
        }
    }
    if {[dict get $topo family] eq ""} {
        fail $cell "" "topology table $path names no cell family"
    }
    return $topo
}

proc hcg::expect_fields {cell row fields count usage} {
    if {[llength $fields] != $count} {
        fail $cell $row "expected '$usage', found [llength $fields] fields"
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

# CDL, written from the table alone

proc hcg::ports {topo} {
    set names {}
    foreach pin [dict get $topo pins] {
        lappend names [lindex $pin 0]
    }
    if {[dict get $topo kind] eq "tap"} {
        lappend names VGND VPWR
    } else {
        lappend names {*}$hcg::supplies
    }
    return [lsort $names]
}

# widths: the drawn width of each device by name, the sum of its fingers
proc hcg::write_cdl {topo devices widths cell path} {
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
    foreach device $devices {
        set total [dict get $widths [dict get $device name]]
        puts $handle [format "M%s %s %s %s %s %s W=%.3f L=%.2f" \
            [dict get $device name] [dict get $device drain] [dict get $device gate] \
            [dict get $device source] [dict get $device body] \
            [dict get $models [dict get $device type]] $total $hcg::template::gate_length]
    }
    puts $handle ".ENDS $cell"
    close $handle
}

# Folding: equal fingers on the 5 nm grid, no wider than the row half allows

proc hcg::fold {device cell {fingers 0}} {
    set limit [expr {[dict get $device type] eq "nfet" ? $hcg::template::max_nfet : $hcg::template::max_pfet}]
    set width [dict get $device width]
    if {$fingers == 0} {
        set fingers [expr {int(ceil($width / $limit - 1e-9))}]
    }
    set finger [template::snap [expr {$width / $fingers}]]
    if {$finger < $hcg::template::min_width - 1e-9} {
        fail $cell [dict get $device row] \
            "device [dict get $device name] folds into $fingers fingers of [format %.3f $finger] um, below the least width; this drive does not fit the template"
    }
    if {$finger > $limit + 1e-9} {
        fail $cell [dict get $device row] \
            "device [dict get $device name] needs fingers of [format %.3f $finger] um, wider than the template's $limit um"
    }
    return [dict create fingers $fingers finger $finger]
}

# One complementary stage: an nfet and a pfet on the same gate, sources on the
# rails, drains joined. Both fold into the same number of fingers so that each
# gate column carries one finger of each.

proc hcg::plan_stage {topo devices cell} {
    set nfets {}
    set pfets {}
    foreach device $devices {
        if {[dict get $device type] eq "nfet"} {
            lappend nfets $device
        } else {
            lappend pfets $device
        }
    }
    if {[llength $nfets] != 1 || [llength $pfets] != 1} {
        fail $cell "" "the generator draws one complementary stage so far, and this table has [llength $nfets] nfets and [llength $pfets] pfets"
    }
    set n [lindex $nfets 0]
    set p [lindex $pfets 0]
    foreach {device rail} [list $n VGND $p VPWR] {
        if {[dict get $device source] ne $rail} {
            fail $cell [dict get $device row] "device [dict get $device name] has its source on [dict get $device source], not $rail"
        }
    }
    if {[dict get $n gate] ne [dict get $p gate] || [dict get $n drain] ne [dict get $p drain]} {
        fail $cell [dict get $p row] "devices [dict get $n name] and [dict get $p name] do not share gate and drain"
    }

    set fingers [expr {max([dict get [fold $n $cell] fingers], [dict get [fold $p $cell] fingers])}]
    set nfold [fold $n $cell $fingers]
    set pfold [fold $p $cell $fingers]
    set widths [dict create \
        [dict get $n name] [expr {$fingers * [dict get $nfold finger]}] \
        [dict get $p name] [expr {$fingers * [dict get $pfold finger]}]]
    return [dict create n $n p $p fingers $fingers nfold $nfold pfold $pfold widths $widths \
        gate [dict get $n gate] drain [dict get $n drain]]
}

# Painting helpers, in um

proc hcg::paint_box {layer x1 y1 x2 y2} {
    box values [template::u $x1] [template::u $y1] [template::u $x2] [template::u $y2]
    paint $layer
}

proc hcg::cut_at {layer x y} {
    set half [expr {$hcg::template::cut / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# centres of the contacts in a column of diffusion from y1 to y2, kept the
# given margins from its ends and on the 5 nm grid
proc hcg::cut_stack {y1 y2 low high} {
    set cut $hcg::template::cut
    set pitch [expr {$cut + $hcg::template::cut_space}]
    set room [expr {$y2 - $y1 - $low - $high}]
    set count [expr {max(1, int(floor(($room + $hcg::template::cut_space) / $pitch + 1e-9)))}]
    set span [expr {$count * $cut + ($count - 1) * $hcg::template::cut_space}]
    set grid $hcg::template::grid
    set start [expr {floor(($y1 + $low + $y2 - $high - $span) / 2.0 / $grid + 1e-6) * $grid + $cut / 2.0}]
    set centres {}
    for {set i 0} {$i < $count} {incr i} {
        lappend centres [expr {$start + $i * $pitch}]
    }
    return $centres
}

proc hcg::label_pin {name layer x1 y1 x2 y2 index class use} {
    box values [template::u $x1] [template::u $y1] [template::u $x2] [template::u $y2]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $index
    port class $class
    port use $use
}

# Template parts shared by every cell

proc hcg::paint_rails {width} {
    set h $hcg::template::height
    set rail [expr {$hcg::template::rail_width / 2.0}]
    set li [expr {$hcg::template::li_rail / 2.0}]
    foreach y [list 0.0 $h] {
        paint_box metal1 0 [expr {$y - $rail}] $width [expr {$y + $rail}]
        paint_box locali 0 [expr {$y - $li}] $width [expr {$y + $li}]
        set sites [expr {int(round($width / $hcg::template::site_width))}]
        for {set k 0} {$k < $sites} {incr k} {
            cut_at viali [template::site_x $k] $y
        }
    }
}

proc hcg::paint_wells {width} {
    set over $hcg::template::nwell_over
    set edge $hcg::template::nwell_edge
    paint_box nwell [expr {-$over}] $edge [expr {$width + $over}] [expr {$hcg::template::height + $over}]
    paint_box pwell 0 0 $width $hcg::template::pwell_top
}

proc hcg::label_supplies {width ports} {
    set h $hcg::template::height
    set rail [expr {$hcg::template::rail_width / 2.0}]
    foreach {name y class use} [list VGND 0.0 bidirectional ground VPWR $h bidirectional power] {
        label_pin $name metal1 0 [expr {$y - $rail}] $width [expr {$y + $rail}] \
            [expr {[lsearch $ports $name] + 1}] $class $use
    }
    if {"VPB" in $ports} {
        set x [template::site_x 0]
        set half [expr {$hcg::template::cut / 2.0}]
        label_pin VPB nwell [expr {$x - $half}] [expr {$h - $half}] [expr {$x + $half}] [expr {$h + $half}] \
            [expr {[lsearch $ports VPB] + 1}] bidirectional power
        label_pin VNB pwell [expr {$x - $half}] 0.0 [expr {$x + $half}] $half \
            [expr {[lsearch $ports VNB] + 1}] bidirectional ground
    }
}

proc hcg::set_outline {cell width kind} {
    set w [template::u $width]
    set h [template::u $hcg::template::height]
    property FIXED_BBOX "0 0 $w $h"
    property generator "generator/hcg.tcl"
    property LEFsite $hcg::template::site_name
    property LEFsymmetry "X Y"
    set edge [template::u $hcg::template::nwell_edge]

    # Mask hints are read as separate values in the current units (internal,
    # after snap internal); Magic drops them when given as one string.
    if {$kind eq "tap"} {
        property LEFclass "CORE WELLTAP"
        property MASKHINTS_STDCELL 0 0 $w $h
        property MASKHINTS_PSDM 0 0 $w [template::u $hcg::template::tap_psdm_top]
        property MASKHINTS_NSDM 0 [template::u $hcg::template::tap_nsdm_bottom] $w $h
    } else {
        property LEFclass CORE
        property MASKHINTS_NSDM 0 0 $w $edge
        property MASKHINTS_PSDM 0 $edge $w $h
    }
}

# The tap: one site, a substrate tap to VGND below the well edge and an n-well
# tap to VPWR above it

proc hcg::paint_tap {width} {
    set x [template::site_x 0]
    set half [expr {$hcg::template::tap_width / 2.0}]
    set grow $hcg::template::implant_over_tap
    set end $hcg::template::tap_end_over_cut
    set li_over $hcg::template::li_over_cut
    set half_cut [expr {$hcg::template::cut / 2.0}]

    set pbottom $hcg::template::ndiff_bottom
    set ptop [expr {$hcg::template::tap_psdm_top - $grow}]
    paint_box psubdiff [expr {$x - $half}] $pbottom [expr {$x + $half}] $ptop
    set cuts [cut_stack $pbottom $ptop $end $end]
    foreach y $cuts {
        cut_at psubdiffcont $x $y
    }
    paint_box locali [expr {$x - $half_cut}] 0 [expr {$x + $half_cut}] [expr {[lindex $cuts end] + $half_cut + $li_over}]

    set nbottom [expr {$hcg::template::tap_nsdm_bottom + $grow}]
    set ntop $hcg::template::pdiff_top
    paint_box nsubdiff [expr {$x - $half}] $nbottom [expr {$x + $half}] $ntop
    set cuts [cut_stack $nbottom $ntop $end $end]
    foreach y $cuts {
        cut_at nsubdiffcont $x $y
    }
    paint_box locali [expr {$x - $half_cut}] [expr {[lindex $cuts 0] - $half_cut - $li_over}] [expr {$x + $half_cut}] $hcg::template::height
}

# The stage: gate columns on site centres, diffusion contacts between them

proc hcg::stage_columns {fingers} {
    set gates {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend gates [expr {$hcg::template::first_gate + $hcg::template::gate_pitch * $i}]
    }
    set contacts [list $hcg::template::first_contact]
    for {set j 1} {$j < $fingers} {incr j} {
        lappend contacts [expr {$hcg::template::gate_pitch * ($j + 1)}]
    }
    lappend contacts [expr {[lindex $gates end] + $hcg::template::first_gate - $hcg::template::first_contact}]
    set width [expr {$hcg::template::site_width * ($fingers + 2)}]
    return [dict create gates $gates contacts $contacts width $width]
}

proc hcg::paint_stage {stage columns} {
    set gates [dict get $columns gates]
    set contacts [dict get $columns contacts]
    set half_gate [expr {$hcg::template::gate_length / 2.0}]
    set half_cut [expr {$hcg::template::cut / 2.0}]
    set over_x [expr {$hcg::template::diff_over_cut + $half_cut}]
    set endcap $hcg::template::poly_endcap
    set li_over $hcg::template::li_over_cut
    set half_li [expr {$hcg::template::li_width / 2.0}]
    set h $hcg::template::height

    set nw [dict get $stage nfold finger]
    set pw [dict get $stage pfold finger]
    set ny1 $hcg::template::ndiff_bottom
    set ny2 [expr {$ny1 + $nw}]
    set py2 $hcg::template::pdiff_top
    set py1 [expr {$py2 - $pw}]
    set x1 [expr {[lindex $contacts 0] - $over_x}]
    set x2 [expr {[lindex $contacts end] + $over_x}]

    # diffusion, then the channels and the gate poly around them
    paint_box ndiff $x1 $ny1 $x2 $ny2
    paint_box pdiff $x1 $py1 $x2 $py2
    foreach x $gates {
        set gx1 [expr {$x - $half_gate}]
        set gx2 [expr {$x + $half_gate}]
        paint_box poly $gx1 [expr {$ny1 - $endcap}] $gx2 $ny1
        paint_box poly $gx1 $ny2 $gx2 $py1
        paint_box poly $gx1 $py2 $gx2 [expr {$py2 + $endcap}]
        paint_box scnfet $gx1 $ny1 $gx2 $ny2
        paint_box scpfet $gx1 $py1 $gx2 $py2
    }

    # gate contact in the gap near the first column, joined to every gate by a
    # poly bar as tall as its pad, which leaves no notch
    set pcx $hcg::template::gate_contact_x
    set pcy $hcg::template::gate_contact_y
    set pad_x [expr {$hcg::template::poly_pad_short / 2.0}]
    set pad_y [expr {$hcg::template::poly_pad_long / 2.0}]
    paint_box poly [expr {$pcx - $pad_x}] [expr {$pcy - $pad_y}] [expr {$pcx + $pad_x}] [expr {$pcy + $pad_y}]
    paint_box poly $pcx [expr {$pcy - $pad_y}] [lindex $gates end] [expr {$pcy + $pad_y}]
    cut_at polycont $pcx $pcy

    # diffusion contacts: sources strapped to the rails, drains through the gap
    set rail_end $hcg::template::rail_end_over_cut
    set gap_end $hcg::template::diff_end_over_cut
    set ncuts [cut_stack $ny1 $ny2 $rail_end $gap_end]
    set pcuts [cut_stack $py1 $py2 $gap_end $rail_end]
    set drains {}
    set j -1
    foreach x $contacts {
        incr j
        foreach y $ncuts { cut_at ndiffc $x $y }
        foreach y $pcuts { cut_at pdiffc $x $y }
        set lx1 [expr {$x - $half_cut}]
        set lx2 [expr {$x + $half_cut}]
        if {$j % 2 == 0} {
            paint_box locali $lx1 0 $lx2 [expr {[lindex $ncuts end] + $half_cut + $li_over}]
            paint_box locali $lx1 [expr {[lindex $pcuts 0] - $half_cut - $li_over}] $lx2 $h
        } else {
            paint_box locali $lx1 [expr {[lindex $ncuts 0] - $half_cut - $li_over}] $lx2 [expr {[lindex $pcuts end] + $half_cut + $li_over}]
            lappend drains $x
        }
    }

    # drains joined across the gap
    set jy $hcg::template::join_y
    if {[llength $drains] > 1} {
        paint_box locali [expr {[lindex $drains 0] - $half_cut}] [expr {$jy - $half_li}] \
            [expr {[lindex $drains end] + $half_cut}] [expr {$jy + $half_li}]
    }

    # input pin over the gate contact, on the first site track
    set track [template::site_x 0]
    set pin_y1 $hcg::template::pin_bottom
    set pin_y2 $hcg::template::pin_top
    set input [list [expr {min($track, $pcx) - $half_li}] $pin_y1 [expr {max($track, $pcx) + $half_li}] $pin_y2]
    paint_box locali {*}$input

    # output pin on the site track beside the first drain
    set drain [lindex $drains 0]
    set k [expr {int(floor($drain / $hcg::template::site_width))}]
    set track [template::site_x $k]
    if {$track < $drain - 1e-9} {
        set track [template::site_x [expr {$k + 1}]]
    }
    if {$track + $half_li > $x2} {
        set track [template::site_x [expr {$k - 1}]]
    }
    set output [list [expr {min($track, $drain) - $half_li}] $pin_y1 [expr {max($track, $drain) + $half_li}] $pin_y2]
    paint_box locali {*}$output

    return [dict create [dict get $stage gate] $input [dict get $stage drain] $output]
}

# Entry point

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
    set widths {}
    if {$kind eq "logic"} {
        set stage [plan_stage $topo $devices $cell]
        set widths [dict get $stage widths]
    }

    set build [dict get $options -build]
    foreach folder {mag gds lef cdl} {
        file mkdir [file join $build $folder]
    }
    write_cdl $topo $devices $widths $cell [file join $build cdl $cell.cdl]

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
        set pins {}
    } else {
        set columns [stage_columns [dict get $stage fingers]]
        set width [dict get $columns width]
        set pins [paint_stage $stage $columns]
    }
    paint_rails $width
    paint_wells $width

    # labels and ports
    foreach pin [dict get $topo pins] {
        lassign $pin name direction
        if {![dict exists $pins $name]} {
            fail $cell "" "pin $name is on no net of the drawn devices"
        }
        label_pin $name locali {*}[dict get $pins $name] [expr {[lsearch $ports $name] + 1}] $direction signal
    }
    label_supplies $width $ports
    set_outline $cell $width $kind

    # views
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
    return $cell
}

proc hcg::mark_generated {path line} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle "$line\n$text"
    close $handle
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
