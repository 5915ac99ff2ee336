<!-- hcg_maj3_4, written by characterise/views.tcl from hcg15t__tt_025C_1v80.lib and hcg15t__ss_100C_1v60.lib -->
# hcg_maj3_4

hcg_maj3_4 computes X = (A&B)|(B&C)|(C&A). Its counterpart in the kit is sky130_fd_sc_hd__maj3_4.

| Pin | Direction |
| --- | --- |
| A | input |
| B | input |
| C | input |
| X | output |
| VPWR, VGND, VPB, VNB | supply and bodies |

Area: 28.152 um2 (the kit's cell: 13.763 um2).

Figures at an input slew of 0.0230506 ns and a load of 10.32 fF (four hcg_inv_1 inputs). Delays run from 50 % to 50 %. Our slews run from 10 % to 90 % and the kit's from 20 % to 80 %, so the same slew value is a somewhat steeper ramp in the kit's tables. Energy is the internal energy of one rising and one falling output, input capacitance the mean of rise and fall.

| Corner | Cell | Pin | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) | Input capacitance (fF) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_025C_1v80 | hcg_maj3_4 | A | 187.9 | 464.7 | 92.0 | 137.6 | 71.61 | 3.18 |
| tt_025C_1v80 | hcg_maj3_4 | B | 190.6 | 465.6 | 90.0 | 137.6 | 71.87 | 3.49 |
| tt_025C_1v80 | hcg_maj3_4 | C | 179.6 | 431.4 | 93.3 | 137.9 | 68.25 | 1.67 |
| tt_025C_1v80 | sky130_fd_sc_hd__maj3_4 | A | 175.2 | 338.4 | 56.1 | 68.1 | 64.93 | 4.38 |
| tt_025C_1v80 | sky130_fd_sc_hd__maj3_4 | B | 166.3 | 326.6 | 56.5 | 70.6 | 58.60 | 4.14 |
| tt_025C_1v80 | sky130_fd_sc_hd__maj3_4 | C | 177.8 | 336.9 | 56.1 | 68.1 | 65.76 | 4.96 |
| ss_100C_1v60 | hcg_maj3_4 | A | 315.3 | 696.0 | 143.0 | 202.2 | 55.29 | 3.11 |
| ss_100C_1v60 | hcg_maj3_4 | B | 320.5 | 700.4 | 141.0 | 198.2 | 55.70 | 3.42 |
| ss_100C_1v60 | hcg_maj3_4 | C | 299.6 | 649.4 | 145.9 | 204.2 | 52.88 | 1.64 |
| ss_100C_1v60 | sky130_fd_sc_hd__maj3_4 | A | 364.9 | 640.6 | 103.2 | 128.1 | 51.37 | 4.42 |
| ss_100C_1v60 | sky130_fd_sc_hd__maj3_4 | B | 327.4 | 627.9 | 109.7 | 124.8 | 47.11 | 4.18 |
| ss_100C_1v60 | sky130_fd_sc_hd__maj3_4 | C | 372.4 | 633.4 | 103.6 | 114.2 | 54.20 | 5.00 |
