# Strike study of the planned hcg_dlxtp_1

The planned hcg_dlxtp_1 stores its state in a DICE ring of four nodes. While GATE is high, D is written into n0 and n2 and its inverse (DB) into n1 and n3 through four transmission gates. A single GATE inverter drives GATE_B to the pfets of all four write gates. Node i is pulled up by a pfet gated by n(i-1) and pulled down by an nfet gated by n(i+1). Q is taken from n1 and n3 through an inverting guard gate (two series pfets and two series nfets) and an output inverter. The cell is not drawn yet, so these decks simulate a schematic netlist with no layout parasitics.

Every figure here comes from `./run.sh`, which runs the four decks below and prints `name = value` lines. A full run takes about 50 s.

| Deck | Contents |
|------|----------|
| `case1_shared_gate.sp` | Planned write path. No strike, 100 fC on GATE_B, 100 fC on n0 |
| `case1_split_gate.sp` | One GATE inverter per write gate. 100 fC on each GATE_B net in turn |
| `case1_sensitivity.sp` | GATE_B charge search, strike that stops collecting at 0 V, wider GATE inverter pfet |
| `case5_dual_node.sp` | 100 fC on n0 alone, equal charge on n0 and n2 with a search for the least that flips |

The netlist is split into `devices.spice` (kit device wrappers), `dice_core.spice` (ring, D inverter, guard gate, output inverter), `write_shared.spice` and `write_split.spice`.

## Sizes

Every device is a `sky130_fd_pr__nfet_01v8` or `sky130_fd_pr__pfet_01v8` with L = 0.15 um. Each drain and source is given an area of 0.29 um times W and a perimeter of 2(W + 0.29) um. Without these areas the kit models have no junction capacitance and the struck nodes would be too light. Q drives 5 fF.

| Group | nfet W (um) | pfet W (um) |
|-------|-------------|-------------|
| DICE ring, 4 + 4 | 0.42 | 0.42 |
| Write transmission gates, 4 + 4 | 0.42 | 0.42 |
| GATE inverter (one planned, four in the split variant) | 0.42 | 0.65 |
| D inverter | 0.42 | 0.65 |
| Guard gate, series stacks | 0.42 | 0.65 |
| Output inverter | 0.65 | 1.0 |

## Bench

All runs use the ss models from `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` at 1.60 V and 100 C, including case 5. GATE is high until 1.00 ns and falls by 1.05 ns. D rises at 0.30 ns, so the stored 1 is written by the latch itself. In case 1, D falls at 1.50 ns. In case 5, D stays high. The strike starts at 2.00 ns and node voltages are read at 5.00 ns. The transient uses a 1 ps step and a 1 ps maximum step. `run.sh` runs ngspice in a scratch folder, so nothing is written into this one. The scratch folder's `.spiceinit` is written by `characterise/spiceinit.tcl` and holds the kit's start-up from `libs.tech/ngspice/spinit`, one thread and a fixed seed. Two runs of `run.sh` gave identical output.

The strike is a B-source current I0 (exp(-t/500 ps) - exp(-t/20 ps)) with I0 = Q / 480 ps, drawn from the struck node to VGND because every struck node is high. For 100 fC, `case1_shared_gate.sp` measures a peak of 174.9 uA and 99.74 fC collected by 5.00 ns.

Note that the output stage as planned gives Q the polarity of n1, so Q is low while a 1 is stored. A dlxtp needs Q equal to D, so the guard gate should read n0 and n2, or the output inverter should be dropped. The tables report Q as simulated, and an upset shows as Q rising from 0 V to 1.60 V.

## Case 1, strike on GATE_B

A 1 is stored, GATE is low and D has fallen to 0. With the planned shared GATE inverter, 100 fC on GATE_B flips the latch, as the review case states. The same charge on n0 does not.

| Figure | Strike on GATE_B | Strike on n0 | Deck |
|--------|------------------|--------------|------|
| GATE_B minimum (V) | -0.778 | 1.591 | `case1_shared_gate.sp` |
| GATE_B below 0.80 V (ps) | 671 | 0 | `case1_shared_gate.sp` |
| n0 minimum (V) | 0.000 | -0.723 | `case1_shared_gate.sp` |
| n1 maximum (V) | 1.623 | 0.523 | `case1_shared_gate.sp` |
| n0, n1, n2, n3 at 5 ns (V) | 0.000, 1.600, 0.000, 1.600 | 1.593, 0.000, 1.600, 0.000 | `case1_shared_gate.sp` |
| Q before, Q at 5 ns (V) | 0.000, 1.600 | 0.000, 0.000 | `case1_shared_gate.sp` |

