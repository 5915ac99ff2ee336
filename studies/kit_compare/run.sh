#!/usr/bin/env bash
# sky130_fd_sc_hd__inv_1 and maj3_1 through our characteriser at tt, beside the
# kit's Liberty at the same points. Run from anywhere; it takes several minutes.
set -euo pipefail
cd "$(dirname "$0")/../.."
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"

mkdir -p build/kit_compare
signoff extract signoff/hcg.toml sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__maj3_1 \
  --out build/kit_compare/extract --to build/kit_compare/extracted > /dev/null

tclsh studies/kit_compare/compare.tcl | tee build/kit_compare/compare.txt
