# Write study of hcg_dlxtp_1

hcg_dlxtp_1 is a DICE latch that is transparent while GATE is high, with Q = D. It stores its state on four nodes n0 to n3. Node i is pulled up by MPi, gated by n(i-1), and pulled down by MNi, gated by n(i+1). While GATE is high, four transmission gates write the true value dt into n0 and n2 and its inverse db into n1 and n3. Each write gate has its nfet gated by GATE and its pfet gated by the output gi of its own GATE inverter. D drives one inverter only, whose output da drives the inverter that gives dt and an inverter that gives dc, which no write gate loads. dc drives the inverter that gives db. So D loads its driver like an ordinary cell input, and the current that writes the core comes from the cell's own supply. An inverting guard gate reads n0 and n2 and drives qb, and an output inverter drives Q.

Every write is a fight between the write gates and the core. The aim of this study is to size the latch so that it writes at the slow and skewed corners with small devices, and to see how much margin is left as the core gets wider.

The decks simulate a schematic netlist with no layout parasitics. They share three files with the pair study in `../pairs/`:

| File | Contents |
|------|----------|
| `../dlxtp.spice` | Flat latch netlist, with the device names of `generator/topology/dlxtp.tcl` |
| `../widths.spice` | The library's widths as parameters |
| `../devices.spice` | Wrappers for `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` |

Every device has L = 0.15 um. The wrappers give each drain and source an area of 0.29 um times W and a perimeter of 2(W + 0.29) um, because the kit models have no junction capacitance without them.

## Widths

The widths below are the device lines of `generator/topology/dlxtp.tcl`, which the library draws. The `order`, `align`, `pair` and `label` lines of that table are not changed by the sizing.

```
#        name  type  drain gate source body  W(um) group
device   MP0   pfet  n0    n3   VPWR   VPB   0.42  core
device   MN0   nfet  n0    n1   VGND   VNB   0.42  core
device   MP1   pfet  n1    n0   VPWR   VPB   0.42  core
device   MN1   nfet  n1    n2   VGND   VNB   0.42  core
device   MP2   pfet  n2    n1   VPWR   VPB   0.42  core
device   MN2   nfet  n2    n3   VGND   VNB   0.42  core
device   MP3   pfet  n3    n2   VPWR   VPB   0.42  core
device   MN3   nfet  n3    n0   VGND   VNB   0.42  core
device   MNW0  nfet  n0    GATE dt     VNB   0.42  write
device   MPW0  pfet  n0    g0   dt     VPB   0.42  write
device   MNW1  nfet  n1    GATE db     VNB   0.42  write
device   MPW1  pfet  n1    g1   db     VPB   0.42  write
device   MNW2  nfet  n2    GATE dt     VNB   0.42  write
device   MPW2  pfet  n2    g2   dt     VPB   0.42  write
device   MNW3  nfet  n3    GATE db     VNB   0.42  write
device   MPW3  pfet  n3    g3   db     VPB   0.42  write
device   MNG0  nfet  g0    GATE VGND   VNB   0.42  control
device   MPG0  pfet  g0    GATE VPWR   VPB   0.42  control
device   MNG1  nfet  g1    GATE VGND   VNB   0.42  control
device   MPG1  pfet  g1    GATE VPWR   VPB   0.42  control
device   MNG2  nfet  g2    GATE VGND   VNB   0.42  control
device   MPG2  pfet  g2    GATE VPWR   VPB   0.42  control
device   MNG3  nfet  g3    GATE VGND   VNB   0.42  control
device   MPG3  pfet  g3    GATE VPWR   VPB   0.42  control
device   MNDA  nfet  da    D    VGND   VNB   0.42  control
device   MPDA  pfet  da    D    VPWR   VPB   0.42  control
device   MNDT  nfet  dt    da   VGND   VNB   0.42  control
device   MPDT  pfet  dt    da   VPWR   VPB   0.42  control
device   MNDC  nfet  dc    da   VGND   VNB   0.42  control
device   MPDC  pfet  dc    da   VPWR   VPB   0.42  control
device   MNDB  nfet  db    dc   VGND   VNB   0.42  control
device   MPDB  pfet  db    dc   VPWR   VPB   0.42  control
device   MNQ2  nfet  qb    n2   s1     VNB   0.42  guard
device   MNQ0  nfet  s1    n0   VGND   VNB   0.42  guard
device   MPQ2  pfet  qb    n2   t1     VPB   0.42  guard
device   MPQ0  pfet  t1    n0   VPWR   VPB   0.42  guard
device   MNO   nfet  Q     qb   VGND   VNB   0.65  out
device   MPO   pfet  Q     qb   VPWR   VPB   1.00  out
```

