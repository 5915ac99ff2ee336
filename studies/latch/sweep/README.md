# Width sweep of hcg_dlxtp_1

The stack width and the core pfet width of hcg_dlxtp_1 are picked here, on the schematic with the wiring of the first extracted layout (`first_wiring.spice`, n0 to n3 2.42 to 2.81 fF, da 3.72 fF, dc 2.60 fF, qb 2.49 fF). The layout draws each node's stack and core nfet in one diffusion, so in the main table the core nfets take the stack's width, as MNDC does in the schematic itself. A second table holds the core nfets at 0.42 um for comparison. Every other width is that of `../widths.spice` (MNDA and guard nfets 0.65 um, MPDA and guard pfets 0.64 um, MPDC 0.84 um, output 0.65 and 1.00 um).

| Width | Values (um) |
|-------|-------------|
| Stack nfets MC0 to MD3 | 0.64, 0.84, 1.0 |
| Core pfets MP0 to MP3 | 0.42, 0.64 |
| Core nfets MN0 to MN3 | the stack width, or 0.42 |

Each corner has one deck (`sweep_tt_025C_1v80.sp`), which sets the width lists and runs the write bench of `../write/` (`bench.spice`) once per point. So a point is written, read back and timed exactly as in the write study, at the same nine corners. The tt and ss decks also take the supply energy of one D rise and fall with GATE high. That is the integral of the VPWR current times the supply, from the D rise until the supply current is back within 1 nA of its rest and Q within 1 % of the supply of ground. The rest is the operating point at time zero, which is the state after the D fall (GATE high, D low, 0 stored). Unlike the internal energy of a Liberty arc, it includes the charge that the supply puts into the 10 fF load. After each D edge the stacks' middle nodes and the guard gate's s1 float and leak back slowly, so the window took 83 to 148 ns to close in the run below. The run goes on for 400 ns after the D fall, the longest window the characterisation allows, and a window still open then fails the run.

D to Q is the worse of the two D edges with 10 fF on Q. The chosen point has its core nfets at the stack width, writes both values at all nine corners and has the least worse-edge D to Q at tt.

`stage_tt_025C_1v80.sp` breaks D to Q at tt into its stages for five sets of input-stage, guard and core pfet widths. It includes the flat schematic with the final layout's wiring (`../wiring.spice`), holds GATE high and drives D with 23 ps ramps, with 10.32 fF on Q (four hcg_inv_1 inputs, the datasheet load). Each delay runs from one net's crossing of half supply to the next one's, so the stages on the path add up to D to Q.

## Running

`studies/latch/sweep/run.sh` runs from any folder, with `ngspice` and `tclsh` on the path and `PDK_ROOT` set. It prints every figure prefixed with its corner, then those of the stage deck (prefixed `stage_tt_025C_1v80_`), then one line a point and the chosen point. It exits non-zero when a run or measurement fails, a figure is missing, an energy window does not close, or no point writes at all nine corners.

## How the widths were chosen

A first run of this sweep, with the input stage at 0.42 and 0.64 um and the guard nfets following the stack, chose 0.84 um stacks with 0.42 um core pfets at 562 ps worse-edge D to Q at tt, over the 500 ps target. With the input stage, guard gate and core pfets at 0.42 um (set a below), most of the D rise goes into dc rising through MPDC, n0 rising through its core pfet and qb falling through the guard nfets. So MPDC went to 0.84 um, the core pfets to 0.64 um, MNDA and the guard nfets to 0.65 um and MPDA and the guard pfets to 0.64 um, no wider because D must load its driver with less than 3 fF, and the sweep below was run again with those widths.

## Results

### Width sweep

The tables below are the output of `studies/latch/sweep/run.sh` on 2026-12-20, before it ran the stage deck. The run took 6 minutes 14 seconds. Widths are in um, D to Q in ps and energy in fJ. The last column counts the corners of the nine at which both values were written and read back.

Core nfets at the stack width:

| Stack | Core pfet | D to Q tt, rise / fall | Worse, tt | Energy, tt | D to Q ss, rise / fall | Worse, ss | Energy, ss | Writes |
|-------|-----------|------------------------|-----------|------------|------------------------|-----------|------------|--------|
| 0.64 | 0.42 | 525.7 / 460.7 | 525.7 | 271.3 | 814.0 / 714.1 | 814.0 | 226.2 | 9 |
| 0.64 | 0.64 | 498.9 / 497.7 | 498.9 | 313.0 | 801.6 / 809.6 | 809.6 | 278.3 | 7 |
| 0.84 | 0.42 | 530.6 / 435.9 | 530.6 | 286.5 | 806.8 / 659.8 | 806.8 | 235.5 | 9 |
| 0.84 | 0.64 | 483.1 / 456.5 | 483.1 | 317.6 | 739.1 / 705.0 | 739.1 | 269.1 | 9 |
| 1.0 | 0.42 | 544.6 / 428.8 | 544.6 | 301.9 | 823.4 / 643.6 | 823.4 | 247.1 | 9 |
| 1.0 | 0.64 | 487.7 / 444.8 | 487.7 | 329.9 | 736.2 / 676.6 | 736.2 | 275.9 | 9 |

