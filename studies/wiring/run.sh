#!/usr/bin/env bash
# Wiring capacitance of each pin net, hcg15t cells beside their kit counterparts,
# and hcg_inv_1 and hcg_maj3_1 drawn at the rails. Run from anywhere after `make`.
set -euo pipefail
cd "$(dirname "$0")/../.."
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
python=${PYTHON:-python3}

# the rail-aligned variants: the committed tables with every device at its rail
mkdir -p build/study
for family in inv maj3; do
  sed -e "s/^cell .*/cell     ${family}_rail/" -e '/^align /d' "generator/topology/$family.tcl" > "build/study/${family}_rail.tcl"
  echo "align    rail  nfet pfet" >> "build/study/${family}_rail.tcl"
  mkdir -p "build/drives/run/hcg_${family}_rail_1"
  (cd "build/drives/run/hcg_${family}_rail_1" &&
    HCG_FAMILY=${family}_rail HCG_DRIVE=1 HCG_BUILD="$PWD/../.." HCG_TOPOLOGY="$OLDPWD/build/study/${family}_rail.tcl" \
    magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
    "$OLDPWD/generator/build_cell.tcl" > magic.log 2>&1)
done

ours=(hcg_inv_1 hcg_buf_8 hcg_maj3_1 hcg_maj3_4)
kit=(sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__maj3_4)
signoff extract signoff/hcg.toml "${ours[@]}" "${kit[@]}" > /dev/null
for cell in hcg_inv_rail_1 hcg_maj3_rail_1; do
  signoff extract signoff/generate.toml -D cell=$cell $cell > /dev/null
done

printf '%-24s %-4s %8s\n' cell pin fF
for cell in hcg_inv_1 hcg_inv_rail_1 sky130_fd_sc_hd__inv_1; do
  "$python" checks/wiring.py "build/extracted/$cell.spice" A Y | sed "s/^/$cell /"
done
for cell in hcg_buf_8 sky130_fd_sc_hd__buf_8; do
  "$python" checks/wiring.py "build/extracted/$cell.spice" A X | sed "s/^/$cell /"
done
for cell in hcg_maj3_1 hcg_maj3_rail_1 sky130_fd_sc_hd__maj3_1 hcg_maj3_4 sky130_fd_sc_hd__maj3_4; do
  "$python" checks/wiring.py "build/extracted/$cell.spice" A B C X | sed "s/^/$cell /"
done

# drain area per um of width of the inverters' devices
for cell in hcg_inv_1 hcg_inv_rail_1 sky130_fd_sc_hd__inv_1; do
  awk -v cell="$cell" '/^X/ { for (i = 1; i <= NF; i++) { split($i, kv, "="); v[kv[1]] = kv[2] }
    printf "%s %s ad/w = %.3f um\n", cell, $6, v["ad"] / v["w"] }' "build/extracted/$cell.spice"
done
