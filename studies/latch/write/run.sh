#!/bin/sh
# Runs the write decks of hcg_dlxtp_1 and prints their figures as "name = value" lines.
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
for deck in readback_ss_100C readback_sf_100C readback_sf_m40C readback_fs_100C readback_fs_m40C \
        readback_min_write margin_ss_100C; do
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
    grep -E '^[a-z][A-Za-z0-9_.]* = ' "$log" | grep -v '^deck_complete' >"$work/figures" || true
    while read -r name equals value; do
        case "$value" in
            ''|*[!0-9eE.+-]*) echo "$deck: unparsed figure $name = $value" >&2; status=1 ;;
            *) printf '%s_%s = %s\n' "$deck" "$name" "$value" ;;
        esac
    done <"$work/figures"

    # The chosen widths must write at every corner.
    case "$deck" in
        readback_min_write) ;;
        readback_*)
            if [ "$(grep -c '^write[01]_written = 1$' "$log")" -ne 2 ]; then
                echo "$deck: the chosen widths did not write and read back both values" >&2
                status=1
            fi ;;
    esac
done

exit $status
