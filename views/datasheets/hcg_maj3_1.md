<!-- hcg_maj3_1, written by characterise/views.tcl from hcg15t__tt_025C_1v80.lib and hcg15t__ss_100C_1v60.lib -->
# hcg_maj3_1

hcg_maj3_1 computes X = (A&B)|(B&C)|(C&A). Its counterpart in the kit is sky130_fd_sc_hd__maj3_1.

| Pin | Direction |
| --- | --- |
| A | input |
| B | input |
| C | input |
| X | output |
| VPWR, VGND, VPB, VNB | supply and bodies |

Area: 23.460 um2 (the kit's cell: 10.010 um2).

Figures at an input slew of 0.0230506 ns and a load of 10.32 fF (four hcg_inv_1 inputs). Delays run from 50 % to 50 %. Our slews run from 10 % to 90 % and the kit's from 20 % to 80 %, so the same slew value is a somewhat steeper ramp in the kit's tables. Energy is the internal energy of one rising and one falling output, input capacitance the mean of rise and fall.

| Corner | Cell | Pin | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) | Input capacitance (fF) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_025C_1v80 | hcg_maj3_1 | A | 160.7 | 304.3 | 157.0 | 134.8 | 27.46 | 3.23 |
| tt_025C_1v80 | hcg_maj3_1 | B | 164.6 | 309.8 | 154.9 | 128.7 | 28.19 | 3.81 |
| tt_025C_1v80 | hcg_maj3_1 | C | 153.3 | 274.1 | 157.5 | 136.5 | 24.51 | 1.66 |
| tt_025C_1v80 | sky130_fd_sc_hd__maj3_1 | A | 193.8 | 382.5 | 118.4 | 98.8 | 28.22 | 2.75 |
| tt_025C_1v80 | sky130_fd_sc_hd__maj3_1 | B | 188.3 | 373.7 | 119.1 | 106.9 | 25.46 | 2.54 |
| tt_025C_1v80 | sky130_fd_sc_hd__maj3_1 | C | 198.2 | 392.1 | 118.4 | 100.1 | 29.00 | 3.05 |
| ss_100C_1v60 | hcg_maj3_1 | A | 251.5 | 453.1 | 214.3 | 204.0 | 21.97 | 3.15 |
| ss_100C_1v60 | hcg_maj3_1 | B | 259.2 | 463.6 | 209.5 | 192.1 | 22.77 | 3.74 |
| ss_100C_1v60 | hcg_maj3_1 | C | 237.5 | 411.4 | 216.5 | 206.5 | 19.68 | 1.62 |
| ss_100C_1v60 | sky130_fd_sc_hd__maj3_1 | A | 359.8 | 830.5 | 194.9 | 218.1 | 21.82 | 2.63 |
| ss_100C_1v60 | sky130_fd_sc_hd__maj3_1 | B | 346.1 | 832.6 | 201.0 | 213.2 | 20.10 | 2.45 |
| ss_100C_1v60 | sky130_fd_sc_hd__maj3_1 | C | 365.8 | 846.9 | 194.9 | 193.2 | 23.26 | 2.96 |