With no strike, n0 and Q stay at 1.600 V and 0.000 V. With one GATE inverter per write gate, 100 fC on any one GATE_B net leaves the latch holding.

| Struck net | Net minimum (V) | Below 0.80 V (ps) | Written node excursion (V) | n0..n3 at 5 ns (V) | Q at 5 ns (V) | Deck |
|------------|-----------------|-------------------|----------------------------|--------------------|---------------|------|
| gate_b0 | -0.770 | 620 | n0 down to 0.905 | 1.600, 0.000, 1.600, 0.000 | 0.000 | `case1_split_gate.sp` |
| gate_b1 | -0.769 | 622 | n1 up to 0.236 | 1.600, 0.000, 1.600, 0.000 | 0.000 | `case1_split_gate.sp` |
| gate_b2 | -0.770 | 620 | n2 down to 0.905 | 1.600, 0.000, 1.600, 0.000 | 0.000 | `case1_split_gate.sp` |
| gate_b3 | -0.769 | 622 | n3 up to 0.236 | 1.600, 0.000, 1.600, 0.000 | 0.000 | `case1_split_gate.sp` |

The shared-gate upset depends on GATE_B going well below ground. The current source keeps pulling after the GATE inverter nfet drain becomes forward biased, and the net settles near -0.78 V. That gives the write pfets about 2.4 V of gate drive, so they overpower the 0.42 um ring nfets. When the strike current is tapered to zero as GATE_B reaches 0 V, the latch holds even at 150 fC, and n1 rises to only 0.117 V. We expect a real collection to lie between these two models, so the flip at 100 fC is likely but not certain.

| Strike on GATE_B | GATE_B minimum (V) | Flipped | Deck |
|------------------|--------------------|---------|------|
| 10 fC | 1.463 | no | `case1_sensitivity.sp` |
| 20 fC | 1.302 | no | `case1_sensitivity.sp` |
| 50 fC | 0.276 | no | `case1_sensitivity.sp` |
| 60 fC | -0.464 | yes | `case1_sensitivity.sp` |
| 70 fC | -0.697 | yes | `case1_sensitivity.sp` |
| 80 fC | -0.737 | yes | `case1_sensitivity.sp` |
| 100 fC, tapered at 0 V | 0.020 (647 ps below 0.80 V) | no | `case1_sensitivity.sp` |
| 150 fC, tapered at 0 V | 0.014 (857 ps below 0.80 V) | no | `case1_sensitivity.sp` |
| 80 fC, GATE inverter pfet 1.0 um | 0.048 | no | `case1_sensitivity.sp` |
| 100 fC, GATE inverter pfet 1.0 um | -0.691 | yes | `case1_sensitivity.sp` |

A wider GATE inverter pfet raises the threshold but does not remove the upset at 100 fC. Splitting the GATE inverter does.

## Case 5, charge shared by n0 and n2

A 1 is stored, GATE is low and D stays high. Since n0 and n2 hold the same value, pulling both down turns on the pfet and turns off the nfet of n1 and of n3, and nothing is left to restore the ring. The latch flips with 50 fC or more on each node and holds with 20 fC or less. A four-step bisection places the threshold between 25.6 fC (holds) and 27.5 fC (flips) on each node. 100 fC on n0 alone does not flip it.

| Strike | n0 at 5 ns (V) | Q at 5 ns (V) | Flipped | Deck |
|--------|----------------|---------------|---------|------|
| n0 alone, 100 fC | 1.593 | 0.000 | no | `case5_dual_node.sp` |
| n0 and n2, 5 fC each | 1.600 | 0.000 | no | `case5_dual_node.sp` |
| n0 and n2, 10 fC each | 1.599 | 0.000 | no | `case5_dual_node.sp` |
| n0 and n2, 20 fC each | 1.599 | 0.000 | no | `case5_dual_node.sp` |
| n0 and n2, 50 fC each | -0.001 | 1.600 | yes | `case5_dual_node.sp` |
| n0 and n2, 100 fC each | -0.002 | 1.600 | yes | `case5_dual_node.sp` |

During the n0-only strike, n0 falls to -0.718 V and n1 rises to 0.520 V before both recover. A schematic cannot separate the two drains, so case 5 has to be answered in the layout by keeping the n0 and n2 drains out of one collection volume. The pair n1 and n3 has the same structure but was not struck here.
