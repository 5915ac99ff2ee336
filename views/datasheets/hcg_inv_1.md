<!-- hcg_inv_1, written by characterise/views.tcl from hcg15t__tt_025C_1v80.lib and hcg15t__ss_100C_1v60.lib -->
# hcg_inv_1

hcg_inv_1 computes Y = !A. Its counterpart in the kit is sky130_fd_sc_hd__inv_1.

| Pin | Direction |
| --- | --- |
| A | input |
| Y | output |
| VPWR, VGND, VPB, VNB | supply and bodies |

Area: 7.038 um2 (the kit's cell: 3.754 um2).

Figures at an input slew of 0.0230506 ns and a load of 10.32 fF (four hcg_inv_1 inputs). Delays run from 50 % to 50 %. Our slews run from 10 % to 90 % and the kit's from 20 % to 80 %, so the same slew value is a somewhat steeper ramp in the kit's tables. Energy is the internal energy of one rising and one falling output, input capacitance the mean of rise and fall.

| Corner | Cell | Pin | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Energy (fJ) | Input capacitance (fF) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_025C_1v80 | hcg_inv_1 | A | 77.7 | 48.9 | 143.8 | 71.2 | 7.04 | 2.58 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A | 82.8 | 52.8 | 94.2 | 51.4 | 6.27 | 2.30 |
| ss_100C_1v60 | hcg_inv_1 | A | 98.9 | 72.4 | 185.7 | 111.9 | 5.93 | 2.54 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A | 121.4 | 93.5 | 143.3 | 99.3 | 5.55 | 2.24 |
