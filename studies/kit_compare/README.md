# Kit cells through our characteriser

This study runs sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__maj3_1 through `char::run` at tt_025C_1v80, on netlists extracted as sign-off extracts them, with the kit's slew thresholds (20 % and 80 %) and on the kit cell's own table index. Each of our tables, reduced to the slowest side state of its input as our Liberty does it, is then compared with the kit's tt Liberty at all 49 points, and so is the input capacitance. Run `studies/kit_compare/run.sh` from any folder (it takes about 3 minutes). It writes the extraction, our results and a copy of the printed figures (`compare.txt`) under `build/kit_compare/`.

## Results

The figures below are the output of `run.sh` on 2026-12-19. A difference is (ours − kit) / kit. The median is taken over the signed differences and over their magnitudes, and the largest magnitude is given with the pin, slew and load where it occurs.

| Cell | Table | Median | Median magnitude | Largest magnitude | Pin | Slew (ns) | Load (pF) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| inv_1 | cell_rise | 25.69 % | 25.69 % | 60.12 % | A | 1.5000 | 0.00050 |
| inv_1 | cell_fall | −4.30 % | 4.30 % | 170.53 % | A | 1.5000 | 0.00050 |
| inv_1 | rise_transition | 29.57 % | 29.57 % | 38.96 % | A | 0.0100 | 0.00050 |
| inv_1 | fall_transition | −1.58 % | 3.06 % | 4.96 % | A | 0.6507 | 0.00050 |
| inv_1 | all | 4.91 % | 8.67 % | 170.53 % | A | 1.5000 | 0.00050 |
| maj3_1 | cell_rise | 4.96 % | 4.96 % | 9.60 % | B | 1.5000 | 0.15565 |
| maj3_1 | cell_fall | 2.58 % | 2.58 % | 7.87 % | C | 0.0231 | 0.00050 |
| maj3_1 | rise_transition | 10.94 % | 10.94 % | 18.99 % | C | 0.1225 | 0.00050 |
| maj3_1 | fall_transition | 5.24 % | 5.24 % | 15.43 % | C | 0.6507 | 0.00882 |
| maj3_1 | all | 6.40 % | 6.40 % | 18.99 % | C | 0.1225 | 0.00050 |

Our input capacitance is the charge into the pin over the swing, at a slew of 0.1225 ns and a load of 0.5 fF, and `capacitance` is the mean of the rise and fall values.

| Cell | Pin | Ours (fF) | Kit (fF) | Ours rise (fF) | Kit rise (fF) | Ours fall (fF) | Kit fall (fF) | Difference |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_1 | A | 2.422 | 2.302 | 2.422 | 2.390 | 2.422 | 2.214 | 5.23 % |
| maj3_1 | A | 2.953 | 2.745 | 2.966 | 2.821 | 2.939 | 2.669 | 7.56 % |
| maj3_1 | B | 2.988 | 2.538 | 2.996 | 2.659 | 2.981 | 2.416 | 17.74 % |
| maj3_1 | C | 3.513 | 3.052 | 3.528 | 3.145 | 3.499 | 2.959 | 15.11 % |

Note that the largest inv_1 cell_fall difference is at a point where the delay itself is close to zero (a 1.5 ns input into 0.5 fF), so the relative figure there says little.
