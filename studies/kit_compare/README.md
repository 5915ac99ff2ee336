# Kit cells through our characteriser

This study runs sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__maj3_1 through `char::run` at tt_025C_1v80, on netlists extracted as sign-off extracts them, with the kit's slew thresholds (20 % and 80 %) and on the kit cell's own table index. Each of our tables, reduced to the slowest side state of its input as our Liberty does it, is then compared with the kit's tt Liberty at all 49 points, and so is the input capacitance. Run `studies/kit_compare/run.sh` from any folder (it takes about 3 minutes). It writes the extraction, our results and a copy of the printed figures (`compare.txt`) under `build/kit_compare/`.

## Results

The figures below are the output of `run.sh` on 2026-12-20, on commit 81b3b92, where every ngspice session starts with the kit's own initialisation. A difference is (ours − kit) / kit. The median is taken over the signed differences and over their magnitudes, and the largest magnitude is given with the pin, slew and load where it occurs.

| Cell | Table | Median | Median magnitude | Largest magnitude | Pin | Slew (ns) | Load (pF) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| inv_1 | cell_rise | 25.82 % | 25.82 % | 60.10 % | A | 1.5000 | 0.00050 |
| inv_1 | cell_fall | −3.92 % | 3.92 % | 170.82 % | A | 1.5000 | 0.00050 |
| inv_1 | rise_transition | 29.70 % | 29.70 % | 39.24 % | A | 0.0100 | 0.00050 |
| inv_1 | fall_transition | −1.57 % | 3.31 % | 5.62 % | A | 0.6507 | 0.00050 |
| inv_1 | all | 5.08 % | 9.19 % | 170.82 % | A | 1.5000 | 0.00050 |
| maj3_1 | cell_rise | 5.04 % | 5.04 % | 9.66 % | B | 0.0231 | 0.15565 |
| maj3_1 | cell_fall | 2.67 % | 2.67 % | 7.91 % | C | 0.0231 | 0.00050 |
| maj3_1 | rise_transition | 11.32 % | 11.32 % | 19.71 % | C | 0.1225 | 0.00050 |
| maj3_1 | fall_transition | 5.62 % | 5.62 % | 15.52 % | C | 0.6507 | 0.00882 |
| maj3_1 | all | 6.52 % | 6.52 % | 19.71 % | C | 0.1225 | 0.00050 |

Our input capacitance is the charge into the pin over the swing, at a slew of 0.1225 ns and a load of 0.5 fF, and `capacitance` is the mean of the rise and fall values.

| Cell | Pin | Ours (fF) | Kit (fF) | Ours rise (fF) | Kit rise (fF) | Ours fall (fF) | Kit fall (fF) | Difference |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_1 | A | 2.421 | 2.302 | 2.421 | 2.390 | 2.421 | 2.214 | 5.18 % |
| maj3_1 | A | 2.955 | 2.745 | 2.964 | 2.821 | 2.945 | 2.669 | 7.64 % |
| maj3_1 | B | 2.989 | 2.538 | 2.994 | 2.659 | 2.984 | 2.416 | 17.76 % |
| maj3_1 | C | 3.516 | 3.052 | 3.526 | 3.145 | 3.505 | 2.959 | 15.19 % |

Note that the largest inv_1 cell_fall difference is at a point where the delay itself is close to zero (a 1.5 ns input into 0.5 fF), so the relative figure there says little.
