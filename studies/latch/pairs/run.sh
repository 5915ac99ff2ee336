#!/bin/sh
# Runs the pair and input-stage strike decks of hcg_dlxtp_1 and prints their figures as "name = value" lines.
set -eu
here=$(cd "$(dirname "$0")" && pwd)
. "$here/../common.sh"

run_deck pairs_ss_100C ""
figures="$work/figures"

# Both values must be stored before the strikes, and no single site may flip at 100 fC.
for stored in 1 0; do
    grep -q "^store${stored}_stored_ok = 1$" "$figures" || { echo "stored value $stored was not written" >&2; status=1; }
done
if [ "$(grep -c '_alone_100fC_held = 1$' "$figures")" -ne 32 ]; then
    echo "a single site flipped the latch at 100 fC, or a single-site run is missing" >&2
    status=1
fi

# Single strikes on the D input stage, with D equal to the stored value and
# opposite to it. At ss none may upset the latch; the sf deck at -40 C is
# the failing case of a listed miss, so its upsets are printed, not judged.
for deck in drivers_ss_100C_1v60 drivers_sf_n40C_1v60; do
    run_deck "$deck" "${deck}_"
    for stored in 1 0; do
        for level in equal opposite; do
            grep -q "^store${stored}_d_${level}_stored_ok = 1$" "$work/figures" ||
                { echo "$deck: stored value $stored with D $level was not written" >&2; status=1; }
        done
    done
done
if ! grep -q '^upsets = 0$' "$work/drivers_ss_100C_1v60.log"; then
    echo "drivers_ss_100C_1v60: a single strike on the D input stage upset the latch" >&2
    status=1
fi

exit $status
