<!-- hcg_dlxtp_1, written by characterise/views.tcl from hcg15t__tt_025C_1v80.lib and hcg15t__ss_100C_1v60.lib -->
# hcg_dlxtp_1

hcg_dlxtp_1 is a DICE latch, transparent while GATE is high (Q = D). Its counterpart in the kit is sky130_fd_sc_hd__dlxtp_1, which is not hardened.

| Pin | Direction |
| --- | --- |
| D | input |
| GATE | input, enable |
| Q | output |
| VPWR, VGND, VPB, VNB | supply and bodies |

Area: 53.958 um2 (the kit's cell: 15.014 um2).

Figures at an input slew of 0.0230506 ns and a load of 10.32 fF (four hcg_inv_1 inputs), constraints at GATE and D slews of 0.0230506 ns. Delays run from 50 % to 50 %; our slews from 10 % to 90 % and the kit's from 20 % to 80 %. Setup and hold are the larger of D rising and D falling; energy is the internal energy of one rising and one falling Q.

| Corner | Cell | D to Q rise (ps) | D to Q fall (ps) | GATE to Q rise (ps) | GATE to Q fall (ps) | Setup (ps) | Hold (ps) | Least GATE pulse (ps) | Energy, D arc (fJ) | D capacitance (fF) | GATE capacitance (fF) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_025C_1v80 | hcg_dlxtp_1 | 479.2 | 451.1 | 361.3 | 319.9 | 272.7 | -233.2 | 128.1 | 283.12 | 2.33 | 6.14 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlxtp_1 | 362.1 | 243.5 | 345.3 | 288.5 | 194.8 | -25.7 | 194.9 | 40.88 | 1.77 | 1.75 |
| ss_100C_1v60 | hcg_dlxtp_1 | 732.4 | 699.7 | 556.3 | 509.5 | 428.0 | -371.4 | 212.7 | 240.44 | 2.29 | 6.08 |
| ss_100C_1v60 | sky130_fd_sc_hd__dlxtp_1 | 725.8 | 476.7 | 696.3 | 564.6 | 428.3 | -56.4 | 418.1 | 33.22 | 1.66 | 1.64 |
