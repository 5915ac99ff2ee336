#!/usr/bin/env bash
# Hold of a stored 1 in sky130_fd_sc_hd__dlxtp_1 under three pass criteria, and the kit's Liberty values
set -euo pipefail
cd "$(dirname "$0")"
here=$(pwd)
root=$(cd "$here/../../.." && pwd)
. "$root/studies/run_folder.sh"

(cd "$work" && OMP_THREAD_LIMIT=1 ngspice -b "$here/latch_hold.sp" > "$work/latch_hold.out" 2>&1)

# Q never rises at the low bracket, so its "when" measure fails there by design.
if grep -E '^Error' "$work/latch_hold.out" | grep -v 'measure  q_rise  when(WHEN) : out of interval'; then
    echo "latch_hold.sp reported errors" >&2
    exit 1
fi
grep -E '^latch\.' "$work/latch_hold.out"

python3 liberty_hold.py
