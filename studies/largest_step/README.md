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

Both largest absolute energy differences at 20 and 50 ps are on the latch's GATE arc, whose energies are 100 to 300 fJ. Below 10 fJ the relative differences grow on small figures (hcg_inv_1's falling output at ff, 1.5 ns and 181 fF, whose energy is -0.97 fJ, moves by 0.026 fJ at 50 ps). At 50 ps every delay and slew stays within 1 % of the 1 ps run, as at 20 ps, and every energy above 10 fJ within 1 %; at 100 ps hcg_maj3_1's rising energy at ff, 1.5 ns and 181 fF moves by 3.4 %. The characteriser therefore takes 50 ps, which cuts an hcg_maj3_1 job at tt from 98 s of ngspice CPU to 69 s in the profiles of `doc/budget.rst`.
