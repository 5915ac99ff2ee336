# hcg15t template: every number that the cells share, in um

namespace eval hcg::template {
    # site and rows
    variable site_name    hcg15t
    variable site_width   0.46
    variable height       5.10
    variable track_pitch  0.34
    variable tracks       15
    variable first_track  0.17

    # rails
    variable rail_width   0.48
    variable li_rail      0.17

    # wells and implants; the p-well only carries the VNB label
    variable nwell_edge   2.38
    variable nwell_over   0.19
    variable pwell_top    2.04

    # device columns: gates on site centres, diffusion contacts between them
    variable first_contact 0.26
    variable first_gate    0.69
    variable gate_pitch    0.46
    variable gate_length   0.15
    variable poly_endcap   0.13

    # diffusion extents, so that the widest fingers fill the row halves
    variable ndiff_bottom  0.235
    variable pdiff_top     4.865
    variable max_nfet      1.60
    variable max_pfet      1.90
    variable min_width     0.42

    # contacts
    variable cut           0.17
    variable cut_space     0.17
    variable diff_over_cut 0.04
    variable diff_end_over_cut 0.06
    variable tap_end_over_cut 0.12
    # keeps the li1 end over a drain contact clear of the li1 rail
    variable rail_end_over_cut 0.10
    variable li_over_cut   0.08
    variable li_width      0.17

    # the gap between the rows of devices: poly contacts and li1 joins
    variable gate_contact_x 0.32
    variable gate_contact_y 2.21
    variable join_y         2.55
    variable pin_bottom     2.025
    variable pin_top        2.775
    variable poly_pad_long  0.33
    variable poly_pad_short 0.27
}

# the tap: implants kept 0.38 um from the same implant in the next cell
namespace eval hcg::template {
    variable tap_width        0.19
    variable implant_over_tap 0.125
    variable tap_psdm_top     2.00
    variable tap_nsdm_bottom  2.76
}

# Magic internal units (0.005 um with magscale 1 2) are the manufacturing grid
namespace eval hcg::template {
    variable grid 0.005
}

proc hcg::template::u {um} {
    variable grid
    return [expr {int(round($um / $grid))}]
}

# um, rounded to the grid
proc hcg::template::snap {um} {
    variable grid
    return [expr {round($um / $grid) * $grid}]
}

# y of met1 track k
proc hcg::template::track_y {k} {
    variable first_track
    variable track_pitch
    return [expr {$first_track + $track_pitch * $k}]
}

# x of the site centre k, the vertical li1 and met2 tracks
proc hcg::template::site_x {k} {
    variable site_width
    return [expr {$site_width * ($k + 0.5)}]
}

proc hcg::template::ndiff_top {} {
    variable ndiff_bottom
    variable max_nfet
    return [expr {$ndiff_bottom + $max_nfet}]
}

proc hcg::template::pdiff_bottom {} {
    variable pdiff_top
    variable max_pfet
    return [expr {$pdiff_top - $max_pfet}]
}
