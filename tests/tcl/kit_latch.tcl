# The kit's dlxtp_1, extracted as sign-off extracts it, in a latch session
proc kit_latch_session {} {
    set folder [file join $::scratch kit]
    # signoff reads its configuration from the project's root
    set here [pwd]
    cd $::root
    exec signoff extract signoff/hcg.toml sky130_fd_sc_hd__dlxtp_1 --out [file join $folder out] --to $folder
    cd $here
    set description [char::description sky130_fd_sc_hd__dlxtp_1 {D GATE} Q "D" 1]
    set deck [file join $folder deck.sp]
    char::latch::write_deck $deck $description [char::corners::find tt_025C_1v80] [file join $folder sky130_fd_sc_hd__dlxtp_1.spice]
    return [list [char::session::start $deck] $description]
}

proc kit_hold {value} {
    set char::options::slew_low 0.2
    set char::options::slew_high 0.8
    lassign [kit_latch_session] session description
    set found [char::latch::search "kit hold" -1.0 1.0 \
        [list char::latch::constraint_trial session $description 1.8 hold $value 0.01 0.01 0.0 0.0005]]
    # D falling 1 ns before GATE closes: Q arrives as if unconstrained, but a 0 is stored
    set refused [char::latch::constraint_trial session $description 1.8 hold 0 0.01 0.01 0.0 0.0005 -1.0]
    char::session::close_session $session
    source [file join $::root characterise options.tcl]
    set tables [char::libread::cell $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib sky130_fd_sc_hd__dlxtp_1]
    set edge [expr {$value ? "rise_constraint" : "fall_constraint"}]
    set kit [lindex [dict get $tables constraints D hold_falling $edge values] 0]
    return [list [expr {abs($found - $kit) < 0.005}] $refused]
}

