#!/bin/sh
# Runs the write decks of hcg_dlxtp_1 on the schematic and the extracted netlist, and prints their figures and a table.
set -eu
here=$(cd "$(dirname "$0")" && pwd)
. "$here/../common.sh"

corners="tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 sf_025C_1v80 fs_025C_1v80 sf_100C_1v60 sf_n40C_1v60 fs_100C_1v60 fs_n40C_1v60"
extracted="$root/build/extracted/hcg_dlxtp_1.spice"
: >"$work/table"

for view in schematic extracted; do
    if [ "$view" = extracted ] && [ ! -f "$extracted" ]; then
        echo "missing $extracted (made by make); the extracted corners were not run" >&2
        status=1
        continue
    fi
    for corner in $corners; do
        deck="${view}_$corner"
        run_deck "$deck" "${deck}_"
        sed "s/^/$view $corner /" "$work/figures" >>"$work/table"

        # Every corner must write and read back both values.
        if [ "$(grep -c '^write[01]_written = 1$' "$work/figures")" -ne 2 ]; then
            echo "$deck: the latch did not write and read back both values" >&2
            status=1
        fi
    done
done

run_deck margin_ss_100C_1v60 margin_ss_100C_1v60_
for search in pulse_write1 pulse_write0 setup_write1 setup_write0; do
    grep -q "^${search}_found = 1$" "$work/figures" ||
        echo "margin_ss_100C_1v60: no $search setting within the search wrote" >&2
done

# one line a corner: written flags and delays in ps
echo
printf '%-10s %-13s %3s %3s %9s %9s %9s %9s %9s %9s\n' view corner w1 w0 \
    n0_w1 n0_w0 q_w1 q_w0 dq_rise dq_fall
awk '
    { value[$1 " " $2, $3] = $5; if (!(($1 " " $2) in seen)) { seen[$1 " " $2] = 1; order[++count] = $1 " " $2 } }
    function get(key, name) { return ((key, name) in value) ? value[key, name] : "-" }
    function ps(key, name) { return ((key, name) in value) ? sprintf("%.1f", value[key, name]) : "-" }
    END {
        for (i = 1; i <= count; i++) {
            key = order[i]; split(key, part, " ")
            printf "%-10s %-13s %3s %3s %9s %9s %9s %9s %9s %9s\n", part[1], part[2],
                get(key, "write1_written"), get(key, "write0_written"),
                ps(key, "write1_gate_to_n0_ps"), ps(key, "write0_gate_to_n0_ps"),
                ps(key, "write1_gate_to_q_ps"), ps(key, "write0_gate_to_q_ps"),
                ps(key, "d_to_q_rise_ps"), ps(key, "d_to_q_fall_ps")
        }
    }' "$work/table"

exit $status