We started from the kit's `sky130_fd_sc_hd__dlxtp_1`, which has a counterpart for every group, and raised kit widths below 0.42 um to that floor. The set we studied first kept the kit's wider devices (0.64 um pfets in the GATE and D inverters, 0.65 and 1.00 um in the guard gate). In the layout those widths split the diffusion runs and the cell (then 32 transistors, before the input stage) no longer routed in 26 sites, so the library draws these four widths at 0.42 um, and every figure below is for the library's widths.

| Devices | W (um) | Kit counterpart | Reason |
|---------|--------|-----------------|--------|
| MP0 to MP3 | 0.42 | Keeper pfets X0 and X5, 0.42 | The least allowed width. A wider core writes more slowly (see the margin table) |
| MN0 to MN3 | 0.42 | Keeper nfets X2 and X10, 0.36 | The kit width is below our 0.42 um floor |
| MNW0 to MNW3 | 0.42 | Clocked-inverter nfet X16, 0.36 | Same floor. The latch writes at every corner with it |
| MPW0 to MPW3 | 0.42 | Clocked-inverter pfet X3, 0.42 | Kit width, and it writes at every corner |
| MNG0 to MNG3, MPG0 to MPG3 | 0.42, 0.42 | GATE inverter X12 and X13, 0.42 and 0.64 | The pfet holds gi high while GATE is low and is held at 0.42 um for the layout. Each write gate has its own inverter because the earlier study in `../../review/latch_strikes/` found the output of a shared one to be the weak net. Strikes on gi are covered by `../pairs/` |
| MNDA to MPDB (the D input stage) | 0.42, 0.42 | D inverter X15 and X7, 0.42 and 0.64 | The least width. D drives MNDA and MPDA only, so the drivers can grow without loading D. The drivers of dt and db each feed two write gates, and the latch writes both values at all nine corners with them (see the read-back table) |
| MNQ0, MNQ2, MPQ0, MPQ2 | 0.42, 0.42 | Storage inverter X6 and X1, 0.65 and 1.00 | The guard gate takes the place of the kit inverter that drives the output inverter, and it is held at 0.42 um for the layout. Its series pairs drive qb slowly, which shows in GATE to Q (see the read-back table) |
| MNO, MPO | 0.65, 1.00 | Output inverter X8 and X17 | Kit widths, as in the topology table |

## Testbench

