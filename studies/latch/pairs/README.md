# Strike studies of hcg_dlxtp_1

hcg_dlxtp_1 stores D on the DICE nodes n0 and n2 and its inverse on n1 and n3. Node i is pulled up by MPi, gated by n(i-1), and pulled down by MNi, gated by n(i+1). Each node has a pull-down write stack: the clock nfet MCi (gated by GATE) between the node and the middle node wi, and the data nfet MDi (gated by da for n0 and n2, by dc for n1 and n3) between wi and VGND. The input stage gives da = !D and dc = !da. A guard gate reads n0 and n2 and drives qb (through s1 in its nfet stack and t1 in its pfet stack), and an output inverter drives Q.

While GATE is low, every clock nfet is off. A strike on one storage node is undone by the other three, so a single strike should not flip the latch. Charge collected by two drains at once can flip it, and the layout keeps the weak pairs apart. We run two studies here. The pair study at ss, 1.60 V, 100 C finds the least equal charge per drain that flips the latch for every pair of diffusions. The strike study hits every diffusion alone with 100 fC at nine corners, on the schematic and on the extracted netlist, and must see no upset.

## Strike sites

A strike on an nfet diffusion draws current from its net into VGND and pulls it below ground. A strike on a pfet diffusion drives current from VPWR into its net and pushes it above VPWR. Each net is struck from every kind of diffusion that it has, which gives 22 sites.

| Net | nfet diffusion | pfet diffusion |
|-----|----------------|----------------|
| n0 to n3 | MNi and MCi | MPi |
| w0 to w3 | MCi and MDi | none |
| da | MNDA | MPDA |
| dc | MNDC | MPDC |
| s1 | MNQ2 and MNQ0 | none |
| t1 | none | MPQ2 and MPQ0 |
| qb | MNQ2 | MPQ2 |
| q | MNO | MPO |

The middle node wi lies in the same diffusion strip as node i's nfet drain, so its pairs (w0 with n2's nfet or with n3's pfet, for example) are reported as pairs of their own. A strike that pulls wi below ground can turn on the clock nfet MCi with GATE low and pull node i down.

## Decks

| File | Contents |
|------|----------|
| `schematic.spice` | The flat schematic `../dlxtp.spice` as the subcircuit `hcg_dlxtp_1_schematic`, so that both views are instance `xh` and their nets are struck and probed by the same names (`xh.n0`) |
| `stimulus.spice` | Supplies, GATE, D, the 5 fF load on Q and the strike current |
| `strike_sites.spice` | The 22 strike sources, each a B-source in series with a 0 V source that measures it |
| `pairs_bench.spice`, `pairs_store1_ss_100C_1v60.sp`, `pairs_store0_ss_100C_1v60.sp` | The pair study on the schematic, one deck for each stored value |
| `strikes_bench.spice` | The single strikes |
| `strikes_*.sp` | Single strikes on the schematic, one deck a corner (`strikes_ss_100C_1v60.sp`) |
| `extracted_*.sp` | Single strikes on `build/extracted/hcg_dlxtp_1.spice`, one deck a corner |

Every schematic deck takes the widths of `../widths.spice`, the wiring capacitance of `../wiring.spice` (from each net to ground, taken from the extracted layout) and the device wrappers of `../devices.spice`, in which every drain and source has an area of 0.29 um times W. The strike decks keep that wiring. The pair decks set it to zero, because the pair rows are chosen before the layout's wiring is known, and a node without its wiring flips at a lower charge, so the bare schematic errs towards more pairs. The extracted decks instantiate the cell with its own ports (`D GATE Q VGND VNB VPB VPWR`) and add no wiring.

The corners are the five Liberty corners (tt at 1.80 V and 25 C, ss at 1.60 V and 100 C, ff at 1.95 V and -40 C, sf and fs at 1.80 V and 25 C) and sf and fs at 1.60 V, at 100 C and at -40 C, with the sections of the kit's combined models.

