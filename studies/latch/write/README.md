# Write study of hcg_dlxtp_1

hcg_dlxtp_1 is a DICE latch that is transparent while GATE is high, with Q = D. It stores D on nodes n0 and n2 and its inverse on n1 and n3. Node i is pulled up by MPi, gated by n(i-1), and pulled down by MNi, gated by n(i+1). Each node has a pull-down write stack of two nfets: the clock nfet MCi, gated by GATE, next to the node, and the data nfet MDi below it, gated by da for n0 and n2 and by dc for n1 and n3. The input stage gives da = !D and dc = !da. While GATE is high, the two stacks whose data nfet is on pull their nodes low, and the other two nodes rise through their core pfets once their neighbours have fallen. No net but GATE reaches more than one clock nfet, and no write pfet or GATE inverter is left. A guard gate reads n0 and n2 and drives qb, and an output inverter drives Q. The cell has 26 transistors.

A write is a fight between a stack and the core pfet of the node it pulls down, which stays on until the neighbour node rises. The stack width against the core pfet width therefore sets the write margin, and the wiring on the storage nodes sets much of the delay. This study writes both values at nine corners, on the schematic with the wiring of the final layout and on the extracted netlist. The width sweep in `../sweep/` runs the same bench over the candidate widths.

## Decks

| File | Contents |
|------|----------|
| `schematic.spice` | The flat schematic `../dlxtp.spice` wrapped as instance `xh`, with the widths of `../widths.spice`, the wiring capacitance of `../wiring.spice` and the device wrappers of `../devices.spice` |
| `extracted.spice` | The extracted cell `build/extracted/hcg_dlxtp_1.spice` as instance `xh`, with no added wiring |
| `bench.spice` | Sources, stimulus, the 10 fF load on Q and the measurements, shared by every deck here and in `../sweep/` |
| `schematic_*.sp`, `extracted_*.sp` | One deck a corner, named after it (`schematic_ss_100C_1v60.sp`) |
| `margin_ss_100C_1v60.sp` | Least GATE pulse and least data setup that write, on the schematic at ss |

Both views are probed the same way (`v(xh.n0)`), because the layout labels n0 to n3, w0 to w3, da, dc, qb, s1 and t1. The extracted deck reaches the netlist by a path relative to this folder (`../../../build/extracted/hcg_dlxtp_1.spice`), so `make` must have built it in the same checkout.

The corners are the five Liberty corners (tt at 1.80 V and 25 C, ss at 1.60 V and 100 C, ff at 1.95 V and -40 C, sf and fs at 1.80 V and 25 C) and sf and fs at 1.60 V, at 100 C and at -40 C, with the sections of the kit's combined models. Every run uses the simulator options of the characterisation (`method=gear reltol=1e-4 trtol=0.05`, largest step 20 ps) and starts from the kit's ngspice start-up in the run folder's `.spiceinit`, with one thread and a fixed seed. With the default trapezoidal method the supply current rings for tens of nanoseconds after an edge, which matters for the energy window of the sweep.

## Testbench

D and GATE are ideal sources with 50 ps edges, and every time below is the middle of an edge. Q drives 10 fF. GATE is high at time zero with D low, so the operating point stores 0.

| Time (ns) | GATE | D | Check |
|-----------|------|---|-------|
| 0 to 0.5 | high | 0 | The operating point stores 0 |
| 1.0 | low | rises | |
| 2.0 to 2.3 | high | 1 | Write 1 |
| 2.5 | low | falls | |
| 4.3 | low | 0 | n0 to n3 and Q read 2 ns after GATE falls |
| 5.0 to 5.3 | high | 0 | Write 0 |
| 5.5 | low | rises | |
| 7.3 | low | 1 | n0 to n3 and Q read |
| 8.0 | low | falls | |
| 8.5 | rises and stays high | 0 | |
| 9.5 | high | rises | D to Q, rising |
| 12.0 | high | falls | D to Q, falling |

A value counts as written when n0 held the other value 100 ps before GATE rose and n0 to n3 and Q are within 10 % of the supply of their rails 2 ns after GATE falls. D turns against the new value 200 ps after GATE falls, so the read-back also shows that the latch holds with D opposed. GATE to n0 and GATE to Q run from the rising GATE to the first crossing of half supply. D to Q is taken with GATE held high.

The margin deck stores the old value at the operating point and writes the new one with a GATE pulse that rises at 2 ns. Two searches step up by 10 ps and stop at the first setting that writes. The GATE pulse search has D change 1 ns before GATE rises and goes up to 400 ps. The setup search holds GATE high for 1 ns and moves the D edge towards the falling GATE edge, up to 600 ps before it.

## Running

`studies/latch/write/run.sh` runs from any folder. It needs `ngspice` and `tclsh` on the path, `PDK_ROOT` set, and the extracted netlist from `make`. It prints every figure as a `name = value` line prefixed with its deck, then one line a corner with the written flags (w1, w0) and the delays in ps. It exits non-zero when a run or measurement fails, a figure is not a number, the extracted netlist is missing, or a corner does not write and read back both values. A margin search that finds no setting is named on standard error.

## Results

