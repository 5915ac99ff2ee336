# Pair strike study of hcg_dlxtp_1

hcg_dlxtp_1 stores its state on the four DICE nodes n0 to n3. Node i is pulled up by MPi, gated by n(i-1), and pulled down by MNi, gated by n(i+1). A stored 1 has n0 = n2 = high and n1 = n3 = low, and a stored 0 is the reverse. While GATE is low, the four write gates are off. Each write pfet is held off by the output gi of its own GATE inverter, which is high. The write gates of n0 and n2 take their value from dt and those of n1 and n3 from db. D drives one inverter, whose output da drives the inverter that gives dt and an inverter that gives dc, which no write gate loads. dc drives the inverter that gives db.

A strike on one node is undone by the other three, so a single hit cannot flip the latch. Charge collected by two drains at once can, and the layout has to keep the weakest pairs apart. This study finds the least equal charge per drain that flips the latch for every pair of drains that can both push against the stored value.

The deck uses the shared netlist `../dlxtp.spice`, the device wrappers in `../devices.spice` and the library's widths from `generator/topology/dlxtp.tcl` in `../widths.spice`. The widths and their reasons are listed in `../write/README.md`. Every device of the core, the write gates, the GATE inverters, the D input stage and the guard gate is 0.42 um. The netlist is a schematic with no layout parasitics, but every drain and source has an area of 0.29 um times W.

## Strike sites

A strike on an nfet drain pulls its node down (current from the node to VGND), and a strike on a pfet drain pulls it up (current from VPWR into the node). Only the polarity that opposes the stored value can help an upset, so each stored value has four core sites. The GATE inverter outputs g0 to g3 are also included. A strike on the nfet drain of MNGi pulls gi down and turns on the write pfet MPWi, which then drives the opposite value from dt or db into node i. The four nets of the D input stage (da, dc, dt and db) are struck with both polarities. A strike that drives dt or db past a rail turns on a write gate's nfet (below VGND) or pfet (above VPWR) without any GATE edge.

| Stored value | D during the strike | Core sites | Write gate sites | Input stage sites |
|--------------|---------------------|------------|------------------|-------------------|
| 1 | 0 | n0:nfet, n2:nfet, n1:pfet, n3:pfet | g0:nfet to g3:nfet | da, dc, dt and db, nfet and pfet |
| 0 | 1 | n0:pfet, n2:pfet, n1:nfet, n3:nfet | g0:nfet to g3:nfet | da, dc, dt and db, nfet and pfet |

The guard gate and the output inverter have no path back into the core.

## Testbench