## Testbench

D and GATE are ideal sources with 50 ps edges, and every time below is the middle of an edge. GATE is high at time zero with D at the stored value, so the operating point writes it.

| Time (ns) | Event |
|-----------|-------|
| 0.5 | GATE falls |
| 0.7 | D turns to the opposite value, or stays |
| 0.95 | n0 to n3 and Q checked to hold the stored value, within 10 % of the supply of their rails |
| 1.0 | Strike starts |
| 3.0 | n0 to n3 and Q read, 2 ns after the strike |

The strike current is i(t) = I0 (exp(-t/500 ps) - exp(-t/20 ps)) with I0 = Q / 480 ps, so that Q is the total collected charge. By the read, 98.1 fC of a 100 fC strike has been collected. The latch has held when n0 to n3 and Q are all on their stored side of half supply at the read. Any other outcome is an upset, including a latch that flipped only part of the way and a Q that has not yet recovered. Every run checks the stored value before its strike, and the reference run of each case (no strike) must hold as well.

The transient runs with a 5 ps maximum step. ngspice starts from the `.spiceinit` of its run folder, which `characterise/spiceinit.tcl` writes with the kit's start-up from `libs.tech/ngspice/spinit`, one thread and a fixed seed.

### Pair study

For each stored value and each level of D (equal to the stored value, and opposite to it), every pair of the 22 sites is struck with 100 fC on each site. The nfet and pfet sites of one net are not paired, since their equal and opposite currents on the same net only pass from VPWR to VGND, which leaves 223 pairs in each of the four cases. A pair that does not hold at 100 fC is struck again from 5 fC upwards in 5 fC steps until it first upsets, and then once halfway between that charge and the step below, so the least charge is found to 2.5 fC. The ladder stops at the first upset on the way up and does not test the charges above it.

### Single strikes

Each of the 22 sites alone is struck with 100 fC, for both stored values and both levels of D, which gives 88 strikes a corner. Each strike reports whether the latch held, the struck net's extremes, and the margin: the least stored-high node of n0 to n3 less the greatest stored-low node, at the read. An upset strike is run again for 8 ns, which tells whether n0 to n3 lost the value or only Q was late, and gives the last time that Q crossed half supply.

## Running

Run `studies/latch/pairs/run.sh` from any folder. It needs `ngspice` and `tclsh` on the path, `PDK_ROOT` set, and the extracted netlist `build/extracted/hcg_dlxtp_1.spice` in the same checkout. The decks run in three lanes side by side (at most three ngspice processes, one thread each), and ngspice runs in a scratch folder, so nothing is written into the repository. The script prints every figure as a `name = value` line prefixed with its deck, then the flipping pairs of each pair deck and the upsets and least margin of each strike deck.

It exits non-zero when the run folder's `.spiceinit` cannot be written, an ngspice run or a measurement fails, a figure is not a number or is missing, a stored value is not in place before a strike or a reference run does not hold, the extracted netlist is missing or lacks the ports or a struck net, a strike did not deliver its charge, or a single strike upsets the latch at any corner in either view. The flipping pairs of the pair decks are a measurement and are printed, not judged.

## Results

The figures below are the output of `studies/latch/pairs/run.sh` on 2026-12-20, which exited 0 after 371 s (14 min of CPU time in three lanes). The run used the widths of `../widths.spice` at that time: 0.84 um for the stacks, the core nfets and MNDC, 0.64 um for the core pfets, MPDA and the guard pfets, 0.65 um for MNDA, the guard nfets and MNO, 0.84 um for MPDC and 1.0 um for MPO. The schematic strike decks had 3.31, 1.83, 3.82 and 2.17 fF on n0 to n3, 3.17 fF on da, 2.13 fF on dc and 1.86 fF on qb from `../wiring.spice`. The extracted netlist in `build/extracted` at that time had the same widths.

