# Register merging in tmr_counter4

The planned block tmr_counter4 is a 4-bit counter held in three copies, each of which loads the voted state plus one. The copies share CLK and the active-low asynchronous RESET_B, and COUNT is the voted state. The review asked whether Yosys merges the three copies into one. This study synthesises small behavioural models of the block and counts what is left in the netlist.

The plan can be read in two ways, so both are modelled. In the first, one set of four MAJ3 voters feeds all three copies. In the second, each copy has its own four voters, written out separately in the same flat module. The fix keeps every copy (register, own voters and incrementer) in a module marked `(* keep_hierarchy *)`.

| File | Contents |
| --- | --- |
| `counter_plain.v` | one unprotected 4-bit counter, for reference |
| `counter_shared_voter.v` | first reading, one set of voters |
| `counter_own_voters.v` | second reading, three sets of voters in one flat module |
| `counter_kept.v` | the fix, with the other two copies wired to each instance in rotated order |
| `counter_kept_common.v` | the fix without rotation, so the three instances have identical inputs |
| `synth.ys` | the ORFS default synthesis in short (`synth -flatten`, `dfflibmap`, `abc -liberty`), mapped to sky130_fd_sc_hd tt |
| `flatten.ys` | clears keep_hierarchy and flattens the mapped netlist |
| `share_all.ys` | `opt_merge -share_all`, which also merges Liberty cells and module instances |
| `trace.ys` | register count after each step of `synth` |
| `count_netlist.py` | counts flip-flops, voters (MAJ3 cells fed by three different flip-flops) and cells shared between copies |

`run.sh` runs everything with Yosys 0.69 and prints every figure as a `name = value` line. It takes about 10 s.

## Results

Flip-flops and voters in the flattened netlist, all from `run.sh` (`count_netlist.py` for the first three columns, the `hieropt` lines for the last).

| Design | After `synth.ys` and `flatten.ys` | After a further `opt_merge -share_all` | `opt_merge -share_all` before flattening | `synth -hieropt` |
| --- | --- | --- | --- | --- |
| counter_plain | 4 flip-flops, 10 cells | same | same | |
| counter_shared_voter | 4 flip-flops, 0 voters, 10 cells | same | same | |
| counter_own_voters | 4 flip-flops, 0 voters, 14 cells | same | same | |
| counter_kept | 12 flip-flops, 12 voters, 3 copies, 0 shared cells, 42 cells | same | same | 12 flip-flops |
| counter_kept_common | 12 flip-flops, 12 voters, 3 copies, 0 shared cells, 42 cells | 4 flip-flops, 0 voters, 14 cells | 4 flip-flops, 0 voters, 14 cells | 12 flip-flops |

Both readings of the plan come out as a plain counter. The netlist of counter_shared_voter has exactly the cells of counter_plain, and counter_own_voters adds only four buf_1 cells that drive COUNT from the surviving register. No voter is left in either.

The two readings merge at different steps, as `trace.ys` shows.

| Design | `$adff` cells after `proc` | after `opt_merge` | 1-bit flip-flops before `abc` | after `abc` | after `opt -fast` |
| --- | --- | --- | --- | --- | --- |
| counter_shared_voter | 3 | 1 | 4 | 4 | 4 |
| counter_own_voters | 3 | 3 | 12 | 12 | 4 |

With one set of voters, the three registers have the same D from the start, and the first `opt_merge` joins them. With three sets written in different term order, `opt_merge` cannot see that the voters are equal. ABC, which `synth` runs on the whole flat module, finds that the three next-state functions are the same and returns one network, and the next `opt_merge` then joins the registers. Writing the voters differently is therefore no protection in a flat module.

## The fix

With each copy in a keep_hierarchy module, ABC maps one copy at a time and cannot compare them, and the default `opt_merge` in Yosys 0.69 never merges instances of user modules or Liberty cells. Both kept versions therefore keep 12 flip-flops and 12 MAJ3 voters through the ORFS-style flow and after flattening, and `synth -hieropt` (ORFS SYNTH_OPT_HIER) does not merge them either.

The review's warning about identical instances is real, but only under `opt_merge -share_all` (with the Liberty cells loaded as blackboxes). With that pass, counter_kept_common collapses to one copy whether it runs before or after flattening, and its four remaining MAJ3 cells each see the same flip-flop on all three inputs. counter_kept survives it because each instance receives the other copies in a different order, so no two voter cells have the same connections on the same pins.

We recommend the rotated wiring of `counter_kept.v` together with a build check. The check should require 12 flip-flops, 12 MAJ3 cells fed by three different flip-flops, three copies by name and no combinational cell in the D cone of more than one copy, which is what `count_netlist.py` reports.

## Limits

The mapping is to sky130_fd_sc_hd, not to our own cells, and uses the stock ABC script without the ORFS `-constr` and clock period. ORFS with SYNTH_HIERARCHICAL = 1 was not run. COUNT is taken from the voters of copy_a in both kept versions.
