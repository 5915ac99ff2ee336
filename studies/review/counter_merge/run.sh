#!/usr/bin/env bash
# Synthesis of the tmr_counter4 readings and the kept fix, with cell counts
set -euo pipefail
cd "$(dirname "$0")"
here=$(pwd)
export TMPDIR=/tmp
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
ln -s "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" "$work/"

designs="counter_plain counter_shared_voter counter_own_voters counter_kept counter_kept_common"

# where the registers merge
for design in counter_shared_voter counter_own_voters; do
    (cd "$work" && yosys -q -p "read_verilog $here/$design.v; script $here/trace.ys" >/dev/null)
    read -r after_proc after_opt_merge after_coarse after_techmap after_abc after_opt < <(awk '{printf "%s ", $1} END {print ""}' "$work/trace.txt")
    rm "$work/trace.txt"
    echo "$design.adff_cells_after_proc = $after_proc"
    echo "$design.adff_cells_after_opt_merge = $after_opt_merge"
    echo "$design.adff_cells_after_coarse = $after_coarse"
    echo "$design.dff_bits_before_abc = $after_techmap"
    echo "$design.dff_bits_after_abc = $after_abc"
    echo "$design.dff_bits_after_opt_fast = $after_opt"
done

# mapped netlists
for design in $designs; do
    (cd "$work" && yosys -q -p "read_verilog $here/$design.v; script $here/synth.ys; design -save mapped;
                 script $here/flatten.ys; write_json $work/$design.flow.json;
                 script $here/share_all.ys; write_json $work/$design.flat_share_all.json;
                 design -load mapped; script $here/share_all.ys; script $here/flatten.ys; write_json $work/$design.hier_share_all.json" >/dev/null)
    for stage in flow flat_share_all hier_share_all; do
        python3 count_netlist.py "$work/$design.$stage.json" "$design.$stage"
    done
done

# kept copies under synth -hieropt (ORFS SYNTH_OPT_HIER)
for design in counter_kept counter_kept_common; do
    yosys -q -p "read_verilog $design.v; hierarchy -check -top tmr_counter4; synth -flatten -hieropt -top tmr_counter4;
                 script flatten.ys; tee -q -o $work/$design.hieropt select -count t:\$_DFF_PN0_" >/dev/null
    echo "$design.hieropt.dff_bits = $(awk '{print $1}' "$work/$design.hieropt")"
done
