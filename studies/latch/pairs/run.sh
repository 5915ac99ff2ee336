#!/bin/sh
# Runs the pair and single-strike decks of hcg_dlxtp_1 and prints their figures as "name = value" lines.
set -eu
here=$(cd "$(dirname "$0")" && pwd)
. "$here/../common.sh"

corners="tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 sf_025C_1v80 fs_025C_1v80 sf_100C_1v60 sf_n40C_1v60 fs_100C_1v60 fs_n40C_1v60"
pair_decks="pairs_store1_ss_100C_1v60 pairs_store0_ss_100C_1v60"
extracted="$root/build/extracted/hcg_dlxtp_1.spice"

# The extracted decks instantiate the cell with the ports in this order and strike
# its inner nets by name, so a netlist with other ports or without a net fails here.
ports="D GATE Q VGND VNB VPB VPWR"
strike_decks=""
for corner in $corners; do
    strike_decks="$strike_decks strikes_$corner"
done
if [ ! -f "$extracted" ]; then
    echo "missing extracted netlist $extracted" >&2
    status=1
elif ! grep -qix "\.subckt hcg_dlxtp_1 $ports" "$extracted"; then
    echo "$extracted: the .subckt line does not read '.subckt hcg_dlxtp_1 $ports'" >&2
    status=1
else
    for net in n0 n1 n2 n3 w0 w1 w2 w3 da dc qb s1 t1; do
        if ! grep -v '^\*' "$extracted" | grep -qiw "$net"; then
            echo "$extracted: no net $net to strike" >&2
            status=1
        fi
    done
    for corner in $corners; do
        strike_decks="$strike_decks extracted_$corner"
    done
fi

# Each deck runs in its own folder. The decks go in three lanes that run side by
# side, each deck after the other in its lane, so at most three ngspice runs are
# alive at once: the pair decks lead two lanes, which take fewer strike decks.
run_one() {
    (
        work="$work/$1"
        mkdir "$work"
        cp "$work/../.spiceinit" "$work/"
        status=0
        run_deck "$1" "${1}_" >"$work/printed"
        exit $status
    )
}
start_lane() {
    (
        trap - EXIT
        lane_status=0
        for deck in "$@"; do
            run_one "$deck" || lane_status=1
        done
        exit $lane_status
    ) &
}

started=$(date +%s)
set -- $strike_decks
first="$1 $2 $3"
second="$4 $5 $6"
shift 6
start_lane pairs_store1_ss_100C_1v60 $first
lanes=$!
start_lane pairs_store0_ss_100C_1v60 $second
lanes="$lanes $!"
start_lane "$@"
lanes="$lanes $!"
for lane in $lanes; do
    wait "$lane" || status=1
done
finished=$(date +%s)

# figures, and the checks on them
need() {
    if ! grep -q "^$2 = $3\$" "$work/$1/figures"; then
        echo "$1: $2 is not $3" >&2
        status=1
    fi
}
value() {
    sed -n "s/^$2 = //p" "$work/$1/figures"
}

for deck in $pair_decks $strike_decks; do
    cat "$work/$deck/printed"
done

for deck in $pair_decks $strike_decks; do
    for level in d_equal d_opposite; do
        case "$deck" in
            pairs_store1_*)
                need "$deck" "store1_${level}_stored_ok" 1
                need "$deck" "store1_${level}_no_strike_held" 1 ;;
            pairs_store0_*)
                need "$deck" "store0_${level}_stored_ok" 1
                need "$deck" "store0_${level}_no_strike_held" 1 ;;
            *)
                for stored in 1 0; do
                    need "$deck" "store${stored}_${level}_stored_ok" 1
                    need "$deck" "store${stored}_${level}_no_strike_held" 1
                done ;;
        esac
    done
    need "$deck" unwritten_runs 0
done

# The ladder is a measurement, so its flipping pairs are printed and not judged.
for deck in $pair_decks; do
    need "$deck" pairs 446
    echo "${deck}_flipping_pairs = $(value "$deck" flipping_pairs)"
done

# No single strike may upset the latch at any corner.
for deck in $strike_decks; do
    need "$deck" strikes 88
    collected=$(value "$deck" least_collected_fC)
    if ! awk -v charge="${collected:-0}" 'BEGIN { exit !(charge > 98.0 && charge < 98.2) }'; then
        echo "$deck: a strike collected ${collected:-no} fC by its read, not 98.1 fC" >&2
        status=1
    fi
    upsets=$(value "$deck" upsets)
    echo "${deck}_upsets = ${upsets:-missing}"
    echo "${deck}_least_margin_V = $(value "$deck" least_margin_V)"
    if [ "${upsets:-missing}" != 0 ]; then
        echo "$deck: ${upsets:-an unknown number of} single strikes upset the latch" >&2
        grep '_upset = 1$' "$work/$deck/figures" >&2 || true
        status=1
    fi
done
echo "elapsed_s = $((finished - started))"

exit $status
