# Pair strike study of hcg_dlxtp_1

hcg_dlxtp_1 stores its state on the four DICE nodes n0 to n3. Node i is pulled up by MPi, gated by n(i-1), and pulled down by MNi, gated by n(i+1). A stored 1 has n0 = n2 = high and n1 = n3 = low, and a stored 0 is the reverse. While GATE is low, the four write gates are off. Each write pfet is held off by the output gi of its own GATE inverter, which is high.

A strike on one node is undone by the other three, so a single hit cannot flip the latch. Charge collected by two drains at once can, and the layout has to keep the weakest pairs apart. This study finds the least equal charge per drain that flips the latch for every pair of drains that can both push against the stored value.

The deck uses the shared netlist `../dlxtp.spice`, the device wrappers in `../devices.spice` and the library's widths from `generator/topology/dlxtp.tcl` in `../widths.spice`. The widths and their reasons are listed in `../write/README.md`. Every device of the core, the write gates, the GATE and D inverters and the guard gate is 0.42 um. The GATE and D inverter pfets and the guard gate are held at 0.42 um because wider devices split the layout's diffusion runs and the cell then no longer routes in 26 sites. A wider set (0.64 um pfets in the GATE and D inverters, 0.65 and 1.00 um in the guard gate) was studied first. The netlist is a schematic with no layout parasitics, but every drain and source has an area of 0.29 um times W.

## Strike sites

A strike on an nfet drain pulls its node down (current from the node to VGND), and a strike on a pfet drain pulls it up (current from VPWR into the node). Only the polarity that opposes the stored value can help an upset, so each stored value has four core sites. The GATE inverter outputs g0 to g3 are also included. A strike on the nfet drain of MNGi pulls gi down and turns on the write pfet MPWi, which then drives the opposite D value into node i.

| Stored value | D during the strike | Core sites | Write gate sites |
|--------------|---------------------|------------|------------------|
| 1 | 0 | n0:nfet, n2:nfet, n1:pfet, n3:pfet | g0:nfet, g1:nfet, g2:nfet, g3:nfet |
| 0 | 1 | n0:pfet, n2:pfet, n1:nfet, n3:nfet | g0:nfet, g1:nfet, g2:nfet, g3:nfet |

The other internal nets cannot oppose the stored value. A strike on db moves it towards the value that n1 and n3 already hold, and the guard gate and the output inverter have no path back into the core.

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

1. Each of the eight sites alone is struck with 100 fC.
2. Each of the 28 pairs of sites is struck with 100 fC on each drain.
3. A pair that flipped at 100 fC is struck again from 5 fC upwards in 5 fC steps until it flips, and then once halfway between that charge and the step below.

A pair that holds at 100 fC is not laddered, so its largest held charge is 100 fC. The transient has a 5 ps maximum step. ngspice starts from the `.spiceinit` of its run folder, which `characterise/spiceinit.tcl` writes with the kit's start-up from `libs.tech/ngspice/spinit`, one thread and a fixed seed.

## Running

Run `studies/latch/pairs/run.sh` from any folder. It needs `ngspice` and `tclsh` on the path and `PDK_ROOT` set, and it takes about 2 minutes. ngspice runs in a scratch folder, so nothing is written into the repository. The script prints a `name = value` line for every run (for example `store1_n0_nfet_n2_nfet_25fC_held = 1`) and the result of each pair (`store1_n0_nfet_n2_nfet_least_flip_fC = 30`). It exits non-zero when the run folder's `.spiceinit` cannot be written, when an ngspice run or a measurement fails, when a figure is not a number, when a stored value is not in place before the strike, or when a single site flips the latch at 100 fC.

## Results

The figures below are the output of `run.sh` on 2026-12-19. Two runs gave identical output.

Both stored values were in place before the strikes. Each of the 16 sites alone held at 100 fC.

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

The weakest pairs are a node's nfet drain with its neighbour's pfet drain, as listed in the `pair` lines of the topology table. They flip at 17.5 fC for both stored values. The same-polarity nfet pairs need 30 fC (n0 with n2 for a 1) and 27.5 fC (n1 with n3 for a 0), and the same-polarity pfet pairs need 60 fC. A node's nfet drain with the pfet drain of its other neighbour held at 100 fC.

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
| 0 | n1:nfet, g0:nfet | 30 | 27.5 |
| 0 | n3:nfet, g2:nfet | 30 | 27.5 |
| 0 | n0:pfet, g1:nfet | 32.5 (unsettled) | 30 |
| 0 | n2:pfet, g3:nfet | 32.5 (unsettled) | 30 |
| 0 | g0:nfet, g1:nfet | 35 | 32.5 |
| 0 | g2:nfet, g3:nfet | 35 | 32.5 |
| 0 | n1:nfet, g3:nfet | 37.5 | 35 |
| 0 | n3:nfet, g1:nfet | 37.5 | 35 |
| 0 | n0:pfet, g2:nfet | 65 | 62.5 |
| 0 | n2:pfet, g0:nfet | 65 | 62.5 |

The weakest of these pairs flip at 30 fC, close to the same-polarity nfet pairs of the core (30 and 27.5 fC). The other 24 pairs that include a gi site held at 100 fC. A strike on gi acts like a weaker strike on node i in the opposing direction, and every pair that flips maps onto a core pair that flips. For example, g0 with g3 for a stored 1 pulls n0 towards 0 and n3 towards 1, like the n0:nfet, n3:pfet pair. The reverse does not always hold, as g0 with g2 and g1 with g3 held at 100 fC for both stored values. Note that these pairs are not in the `pair` lines of the library's topology table, so the layout does not keep them apart yet.

The three unsettled runs were all at the least flipping charge of their pair, with nodes still between the rails at the read.

| Run | n0 (V) | n1 (V) | n2 (V) | n3 (V) |
|-----|--------|--------|--------|--------|
| Stored 1, n3:pfet and g0:nfet, 32.5 fC | 1.009 | 0.445 | 0.108 | 1.283 |
| Stored 0, n0:pfet and g1:nfet, 32.5 fC | 1.278 | 1.003 | 0.357 | 0.148 |
| Stored 0, n2:pfet and g3:nfet, 32.5 fC | 0.372 | 0.137 | 1.290 | 0.999 |