Core nfets at 0.42 um:

| Stack | Core pfet | D to Q tt, rise / fall | Worse, tt | Energy, tt | D to Q ss, rise / fall | Worse, ss | Energy, ss | Writes |
|-------|-----------|------------------------|-----------|------------|------------------------|-----------|------------|--------|
| 0.64 | 0.42 | 507.6 / 453.4 | 507.6 | 260.7 | 783.9 / 702.0 | 783.9 | 217.6 | 9 |
| 0.64 | 0.64 | 483.1 / 489.2 | 489.2 | 300.7 | 774.7 / 794.2 | 794.2 | 267.2 | 8 |
| 0.84 | 0.42 | 501.0 / 426.4 | 501.0 | 267.7 | 758.7 / 644.0 | 758.7 | 220.1 | 9 |
| 0.84 | 0.64 | 459.3 / 446.4 | 459.3 | 297.4 | 700.2 / 688.0 | 700.2 | 252.2 | 9 |
| 1.0 | 0.42 | 506.4 / 418.1 | 506.4 | 276.6 | 761.9 / 625.9 | 761.9 | 226.2 | 9 |
| 1.0 | 0.64 | 458.0 / 433.5 | 458.0 | 303.2 | 688.5 / 657.7 | 688.5 | 253.7 | 9 |

The chosen point is stacks of 0.84 um with 0.64 um core pfets (483.1 ps at tt and 739.1 ps at ss), which `../widths.spice` holds. Stacks of 1.0 um come within 4.6 ps of it at tt, about 1 %, and cost 12 fJ more. With 0.64 um stacks and core pfets the latch does not write a 0 at ss (1.60 V, 100 C) nor a 1 at fs (1.60 V, 100 C) in 300 ps, where the stack is weakest against the wider pfet. The write 0 at fs is not counted either, since the 1 it should overwrite was never stored. With the core nfets at 0.42 um the same point misses only the fs write. Holding the core nfets at 0.42 um would save 24 ps of the chosen point's worse edge at tt, but the layout cannot draw a narrower core nfet in the stack's diffusion.

### Stage delays at tt

The table below is the output of `stage_tt_025C_1v80.sp`, run on 2026-12-20 by hand through `run_deck` of `../common.sh` with the run folder that `run.sh` makes (18 seconds). The stacks, core nfets and MNDC are 0.84 um and the output 0.65 and 1.00 um in every set, and each set widens the one before it.

| Set | Widths | D to Q rise / fall (ps) |
|-----|--------|-------------------------|
| a | MNDA, MPDA, MPDC, guard gate and core pfets 0.42 um | 622.9 / 509.1 |
| b | MPDC 0.84 um | 572.4 / 519.6 |
| c | Core pfets 0.64 um | 519.6 / 542.8 |
| d | MNDA and guard nfets 0.65 um | 469.6 / 561.6 |
| e | MPDA and guard pfets 0.64 um (`../widths.spice`) | 477.2 / 435.8 |

On the D rise, da falls, dc rises and pulls n1 and n3 down through their stacks, and n0 and n2 then rise and let the guard nfets pull qb down.

| Set | D to da | da to dc | dc to n1 | n1 to n0 | n0 to qb | qb to Q |
|-----|---------|----------|----------|----------|----------|---------|
| a | 48.7 | 95.6 | 71.4 | 182.2 | 122.6 | 102.5 |
| b | 50.9 | 61.3 | 55.8 | 179.3 | 122.7 | 102.5 |
| c | 50.9 | 61.3 | 63.6 | 139.7 | 104.3 | 99.7 |
| d | 34.8 | 53.1 | 62.9 | 141.9 | 84.9 | 91.9 |
| e | 35.8 | 53.3 | 62.9 | 144.9 | 88.0 | 92.3 |

On the D fall, da rises and pulls n0 and n2 down through their stacks, and the guard pfets pull qb up. dc and n1 are off that path (n1 rises once dc has fallen and released its stack), so their columns do not add up to D to Q.

| Set | D to da | da to n0 | n0 to qb | qb to Q | da to dc | n0 to n1 |
|-----|---------|----------|----------|---------|----------|----------|
| a | 102.7 | 99.2 | 200.8 | 106.4 | 54.7 | 154.3 |
| b | 110.2 | 101.6 | 201.4 | 106.4 | 57.9 | 155.0 |
| c | 110.2 | 118.5 | 207.8 | 106.2 | 57.9 | 125.7 |
| d | 114.8 | 121.6 | 217.6 | 107.5 | 58.2 | 126.3 |
| e | 76.8 | 101.3 | 164.8 | 92.9 | 50.4 | 124.1 |

Every step up to d speeds the D rise and slows the D fall. MPDC and MNDA load da, the guard nfets load qb, and the wider core pfets are harder for the stacks to pull down at n0, while nothing on the falling path got stronger. The fall is only recovered in set e, by MPDA for da and the guard pfets for qb. Note that qb's rise through the two guard pfets in series is the longest stage of the final fall. The stage deck uses the final wiring, 23 ps edges and 10.32 fF, so set e does not repeat the sweep's 483.1 ps.
