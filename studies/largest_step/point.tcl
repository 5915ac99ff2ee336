# One table point of an arc at one corner with a given largest step, run as
# the characteriser runs it (its own windows and settle times), printed as
# one line: cell arc corner slew load step, then rise and fall delay, slew
# and energy, in ns and pJ.
#
#   tclsh point.tcl ROOT FOLDER CELL ARC CORNER SLEW_INDEX LOAD_INDEX STEP_PS
#
# ARC is D or GATE for the latch, else the index of the cell's arc.

lassign $argv root folder cell arc corner_name slew_index load_index step
source [file join $root characterise latch.tcl]
set corner [char::corners::find $corner_name]
set vdd [dict get $corner vdd]
set slew [lindex $char::options::slews $slew_index]
set char::options::largest_step_ps $step
set char::options::latch_step_ps $step
file mkdir $folder
set deck [file join $folder deck.sp]
set netlist [file join $root build extracted $cell.spice]

if {$cell eq "hcg_dlxtp_1"} {
    set description [char::description $cell {D GATE} Q "D" 1]
    char::latch::write_deck $deck $description $corner $netlist $char::latch::storage
    set session [char::session::start $deck]
    set load [lindex $char::options::loads $load_index]
    set operating [char::latch::operating_points session $description $vdd]
    set rests [char::latch::rests $operating {{D 0 GATE 1 Q 0} {D 1 GATE 1 Q 1}}]
    set procedure [dict get {D data_point GATE gate_point} $arc]
    set figures [char::latch::$procedure session $description $vdd $rests $slew $load]
} else {
    set description [char::describe $cell]
    char::write_deck $deck $description $corner $netlist
    set session [char::session::start $deck]
    set load [expr {[lindex $char::options::loads $load_index] * [dict get $description drive]}]
    set chosen [lindex [dict get $description arcs] $arc]
    set rests [char::arc_rests [char::operating_points session $description $vdd] $description $chosen]
    set figures [char::point session $description $chosen $vdd $rests $slew $load]
}
char::session::close_session $session

set line [list $cell $arc $corner_name $slew_index $load_index $step]
foreach edge {rise fall} {
    foreach key {delay slew energy} {
        lappend line [format %.7g [dict get $figures $edge $key]]
    }
}
puts $line
