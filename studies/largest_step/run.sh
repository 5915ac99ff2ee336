#!/bin/sh
# Runs table points of hcg_inv_1, hcg_maj3_1 and hcg_dlxtp_1 at tt and at
# ff, -40 C with largest steps of 1, 20, 50 and 100 ps, each as the
# characteriser runs it, and prints the largest difference from the 1 ps
# run. Needs the extracted netlists of `make`. Usage: run.sh [JOBS]
set -eu
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
. "$root/studies/run_folder.sh"
jobs=${1:-3}

for cell in hcg_inv_1 hcg_maj3_1 hcg_dlxtp_1; do
    if [ ! -f "$root/build/extracted/$cell.spice" ]; then
        echo "missing $root/build/extracted/$cell.spice (made by make)" >&2
        exit 1
    fi
done

# points: three slews by three loads (first, middle and last of the grids)
for corner in tt_025C_1v80 ff_n40C_1v95; do
    for arc in "hcg_inv_1 0" "hcg_maj3_1 0" "hcg_maj3_1 1" "hcg_dlxtp_1 D" "hcg_dlxtp_1 GATE"; do
        for slew in 0 3 6; do
            for load in 0 3 6; do
                for step in 1 20 50 100; do
                    echo "$arc $corner $slew $load $step"
                done
            done
        done
    done
done >"$work/points"

# one run folder for each point
xargs -P "$jobs" -L 1 sh -c 'tclsh "$0/point.tcl" "$1" "$2/$3_$4_$5_$6_$7_$8" "$3" "$4" "$5" "$6" "$7" "$8"' \
    "$here" "$root" "$work" <"$work/points" >"$work/results"
sort "$work/results" >"$here/results.txt"
tclsh "$here/summary.tcl" "$here/results.txt"
