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

    # device columns: gates on site centres, diffusion contacts on site edges,
    # the first contact column one site in from the cell edge
    variable gate_length  0.15
    variable poly_endcap  0.13

    # diffusion extents: a device sits against its rail or against the gap
    variable ndiff_bottom  0.235
    variable pdiff_top     4.865
    variable max_nfet      1.60
    variable max_pfet      1.70
    variable min_width     0.42

    # contacts
    variable cut           0.17
    variable cut_space     0.17
    variable diff_over_cut 0.04
    variable diff_end_over_cut 0.06
    variable tap_end_over_cut 0.12
    variable li_over_cut   0.08
    variable li_width      0.17
    variable li_space      0.17

    # spacings that the placer and router keep
    variable diff_space    0.27
    variable poly_space    0.21
    variable poly_to_diff  0.075
    variable pc_to_ndiff   0.19
    variable pc_to_pdiff   0.235

    # gate contacts: polycont on a poly pad, li1 pad stretched sideways
    variable poly_pad_long  0.33
    variable poly_pad_short 0.27
    variable li_pad_long    0.33

    # met1 inside a cell: thin wires on tracks, wider landings on mcons
    variable met1_wire     0.14
    variable met1_pad_x    0.29
    variable met1_pad_y    0.23
    variable pin_tracks    {6 7}

    # least distance, edge to edge in the plane, between the drain
    # diffusions of a sensitive node pair
    variable node_separation 1.38
}

# the tap: implants kept 0.38 um from the same implant in the next cell,
# and a band of the row's own implant along each rail edge, so that a tap
# diagonally next to a tap in the neighbouring row makes no checkerboard;
# a band alone meets the implants' least area (0.265 um2), and the tap
# diffusions end 0.13 um from it (nsd.7, psd.7)
namespace eval hcg::template {
    variable tap_width        0.19
    variable implant_over_tap 0.125
    variable tap_psdm_top     2.00
    variable tap_nsdm_bottom  2.76
    variable tap_edge_band    0.58
    variable tap_band_clearance 0.13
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

# met1 tracks that a cell may use for its own wiring
proc hcg::template::cell_tracks {} {
    variable tracks
    variable pin_tracks
    set free {}
    for {set k 1} {$k < $tracks - 1} {incr k} {
        if {$k ni $pin_tracks} {
            lappend free $k
        }
    }
    return $free
}
