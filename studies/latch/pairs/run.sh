#!/bin/sh
# Runs the pair strike deck of hcg_dlxtp_1 and prints its figures as "name = value" lines.
set -eu
here=$(cd "$(dirname "$0")" && pwd)
. "$here/../common.sh"

run_deck pairs_ss_100C ""
figures="$work/figures"

# Both values must be stored before the strikes, and no single site may flip at 100 fC.
for stored in 1 0; do
    grep -q "^store${stored}_stored_ok = 1$" "$figures" || { echo "stored value $stored was not written" >&2; status=1; }
done
if [ "$(grep -c '_alone_100fC_held = 1$' "$figures")" -ne 16 ]; then
    echo "a single site flipped the latch at 100 fC, or a single-site run is missing" >&2
    status=1
fi

exit $status
