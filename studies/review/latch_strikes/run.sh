#!/bin/sh
# Run every strike deck and print its figures as "name = value" lines.
set -eu
cd "$(dirname "$0")"

status=0
for deck in case1_shared_gate case1_split_gate case1_sensitivity case5_dual_node; do
    log=$(ngspice -b "$deck.sp" 2>&1) || status=1

    # ngspice keeps going after a failed measurement, so errors are caught from the log.
    if printf '%s\n' "$log" | grep -q '^Error'; then
        printf '%s\n' "$log" | grep '^Error' >&2
        status=1
    fi

    echo "deck = $deck.sp"
    printf '%s\n' "$log" | awk '/^case[0-9]_[A-Za-z0-9_]+ = / { printf "%s = %.4g\n", $1, $3 }'
done

# The BSIM4 parameter check writes its warnings to this file in the working directory.
rm -f bsim4v5.out
exit $status