Every stored value was in place before every strike, and every reference run held.

### Pairs that flip at or below 100 fC

For each stored value, 7 of the 223 pairs flip at or below 100 fC with D equal and 3 with D opposite. The three core pairs of each stored value flip at the same charge with either level of D, so the table has 14 rows. Every one of them flipped cleanly at its least charge, with n0 to n3 and Q all at the opposite value at the read. The largest charge that held is 2.5 fC below each figure.

| Stored value | D | Pair | Least flipping charge (fC) |
|--------------|---|------|----------------------------|
| 1 | equal and opposite | n0:nfet, n3:pfet | 30 |
| 1 | equal and opposite | n2:nfet, n1:pfet | 30 |
| 1 | equal and opposite | n0:nfet, n2:nfet | 45 |
| 1 | equal | w0:nfet, n3:pfet | 70 |
| 1 | equal | w2:nfet, n1:pfet | 70 |
| 1 | equal | n0:nfet, w2:nfet | 80 |
| 1 | equal | n2:nfet, w0:nfet | 80 |
| 0 | equal and opposite | n1:nfet, n0:pfet | 30 |
| 0 | equal and opposite | n3:nfet, n2:pfet | 30 |
| 0 | equal and opposite | n1:nfet, n3:nfet | 45 |
| 0 | equal | w1:nfet, n0:pfet | 67.5 |
| 0 | equal | w3:nfet, n2:pfet | 67.5 |
| 0 | equal | n1:nfet, w3:nfet | 75 |
| 0 | equal | n3:nfet, w1:nfet | 75 |

The weakest pairs are a node's nfet drain with the pfet drain of the node before it (n0 with n3), as in every DICE cell, then the two nfet drains of the nodes that hold a 1. The pfet drains of the two nodes that hold a 0 now hold at 100 fC.

The middle-node pairs flip only with D equal to the stored value. With a 1 stored and D high, da is low and the data nfets of n0 and n2 are off, so w0 and w2 float. A strike then takes w0 down to -0.73 V (the schematic's single strike at ss), which turns on the clock nfet MC0 with GATE low and pulls n0 down like a weaker strike on n0 itself. With D low, MD0 is on and holds w0 above -0.29 V in the same strike, and no pair with w0 or w2 flips. The pairs with the middle nodes of the nodes that hold a 0 (w1 and w3 with a 1 stored) never flip, because those nodes are already low.

No pair with da, dc, s1, t1, qb or q flips the latch.

### Single strikes at nine corners

Each deck struck 88 sites at 100 fC. The margin is the least separation of the stored high nodes from the stored low nodes at the read, 2 ns after the strike, over all the strikes of the corner.

| Corner | Schematic upsets | Schematic margin (V) | Extracted upsets | Extracted margin (V) |
|--------|------------------|----------------------|------------------|----------------------|
| tt, 1.80 V, 25 C | 0 | 1.775 | 0 | 1.775 |
| ss, 1.60 V, 100 C | 0 | 1.565 | 0 | 1.566 |
| ff, 1.95 V, -40 C | 0 | 1.930 | 0 | 1.930 |
| sf, 1.80 V, 25 C | 0 | 1.771 | 0 | 1.771 |
| fs, 1.80 V, 25 C | 0 | 1.778 | 0 | 1.778 |
| sf, 1.60 V, 100 C | 0 | 1.567 | 0 | 1.567 |
| sf, 1.60 V, -40 C | 0 | 1.561 | 0 | 1.562 |
| fs, 1.60 V, 100 C | 0 | 1.574 | 0 | 1.574 |
| fs, 1.60 V, -40 C | 0 | 1.574 | 0 | 1.574 |

In both views the least margin at every corner comes from the nfet strike on n2 with a 1 stored and D equal, whose struck node is still 20 mV (ff) to 39 mV (sf, 1.60 V, -40 C) below its rail at the read.
