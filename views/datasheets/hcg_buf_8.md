<!-- hcg_buf_8, written by characterise/views.tcl from hcg15t__tt_025C_1v80.lib and hcg15t__ss_100C_1v60.lib -->
# hcg_buf_8

hcg_buf_8 computes X = A. Its counterpart in the kit is sky130_fd_sc_hd__buf_8.

| Pin | Direction |
| --- | --- |
| A | input |
| X | output |
| VPWR, VGND, VPB, VNB | supply and bodies |

Area: 21.114 um2 (the kit's cell: 15.014 um2).

Figures at an input slew of 0.0230506 ns and a load of 10.32 fF (four hcg_inv_1 inputs). Delays run from 50 % to 50 %. Our slews run from 10 % to 90 % and the kit's from 20 % to 80 %, so the same slew value is a somewhat steeper ramp in the kit's tables. Energy is the internal energy of one rising and one falling output, input capacitance the mean of rise and fall.

| Corner | Cell | Pin | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) | Input capacitance (fF) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_025C_1v80 | hcg_buf_8 | A | 57.7 | 74.4 | 34.1 | 27.5 | 113.20 | 7.74 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_8 | A | 80.4 | 107.1 | 31.9 | 25.4 | 105.15 | 7.01 |
| ss_100C_1v60 | hcg_buf_8 | A | 81.9 | 102.5 | 47.1 | 39.3 | 91.54 | 7.61 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_8 | A | 139.3 | 188.0 | 52.3 | 42.6 | 87.46 | 6.86 |