All runs use the `ss` section of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` at 1.60 V and 100 C. D and GATE are ideal sources with 50 ps edges, and Q drives 5 fF.

| Time (ns) | Event |
|-----------|-------|
| 0 to 0.5 | GATE high, D at the stored value, so the operating point writes it |
| 0.5 | GATE falls |
| 0.7 | D changes to the opposite value |
| 0.95 | n0 to n3 and Q checked to hold the stored value |
| 1.0 | Strike starts |
| 4.0 | n0 to n3 read, 3 ns after the strike |

The strike current is i(t) = I0 (exp(-t/500 ps) - exp(-t/20 ps)) with I0 = Q / 480 ps, so Q is the total collected charge. It is a B-source in series with a 0 V source that measures it. By the read, 99.77 fC of a 100 fC strike has been collected.

The latch has held when all four nodes are on their stored side of half supply at the read. Every other outcome counts as a flip, including a run whose nodes are still between the rails at the read (reported as unsettled).

The search has three steps for each stored value:

1. Each of the 16 sites alone is struck with 100 fC. These runs also report how far the struck net leaves its rails and how far the stored nodes move.
2. Each of the 120 pairs of sites is struck with 100 fC on each drain.
3. A pair that flipped at 100 fC is struck again from 5 fC upwards in 5 fC steps until it flips, and then once halfway between that charge and the step below.

A pair that holds at 100 fC is not laddered, so its largest held charge is 100 fC. The transient has a 5 ps maximum step. ngspice starts from the `.spiceinit` of its run folder, which `characterise/spiceinit.tcl` writes with the kit's start-up from `libs.tech/ngspice/spinit`, one thread and a fixed seed.

## Single strikes on the D input stage

The pair deck holds D opposite to the stored value. A driver's output is then held by its stronger transistor against the polarity that opposes the stored value (dt at 0 by its nfet, with a 1 stored). With D equal to the stored value, dt or db sits at the other rail, held by its pfet, and an nfet drain strike can pull it from there to below VGND. So `drivers_bench.spice` strikes each of the eight input stage sites alone with 50, 100 and 150 fC, with D equal and opposite, for both stored values, and reports whether the latch held and the extremes of the struck net. Both decks take the strike sources of the input stage's nets from `input_stage_strikes.spice`. It runs at ss, 1.60 V, 100 C (`drivers_ss_100C_1v60.sp`) and at sf, 1.60 V, -40 C (`drivers_sf_n40C_1v60.sp`), the corner at which the input stage's review found an upset (finding R30 in `doc/design_review.rst`).

## Running

Run `studies/latch/pairs/run.sh` from any folder. It needs `ngspice` and `tclsh` on the path and `PDK_ROOT` set, and it takes about 11 minutes. ngspice runs in a scratch folder, so nothing is written into the repository. The script prints a `name = value` line for every run (for example `store1_n0_nfet_n2_nfet_25fC_held = 1`) and the result of each pair (`store1_n0_nfet_n2_nfet_least_flip_fC = 30`). It exits non-zero when the run folder's `.spiceinit` cannot be written, when an ngspice run or a measurement fails, when a figure is not a number, when a stored value is not in place before the strike, when a single site flips the latch at 100 fC in the pair deck, or when any strike of the ss input stage deck upsets the latch. The upsets of the sf input stage deck are printed and not judged, because they are the failing case of a listed miss (`latch-driver-strike` in `tests/tcl/misses.test`).

## Results

The figures below are the output of `run.sh` on 2026-12-20, with the 38-transistor D input stage. The 36-transistor form, in which D drove the db driver itself, gave the same least flipping charges for every pair that it shared.

Both stored values were in place before the strikes. Each of the 32 sites alone held at 100 fC.

### Core pairs

| Stored value | Pair | Least flipping charge (fC) | Largest held charge (fC) |
|--------------|------|----------------------------|--------------------------|
| 1 | n0:nfet, n2:nfet | 30 | 27.5 |
| 1 | n1:pfet, n3:pfet | 60 | 57.5 |
| 1 | n0:nfet, n3:pfet | 17.5 | 15 |
| 1 | n2:nfet, n1:pfet | 17.5 | 15 |
| 1 | n0:nfet, n1:pfet | held at 100 | 100 |
| 1 | n2:nfet, n3:pfet | held at 100 | 100 |
| 0 | n0:pfet, n2:pfet | 60 | 57.5 |
| 0 | n1:nfet, n3:nfet | 27.5 | 25 |
| 0 | n1:nfet, n0:pfet | 17.5 | 15 |
| 0 | n3:nfet, n2:pfet | 17.5 | 15 |
| 0 | n1:nfet, n2:pfet | held at 100 | 100 |
| 0 | n3:nfet, n0:pfet | held at 100 | 100 |

The core pairs give the same charges as before the input stage. The weakest pairs are a node's nfet drain with its neighbour's pfet drain (17.5 fC for both stored values), as listed in the `pair` lines of the topology table.

### Pairs with a GATE inverter output that flip below 100 fC

| Stored value | Pair | Least flipping charge (fC) | Largest held charge (fC) |
|--------------|------|----------------------------|--------------------------|
| 1 | n0:nfet, g3:nfet | 30 | 27.5 |
| 1 | n2:nfet, g1:nfet | 30 | 27.5 |
| 1 | n3:pfet, g0:nfet | 32.5 (unsettled) | 30 |
| 1 | n1:pfet, g2:nfet | 35 | 32.5 |
| 1 | g0:nfet, g3:nfet | 35 | 32.5 |
| 1 | g1:nfet, g2:nfet | 35 | 32.5 |
| 1 | n0:nfet, g2:nfet | 37.5 | 35 |
| 1 | n2:nfet, g0:nfet | 37.5 | 35 |
| 1 | n1:pfet, g3:nfet | 70 | 67.5 |
| 1 | n3:pfet, g1:nfet | 70 | 67.5 |
| 0 | n0:pfet, g1:nfet | 32.5 (unsettled) | 30 |
| 0 | n2:pfet, g3:nfet | 32.5 (unsettled) | 30 |
| 0 | n1:nfet, g0:nfet | 32.5 | 30 |
| 0 | n3:nfet, g2:nfet | 32.5 | 30 |
| 0 | g0:nfet, g1:nfet | 35 | 32.5 |
| 0 | g2:nfet, g3:nfet | 35 | 32.5 |
| 0 | n1:nfet, g3:nfet | 37.5 | 35 |
| 0 | n3:nfet, g1:nfet | 37.5 | 35 |
| 0 | n0:pfet, g2:nfet | 72.5 | 70 |
| 0 | n2:pfet, g0:nfet | 72.5 | 70 |

The same 20 pairs flip as when D drove the write gates itself, at charges within 7.5 fC of the earlier ones. A strike on gi opens its write gate's pfet, and the driver behind it then pulls node i towards the opposite value, like a weaker strike on node i.

### Pairs with a write driver's output that flip below 100 fC

| Stored value | Pair | Least flipping charge (fC) | Largest held charge (fC) |
|--------------|------|----------------------------|--------------------------|
| 1 | n0:nfet, db:pfet | 67.5 (unsettled) | 65 |
| 1 | n2:nfet, db:pfet | 67.5 (unsettled) | 65 |
| 1 | n1:pfet, db:pfet | 77.5 | 75 |
| 1 | n3:pfet, db:pfet | 77.5 | 75 |
| 1 | g0:nfet, db:pfet | 92.5 (unsettled) | 90 |
| 1 | g2:nfet, db:pfet | 92.5 (unsettled) | 90 |
| 0 | n1:nfet, dt:pfet | 82.5 (unsettled) | 80 |
| 0 | n3:nfet, dt:pfet | 82.5 (unsettled) | 80 |
| 0 | n0:pfet, dt:pfet | 90 | 87.5 |
| 0 | n2:pfet, dt:pfet | 90 | 87.5 |

A pfet drain strike pushes db (1 stored, D low, db high) or dt (0 stored, D high, dt high) above VPWR, and both write pfets that it feeds open a little. Alone this moves the low nodes by at most 32 mV, but with a second strike on the core it flips the latch from 67.5 fC. No pair with da or dc flips, nor any pair of an nfet drain strike on dt or db. The pairs of db with n1 and n3 and of dt with n0 and n2 cannot be kept apart, since the driver's output is the source of the write pfet whose drain is the node, one gate away.

### Single sites of the input stage, with D opposite

| Stored value | Site | Struck net, least and greatest (V) | Stored high nodes, least (V) | Stored low nodes, greatest (V) |
|--------------|------|------------------------------------|------------------------------|--------------------------------|
| 1 | dt:nfet | -0.583, -0.002 | 1.561 | 0.001 |
| 1 | db:pfet | 1.607, 2.389 | 1.599 | 0.032 |
| 0 | dt:pfet | 1.607, 2.389 | 1.599 | 0.032 |
| 0 | db:nfet | -0.583, -0.002 | 1.557 | 0.001 |

These are the four sites that drive a write gate past a rail against the stored value. The struck driver goes 0.58 to 0.79 V past its rail and turns its write gates partly on, but the stored nodes move by 43 mV at most. A strike on da or dc drives it past either rail (-0.80 to 2.54 V), but the stored nodes move by less than 1 mV.

### Single sites of the input stage, with D equal

| Corner | Upsets in 96 strikes | Strikes that upset |
|--------|----------------------|--------------------|
| ss, 1.60 V, 100 C | 0 | none, up to 150 fC |
| sf, 1.60 V, -40 C | 4 | dt:nfet with a 1 stored, db:nfet with a 0 stored, at 100 and 150 fC |

With D equal to the stored value, dt (1 stored) or db (0 stored) is high and held by its 0.42 um pfet. An nfet drain strike pulls it below VGND, which opens both of its write gates' nfets at once and pulls two same-polarity nodes together, the case of the n0 and n2 nfet pair. At ss this holds up to 150 fC, but at sf, 1.60 V, -40 C 100 fC flips the latch. This is finding R30 and the listed miss `latch-driver-strike`. The fix is one driver for each write gate, so that a struck driver opens one gate and disturbs one node, which the ring restores.
