# Largest time step of a table point

The characteriser's arc points run with `.option method=gear reltol=1e-4 trtol=0.05` and a largest step that holds only the long flat ends of the energy windows. This study runs table points as the characteriser runs them (each with its own windows and settle times) at largest steps of 1, 20, 50 and 100 ps, and compares each figure with the 1 ps run of the same point.

The points are three input slews (10 ps, 122 ps and 1.5 ns) by three loads (0.5, 9.5 and 181 fF, times the drive) of hcg_inv_1's arc, hcg_maj3_1's first two arcs and hcg_dlxtp_1's D and GATE arcs, at tt and at ff, -40 C, 1.95 V: 90 points at each step. `run.sh [JOBS]` needs the extracted netlists of `make`, writes `results.txt` (one line a point: cell, arc, corner, slew and load index, step, then rise and fall delay, slew and energy in ns and pJ) and prints the summary that `summary.tcl` makes of it, kept as `summary.txt`.

## Result

Run of 2026-12-21 on the netlists of the committed cells, three points at a time (about 60 minutes). The largest difference from the 1 ps run over the 90 points, for each kind of figure:

| Largest step | Delay | Slew | Energy, largest difference | Energy above 10 fJ |
|---|---|---|---|---|
| 20 ps | 0.36 % | 0.68 % | 0.50 fJ (of 300 fJ) | 0.20 % |
| 50 ps | 0.56 % | 0.73 % | 0.79 fJ (of 235 fJ) | 0.74 % |
| 100 ps | 0.47 % | 0.66 % | 2.0 fJ (of 124 fJ) | 3.4 % |

Both largest absolute energy differences at 20 and 50 ps are on the latch's GATE arc, whose energies are 100 to 300 fJ. Below 10 fJ the relative differences grow on small figures (hcg_inv_1's falling output at ff, 1.5 ns and 181 fF, whose energy is -0.97 fJ, moves by 0.026 fJ at 50 ps). At 50 ps every delay and slew of these points stays within 1 % of the 1 ps run, as at 20 ps.

The points miss the loads between the middle and the largest. There, at 0.65 ns and 67.9 fF, hcg_maj3_1's rising energy at 50 ps lies 1.45 % below the 1 ps run at tt and 1.57 % at ff (7.342 against 7.450 fJ at tt, 7.437 fJ at 20 ps), and the whole 67.9 fF column of its two arcs lies 1.0 to 1.3 % low (a reviewer's runs of 2026-12-21, finding R46 of the design review). So the combinational cells keep 20 ps. The latch's arc points take 50 ps: on this study's points they stay within 0.56 % of the 1 ps run in delay and slew and 0.45 % in energy, and the reviewer's whole D and GATE tables at tt at 50 ps lie within 0.56 % of those at 20 ps.
