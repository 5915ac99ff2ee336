# Sourced by the run.sh of each latch study, after it sets $here: checks
# for the kit's models and ngspice, makes a scratch folder whose .spiceinit
# holds the kit's start-up, and defines run_deck.
library="${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined/sky130.lib.spice"
if [ ! -f "$library" ]; then
    echo "missing model library $library" >&2
    exit 1
fi
command -v ngspice >/dev/null || { echo "ngspice not found" >&2; exit 1; }

root=$(cd "$here/../../.." && pwd)
. "$root/studies/run_folder.sh"
status=0

# run_deck DECK PREFIX runs $here/DECK.sp into $work/DECK.log, sets status=1
# on any error, and prints its figures as "PREFIXname = value", each checked
# to be a number; it leaves them in $work/figures.
run_deck() {
    deck=$1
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

    grep -E '^[a-z][A-Za-z0-9_.]* = ' "$log" | grep -v '^deck_complete' >"$work/figures" || true
    while read -r name equals value; do
        case "$value" in
            ''|*[!0-9eE.+-]*) echo "$deck: unparsed figure $name = $value" >&2; status=1 ;;
            *) printf '%s%s = %s\n' "$2" "$name" "$value" ;;
        esac
    done <"$work/figures"
}
