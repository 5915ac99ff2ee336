#!/bin/sh
# Runs the pair strike deck of hcg_dlxtp_1 and prints its figures as "name = value" lines.
set -eu
here=$(cd "$(dirname "$0")" && pwd)

library="${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined/sky130.lib.spice"
if [ ! -f "$library" ]; then
    echo "missing model library $library" >&2
    exit 1
fi
command -v ngspice >/dev/null || { echo "ngspice not found" >&2; exit 1; }

# ngspice writes bsim4v5.out into its working folder, so it runs in a scratch folder.
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp "$here/.spiceinit" "$work/"

status=0
deck=pairs_ss_100C
log="$work/$deck.log"
if ! (cd "$work" && ngspice -b "$here/$deck.sp") >"$log" 2>&1; then
    echo "$deck: ngspice exited with an error" >&2
    status=1
fi

# ngspice goes on after a failed measurement or an aborted run, so the log is searched.
if grep -E '^Error|aborted|Timestep too small|failed!|Warning from checkvalid|no such variable' "$log" >&2; then
    echo "$deck: simulation errors above" >&2
    status=1
fi
if ! grep -q '^deck_complete = 1$' "$log"; then
    echo "$deck: control block did not finish" >&2
    status=1
fi

# figures, each checked to be a number
figures="$work/figures"
grep -E '^[a-z][A-Za-z0-9_.]* = ' "$log" | grep -v '^deck_complete' >"$figures" || true
while read -r name equals value; do
    case "$value" in
        ''|*[!0-9eE.+-]*) echo "unparsed figure $name = $value" >&2; status=1 ;;
        *) printf '%s = %s\n' "$name" "$value" ;;
    esac
done <"$figures"

# Both values must be stored before the strikes, and no single site may flip at 100 fC.
for stored in 1 0; do
    grep -q "^store${stored}_stored_ok = 1$" "$figures" || { echo "stored value $stored was not written" >&2; status=1; }
done
if [ "$(grep -c '_alone_100fC_held = 1$' "$figures")" -ne 16 ]; then
    echo "a single site flipped the latch at 100 fC, or a single-site run is missing" >&2
    status=1
fi

exit $status
