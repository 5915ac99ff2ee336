# hardenedcellgen

hardenedcellgen builds hcg15t, a library of soft-error-hardened standard cells for SKY130 (sky130A) on a 15-track template of our own. Every cell is painted, labelled and ported by one Tcl procedure, `hcg::generate FAMILY DRIVE`, run inside Magic 8.3 with the sky130A tech file. The procedure reads the cell family's topology table, writes the CDL from that table, folds the transistors into fingers, places them in the table's column order, routes every net on li1 and met1, and writes the .mag, GDS and LEF views. The characteriser (`characterise/`, Tcl driving ngspice) then writes Liberty at five corners, a Verilog model and a datasheet for every cell from the netlists that sign-off extracts.

The library holds hcg_inv_1, hcg_tap_1, hcg_buf_8, hcg_maj3_1, hcg_maj3_4 and the DICE latch hcg_dlxtp_1 so far. Every cell, view, study and fault that is not built yet is listed in `signoff/pending`, with its reason.

## Building and testing

With the tools below on PATH, two commands build and check the library:

```
make -j8        # builds the library into build/: one Magic process for each cell, then the characterisation
make check      # pytest (with the tclsh tests), the rebuild of every cell from source, and signoff run
```

`make check` makes the Python environment `.venv` from `requirements.txt` when it is missing or older than that file, on the Python of `$PYTHON_EXE` (which has the klayout module; `python3` if it is not set), and runs the tests in it. On a fresh machine, `bash .ci/run` installs the system packages that these commands use and then runs both. Three more targets:

```
make characterise            # the Liberty, Verilog and datasheets alone
make picture                 # pictures of hcg_inv_1 beside a tap and of hcg_maj3_1, in build/doc
make profile-characterise    # runs, CPU and wall time of a latch and a MAJ3 job at tt, on C and RC extractions
```

`make views` copies the rebuilt views (.mag, CDL, LEF, Liberty, Verilog and datasheets) over the committed ones in `views/`, after a change to the generator, a table or the characteriser. Sign-off compares the committed views with the rebuilt ones, so a change that is not copied fails.

The project needs these tools on PATH: Magic 8.3, netgen, KLayout, ngspice, tclsh, git and `signoff`, and the sky130A kit under `$PDK_ROOT`. Every ngspice run starts with the kit's own initialisation, read from `$PDK_ROOT/sky130A/libs.tech/ngspice/spinit` by `characterise/spiceinit.tcl`, as sign-off's runs do.

`signoff` is the project's sign-off command. `make check` runs `signoff run signoff/hcg.toml`, and the last line that it prints is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which CI prints at the end of every run.

## Least device width

The least width of both nfet and pfet is 0.42 um. The specification allows nfets from 0.36 um, but `sky130_fd_pr__nfet_01v8` has no model bin below 0.42 um, so ngspice stops with "could not find a valid modelname" at W = 0.36 um, L = 0.15 um. The kit's 0.36 um devices are `special_nfet_01v8`, which our template does not use. The generator therefore refuses a width below 0.42 um, naming the cell and the table row (finding R0 of the design review).

## Repository

| Path | What it holds |
| --- | --- |
| `generator/` | `hcg.tcl` (`hcg::generate`), `template.tcl` (every number of the template), `topology.tcl`, `place.tcl`, `route.tcl`, `paint.tcl`, `views.tcl` (one step each), `topology/` (one table for each cell family) |
| `views/` | committed views: `mag/`, `cdl/`, `lef/` (with the site LEF `hcg15t_site.lef`), `lib/` (one Liberty for each corner), `verilog/`, `datasheets/` |
| `characterise/` | the characteriser: `spiceinit.tcl` (the kit's ngspice start-up, for sessions and batch runs), `session.tcl` (ngspice in pipe mode), `job.tcl` (one cell at one corner), `latch.tcl` (the latch's arcs and constraints), `liberty.tcl`, `libread.tcl` (reading Liberty back), `views.tcl` (Verilog and datasheets), `options.tcl` (grids, thresholds and simulator options), `profile.tcl` (a job's runs and CPU by kind, and the difference of two results) |
| `signoff/` | `hcg.toml` (the library's configuration), `hcg.limits.toml` (the specification's limits, kept as an exact copy), `generate.toml` (drawn checks of a drive that is not in the library yet), `hcg_rc.toml` (the RC extraction of the characterisation's profile), `pending` (open items) |
| `checks/` | `standardc.py`, which requires areaid.standardc (81/4) to equal the outline of every built cell; `implants.py`, which keeps diffusion and taps 0.13 um from the opposite implant in every built cell; `wiring.py`, the wiring capacitance of each net of an extracted netlist; `pairs.py`, the distances between the drains of a cell's sensitive node pairs on its GDS; `write_paths.py`, which reads a storage cell's CDL and requires every clock nfet of its write stacks on the clock pin |
| `tests/` | pytest cases, and in `tests/tcl/` the tclsh tests of the placer and router; inputs that we write are in `tests/cases/`, files taken from elsewhere in `tests/fixtures/` |
| `doc/` | the template, the generator, the characterisation, the latch, the design review's findings and the CI budget |
| `studies/` | short runs that answer review cases or compare placements, each with its own run script |

GDS, extraction output and logs are never committed. They are rebuilt in `build/`.
