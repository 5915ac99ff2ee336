#!/bin/sh
# Run every strike deck and print its figures as "name = value" lines.
set -eu
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
. "$root/studies/run_folder.sh"

status=0
for deck in case1_shared_gate case1_split_gate case1_sensitivity case5_dual_node; do
    log=$(cd "$work" && ngspice -b "$here/$deck.sp" 2>&1) || status=1

    # ngspice keeps going after a failed measurement, so errors are caught from the log.
    if printf '%s\n' "$log" | grep -q '^Error'; then
        printf '%s\n' "$log" | grep '^Error' >&2
        status=1
    fi

    echo "deck = $deck.sp"
    printf '%s\n' "$log" | awk '/^case[0-9]_[A-Za-z0-9_]+ = / { printf "%s = %.4g\n", $1, $3 }'
done

exit $status