The tables below are the output of `studies/latch/write/run.sh` on 2026-12-20, which took 5 minutes 22 seconds. Both views have the final widths (stacks, core nfets and MNDC 0.84 um, core pfets 0.64 um, MNDA and guard nfets 0.65 um, MPDA and guard pfets 0.64 um, MPDC 0.84 um, output 0.65 and 1.00 um). The schematic carries the final layout's wiring from `../wiring.spice` (n0 to n3 1.83 to 3.82 fF, da 3.17 fF, dc 2.13 fF, qb 1.86 fF), and the extracted netlist is the one `make` built from that layout at 19:47 UTC. Each row gives the written flags of the write 1 and the write 0, GATE to n0 and GATE to Q for write 1 / write 0, and D to Q rising / falling with GATE high, all in ps.

### Schematic with the final wiring

| Corner | Write 1 | Write 0 | GATE to n0 (ps) | GATE to Q (ps) | D to Q (ps) |
|--------|---------|---------|-----------------|----------------|-------------|
| tt, 1.80 V, 25 C | 1 | 1 | 182.2 / 57.7 | 360.9 / 310.5 | 477.5 / 440.3 |
| ss, 1.60 V, 100 C | 1 | 1 | 288.4 / 97.5 | 554.1 / 493.8 | 729.4 / 682.2 |
| ff, 1.95 V, -40 C | 1 | 1 | 127.6 / 39.9 | 262.8 / 212.3 | 349.4 / 308.9 |
| sf, 1.80 V, 25 C | 1 | 1 | 186.9 / 47.7 | 369.1 / 308.4 | 487.4 / 453.0 |
| fs, 1.80 V, 25 C | 1 | 1 | 187.6 / 72.8 | 367.9 / 327.8 | 485.8 / 448.5 |
| sf, 1.60 V, 100 C | 1 | 1 | 226.1 / 64.5 | 447.4 / 382.7 | 587.6 / 548.7 |
| sf, 1.60 V, -40 C | 1 | 1 | 242.1 / 47.5 | 500.6 / 411.4 | 655.8 / 630.9 |
| fs, 1.60 V, 100 C | 1 | 1 | 254.0 / 117.8 | 482.6 / 444.0 | 630.6 / 589.6 |
| fs, 1.60 V, -40 C | 1 | 1 | 218.6 / 74.1 | 450.1 / 394.0 | 593.9 / 556.8 |

### Extracted layout

| Corner | Write 1 | Write 0 | GATE to n0 (ps) | GATE to Q (ps) | D to Q (ps) |
|--------|---------|---------|-----------------|----------------|-------------|
| tt, 1.80 V, 25 C | 1 | 1 | 178.4 / 53.7 | 364.2 / 323.4 | 478.7 / 452.4 |
| ss, 1.60 V, 100 C | 1 | 1 | 286.0 / 89.6 | 561.4 / 508.6 | 729.4 / 698.7 |
| ff, 1.95 V, -40 C | 1 | 1 | 124.9 / 37.6 | 263.5 / 221.8 | 349.1 / 318.0 |
| sf, 1.80 V, 25 C | 1 | 1 | 184.5 / 44.7 | 375.1 / 325.5 | 490.9 / 468.4 |
| fs, 1.80 V, 25 C | 1 | 1 | 182.7 / 67.3 | 369.4 / 337.0 | 485.0 / 457.7 |
| sf, 1.60 V, 100 C | 1 | 1 | 224.4 / 60.0 | 457.8 / 400.9 | 592.2 / 566.3 |
| sf, 1.60 V, -40 C | 1 | 1 | 240.9 / 44.5 | 514.6 / 441.8 | 662.4 / 660.3 |
| fs, 1.60 V, 100 C | 1 | 1 | 248.6 / 109.4 | 487.6 / 451.3 | 629.4 / 598.9 |
| fs, 1.60 V, -40 C | 1 | 1 | 216.0 / 68.1 | 457.5 / 410.9 | 595.8 / 576.2 |

Both views write and read back both values at all nine corners with 300 ps GATE pulses. Only at ss does n0 cross half supply in a write 1 after GATE has started to fall (275 ps after it rose), and the core then finishes the write on its own. The extracted layout reaches n0 sooner than the schematic (by up to 2.6 % for a write 1 and 5.8 to 8.1 % for a write 0) but Q later, and its falling D to Q is 1.6 to 4.7 % slower while the rising one is within 1 %. Note that the schematic's wiring is all to ground and leaves out the coupling between nets, and that its device wrappers give every drain and source 0.29 um of diffusion along the width, where most of the layout's are shared and have 0.155 um.

### Write margin at ss, 1.60 V, 100 C

Each entry is the least setting that wrote on the schematic, with the largest one that did not in parentheses, from the same run.

| GATE pulse, write 1 (ps) | GATE pulse, write 0 (ps) | Setup, write 1 (ps) | Setup, write 0 (ps) |
|--------------------------|--------------------------|---------------------|---------------------|
| 210 (200) | 220 (210) | 390 (380) | 420 (410) |

A 300 ps pulse leaves 80 to 90 ps of margin at ss. The setup is close to twice the least pulse. We put this down to da and dc, which must both switch before the write can finish, but the study did not separate the two delays. The hold time was not studied, since D always changes 200 ps after GATE falls.