D and GATE are ideal sources with 50 ps edges, and every time below is taken at the middle of an edge. Q drives 5 fF. The read-back runs at the five Liberty corners (tt at 1.80 V and 25 C, ss at 1.60 V and 100 C, ff at 1.95 V and -40 C, sf and fs at 1.80 V and 25 C) and at the skewed corners sf and fs at 1.60 V, at 100 C and at -40 C, with the sections of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`. Each deck is named after its corner (`readback_ss_100C_1v60.sp`). The write gates and every inverter of the input stage are at the least width, 0.42 um, in every deck, as in the library. The transient has a 5 ps maximum step. Each ngspice run starts from the `.spiceinit` of its run folder, which `characterise/spiceinit.tcl` writes with the kit's start-up from `libs.tech/ngspice/spinit`, one thread and a fixed seed.

The read-back decks (`readback_*.sp`, all through `readback_bench.spice`) write a 1 and then a 0, each against the value already stored. D always changes to the opposite value 200 ps after GATE falls.

| Time (ns) | GATE | D | Check |
|-----------|------|---|-------|
| 0 to 0.5 | high | 0 | The operating point stores 0 |
| 0.7 | low | rises | |
| 1.5 to 2.5 | high | 1 | Write 1 |
| 2.7 | low | falls | Q read just before D changes (2.65 ns) |
| 4.5 | low | 0 | Q and n0 to n3 read 2 ns after GATE falls |
| 5.5 to 6.5 | high | 0 | Write 0 |
| 6.7 | low | rises | Q read at 6.65 ns |
| 8.5 | low | 1 | Q and n0 to n3 read |

A value counts as written when Q at both reads and all four nodes at the late read are within 10 % of the supply of their expected rails.

The margin deck `margin_ss_100C.sp` stores the old value with a first GATE pulse and writes the new one with a second pulse that rises at 1.5 ns. It reads Q and the four nodes 2 ns after GATE falls, with D back at the old value 200 ps after GATE falls. Two searches step up by 10 ps and stop at the first setting that writes, or at 400 ps.

| Search | GATE high time | D change |
|--------|----------------|----------|
| GATE pulse | From 40 ps | 0.5 ns before GATE rises |
| Data setup | 1 ns | From 50 ps before GATE falls |

Both searches are repeated with the core at 0.42, 0.64 and 0.84 um (MPi and MNi together). A wide core can refuse the first write too, so the deck checks n0 before the second pulse and reports a search as not found when the old value never got stored.

## Running

Run `studies/latch/write/run.sh` from any folder. It needs `ngspice` and `tclsh` on the path and `PDK_ROOT` set, and it takes about 2.5 minutes. Each ngspice run happens in a scratch folder, so nothing is written into the repository. The script prints `name = value` lines, each name prefixed with its deck. It exits non-zero when the run folder's `.spiceinit` cannot be written, when an ngspice run or a measurement fails, when a figure is not a number, or when the widths in `../widths.spice` do not write both values at one of the nine read-back corners.

## Results

The figures below are the output of `run.sh` on 2026-12-20 with the 38-transistor D input stage.

### Read-back at the corners

| Corner | Write 1 | Write 0 | Q 2 ns after write 1 (V) | Q 2 ns after write 0 (V) | GATE to n0, write 1 / 0 (ps) | GATE to Q, write 1 / 0 (ps) |
|--------|---------|---------|--------------------------|--------------------------|------------------------------|-----------------------------|
| tt, 1.80 V, 25 C | written | written | 1.800 | 4.0e-07 | 120.4 / 85.3 | 241.1 / 279.6 |
| ss, 1.60 V, 100 C | written | written | 1.600 | 3.9e-06 | 197.1 / 156.4 | 392.1 / 454.4 |
| ff, 1.95 V, -40 C | written | written | 1.950 | 6.0e-08 | 83.4 / 54.7 | 172.1 / 189.7 |
| sf, 1.80 V, 25 C | written | written | 1.800 | 6.5e-08 | 116.8 / 56.3 | 234.9 / 277.1 |
| fs, 1.80 V, 25 C | written | written | 1.800 | 2.3e-06 | 130.3 / 120.2 | 260.6 / 295.7 |
| sf, 1.60 V, 100 C | written | written | 1.600 | 3.6e-06 | 139.0 / 75.3 | 281.1 / 337.1 |
| sf, 1.60 V, -40 C | written | written | 1.600 | 1.3e-08 | 140.2 / 52.0 | 301.1 / 369.1 |
| fs, 1.60 V, 100 C | written | written | 1.600 | 6.3e-05 | 162.7 / 168.4 | 333.8 / 376.7 |
| fs, 1.60 V, -40 C | written | written | 1.600 | 1.6e-08 | 144.2 / 113.9 | 303.3 / 342.2 |

The latch writes and reads back both values at all nine corners with every write device at its least width. Before the input stage, with D wired straight to the write gates of n0 and n2 from an ideal source, GATE to n0 at ss was 86.3 ps (write 1) and 48.8 ps (write 0). It is now 197.1 and 156.4 ps, because the write current comes through a 0.42 um driver and its write gate. At every corner GATE to Q is longer for a write 0 than for a write 1, since qb then rises through the two series pfets of the guard gate. The first form of the stage, in which D drove the db driver itself (36 transistors), gave GATE to n0 within 2 ps of these figures at every corner.

### Write margin at ss, 1.60 V, 100 C

Each entry is the least setting that wrote, with the largest one that did not in parentheses.

| Core W (um) | GATE pulse, write 1 (ps) | GATE pulse, write 0 (ps) | Setup, write 1 (ps) | Setup, write 0 (ps) |
|-------------|--------------------------|--------------------------|---------------------|---------------------|
| 0.42 (library) | 180 (170) | 200 (190) | 380 (370) | 400 (390) |
| 0.64 | old value not stored | old value not stored | old value not stored | old value not stored |
| 0.84 | old value not stored | old value not stored | old value not stored | old value not stored |

With the library's widths the latch needs a GATE pulse of 180 to 200 ps and 380 to 400 ps of setup at ss, against 80 ps and 100 to 120 ps when the ideal D source wrote n0 and n2 itself. The setup is 100 ps and 50 ps longer than with the 36-transistor stage (280 and 350 ps), because db now follows D through three inverters. A core of 0.64 um does not take even the first value, which the operating point writes with GATE held high. We put this down to the 0.42 um drivers, which write through their write gates against core nfets half as wide again, but the study did not look further. So the core stays at the least width while the drivers do, and the sizing step must widen the two drivers with any growth of the core. Note that the hold time was not studied. D always changes 200 ps after GATE falls.
