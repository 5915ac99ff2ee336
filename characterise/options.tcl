# Thresholds, table grids and simulator options, in one place; the Liberty
# header states them

namespace eval char::options {
    # delay from 50 % to 50 %, slew from 10 % to 90 % with slew_derate 1
    variable delay_threshold 0.5
    variable slew_low 0.1
    variable slew_high 0.9

    # input slews in ns, and loads in pF of a drive-1 cell, scaled by drive
    variable slews {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
    variable loads {0.0005 0.00133517 0.00356533 0.00952062 0.0254232 0.0678883 0.181284}

    # the pin capacitance is taken on this slew and the least load
    variable capacitance_slew 3

    # transient: the input ramps at t1 and back at t2. An edge's energy
    # window closes once the output is within settle_rail of the supply from
    # its rail and the supply current within settle_current amperes of the
    # new state's operating point, for at least settle_guard_ns before the
    # window's end. The first settle time after a ramp is an estimate from
    # the load, long enough for the output to cross its thresholds, since a
    # measure that finds no crossing fails the point, or settle_neighbour
    # times what the neighbouring points needed, whichever is longer. A
    # window that has not closed is doubled, and past longest_settle_ns the
    # point fails.
    # Floating nodes of a series stack can hold the supply current above its
    # operating point for 50 ns after the edge (hcg_maj3_1, input falling),
    # so the limit is well above that.
    variable start_ns 0.1
    variable settle_ns 2.0
    variable settle_ns_per_pf 60.0
    variable settle_rail 0.01
    variable settle_current 1e-9
    variable settle_guard_ns 0.02
    variable settle_neighbour 1.1
    variable longest_settle_ns 400.0

    # the largest time step; the truncation error bound (trtol) keeps the
    # output edges within 1 % of a 1 ps run at every load, where a largest
    # step alone had to shrink to 1 ps at the smallest loads and made the
    # long energy windows of a series stack cost 50,000 steps a point. At
    # 50 ps hcg_maj3_1's rising energy at 67.9 fF moved by 1.5 % (finding
    # R46), while the latch's arcs stay within 0.6 % of 20 ps, so the
    # latch's job takes the larger step.
    variable largest_step_ps 20
    variable latch_step_ps 50
    variable spice_options "method=gear reltol=1e-4 trtol=0.05"
}

proc char::options::settle {load drive} {
    variable settle_ns
    variable settle_ns_per_pf
    return [expr {$settle_ns + $settle_ns_per_pf * $load / $drive}]
}

proc char::options::ramp {slew} {
    variable slew_low
    variable slew_high
    return [expr {$slew / ($slew_high - $slew_low)}]
}

# Edge and measure times in ns are written on a 0.01 ps grid: at 0.1 ps the
# rounding alone made a constraint trial pass and fail in turn (finding R18)
proc char::options::grid {time} {
    return [format %.5f $time]
}
