#!/bin/sh
# Runs the width sweep of hcg_dlxtp_1 at the nine write corners, prints one line a point and the chosen point.
set -eu
here=$(cd "$(dirname "$0")" && pwd)
. "$here/../common.sh"

corners="tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 sf_025C_1v80 fs_025C_1v80 sf_100C_1v60 sf_n40C_1v60 fs_100C_1v60 fs_n40C_1v60"
: >"$work/table"

for corner in $corners; do
    run_deck "sweep_$corner" "${corner}_"
    sed "s/^/$corner /" "$work/figures" >>"$work/table"
done

# D to Q and its stage delays at tt for the input-stage and guard widths
run_deck stage_tt_025C_1v80 stage_tt_025C_1v80_

# One line a point, those with the core nfets at the stack width first. A point writes at a corner when both values are written
# and read back. The chosen point has its core nfets at the stack width, as
# the layout draws them, writes at all nine corners and has the least
# worse-edge D to Q at tt.
echo
awk -v corners="$corners" '
    {
        split($2, part, "_")
        point = part[1] " " part[2] " " part[3]
        name = part[4]
        for (i = 5; i in part; i++) name = name "_" part[i]
        value[$1, point, name] = $4
        if (!(point in seen)) { seen[point] = 1; order[++count] = point }
    }
    function get(corner, point, name) {
        if ((corner, point, name) in value) return value[corner, point, name]
        missing = 1
        return "-"
    }
    function worse(a, b) { return a > b ? a : b }
    function line(point) {
        split(point, width, " ")
        stack = substr(width[1], 6); pfet = substr(width[2], 5); nfet = substr(width[3], 5)
        writes = 0; failed = ""
        for (c = 1; c in list; c++) {
            if (get(list[c], point, "write1_written") == 1 && get(list[c], point, "write0_written") == 1)
                writes++
            else
                failed = failed (failed == "" ? "" : ",") list[c]
        }
        tt_rise = get("tt_025C_1v80", point, "d_to_q_rise_ps") + 0
        tt_fall = get("tt_025C_1v80", point, "d_to_q_fall_ps") + 0
        ss_rise = get("ss_100C_1v60", point, "d_to_q_rise_ps") + 0
        ss_fall = get("ss_100C_1v60", point, "d_to_q_fall_ps") + 0
        if (get("tt_025C_1v80", point, "energy_window_closed") != 1 || get("ss_100C_1v60", point, "energy_window_closed") != 1)
            missing = 1
        printf "%-6.2f %-6.2f %-6.2f %8.1f %8.1f %8.1f %8.1f %8.1f %8.1f %8.1f %8.1f %5d/9  %s\n", stack, pfet, nfet,
            tt_rise, tt_fall, worse(tt_rise, tt_fall), get("tt_025C_1v80", point, "energy_fJ"),
            ss_rise, ss_fall, worse(ss_rise, ss_fall), get("ss_100C_1v60", point, "energy_fJ"),
            writes, (failed == "" ? "-" : failed)
    }
    END {
        split(corners, list, " ")
        printf "%-6s %-6s %-6s %8s %8s %8s %8s %8s %8s %8s %8s %7s  %s\n", "stack", "pfet", "nfet",
            "tt_rise", "tt_fall", "tt_worse", "tt_fJ", "ss_rise", "ss_fall", "ss_worse", "ss_fJ", "writes", "not_written"

        # core nfets at the stack width, the candidates
        best = ""
        for (i = 1; i <= count; i++) {
            split(order[i], width, " ")
            if (substr(width[3], 5) != substr(width[1], 6))
                continue
            line(order[i])
            if (writes == 9 && (best == "" || worse(tt_rise, tt_fall) < best_worse)) {
                best = order[i]; best_worse = worse(tt_rise, tt_fall); best_ss = worse(ss_rise, ss_fall)
                best_text = sprintf("stack %.2f um, core pfet %.2f um, core nfet %.2f um", stack, pfet, nfet)
            }
        }

        # core nfets at 0.42 um, for comparison
        print ""
        for (i = 1; i <= count; i++) {
            split(order[i], width, " ")
            if (substr(width[3], 5) != substr(width[1], 6))
                line(order[i])
        }

        print ""
        if (missing) print "a figure is missing or an energy window did not close" > "/dev/stderr"
        if (best == "") {
            print "chosen = none: no point with core nfets at the stack width writes at all nine corners"
            exit 1
        }
        printf "chosen: %s (worse-edge D to Q %.1f ps at tt, %.1f ps at ss)\n", best_text, best_worse, best_ss
        exit missing
    }' "$work/table" || status=1

exit $status
