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

    # transient: the input ramps at t1 and back at t2, and each edge has
    # room for the slowest output at its load after the ramp ends
    variable start_ns 0.1
    variable settle_ns 1.5
    variable settle_ns_per_pf 20.0

    # the largest time step follows the output edge, which the load sets
    # (per drive): about a fortieth of it, from 1 ps to 20 ps
    variable step_ps_per_pf 300.0
    variable least_step_ps 1
    variable largest_step_ps 20
    variable spice_options "method=gear reltol=1e-4"
}

proc char::options::max_step {load drive} {
    variable step_ps_per_pf
    variable least_step_ps
    variable largest_step_ps
    return [expr {min($largest_step_ps, max($least_step_ps, round($step_ps_per_pf * $load / $drive)))}]
}

proc char::options::settle {ramp load drive} {
    variable settle_ns
    variable settle_ns_per_pf
    return [expr {$settle_ns + 0.5 * $ramp + $settle_ns_per_pf * $load / $drive}]
}

proc char::options::ramp {slew} {
    variable slew_low
    variable slew_high
    return [expr {$slew / ($slew_high - $slew_low)}]
}
