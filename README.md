# hardenedcellgen

hardenedcellgen builds hcg15t, a library of soft-error-hardened standard cells for SKY130 (sky130A) on a 15-track template of our own. Every cell is painted, labelled and ported by one Tcl procedure, `hcg::generate FAMILY DRIVE`, run inside Magic 8.3 with the sky130A tech file. The procedure reads the cell family's topology table, writes the CDL from that table, folds the transistors into fingers that fit the template, and writes the .mag, GDS and LEF views.

The first release holds hcg_inv_1 and hcg_tap_1 so far. Every cell, view, study and fault that is not built yet is listed in `signoff/pending`, with its reason.

## Building and testing

On a fresh machine, `bash .ci/run` installs what the project uses and runs both commands below. By hand:

```
make            # builds the library into build/ (one Magic process for each cell)
make check      # pytest, the rebuild of every cell from source, and signoff run
```

`make views` copies the rebuilt .mag, CDL and LEF views over the committed ones in `views/`, after a change to the generator or a table. Sign-off compares the committed views with the rebuilt ones, so a change that is not copied fails.

The project needs these tools on PATH: Magic 8.3, netgen, KLayout, ngspice and `signoff`, and the sky130A kit under `$PDK_ROOT`. Python needs the packages in `requirements.txt`, which `.ci/run` installs into `.venv`.

`signoff` is the project's sign-off command. `make check` runs `signoff run signoff/hcg.toml`, and the last line that it prints is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which CI prints at the end of every run.

## Least device width

The least width of both nfet and pfet is 0.42 um. The specification allows nfets from 0.36 um, but `sky130_fd_pr__nfet_01v8` has no model bin below 0.42 um, so ngspice stops with "could not find a valid modelname" at W = 0.36 um, L = 0.15 um. The kit's 0.36 um devices are `special_nfet_01v8`, which our template does not use. The generator therefore refuses a width below 0.42 um, naming the cell and the table row (finding R0 of the design review).

## Repository

| Path | What it holds |
| --- | --- |
| `generator/` | `hcg.tcl` (the generator), `template.tcl` (every number of the template), `topology/` (one table for each cell family) |
| `views/` | committed views: `mag/`, `cdl/`, `lef/` (with the site LEF `hcg15t_site.lef`) |
| `signoff/` | `hcg.toml` (the library's configuration), `hcg.limits.toml` (the specification's limits, kept as an exact copy), `generate.toml` (drawn checks of a drive that is not in the library yet), `pending` (open items) |
| `checks/` | `standardc.py`, which requires areaid.standardc (81/4) to equal the outline of every built cell |
| `tests/` | pytest cases; inputs that we write are in `tests/cases/`, files taken from elsewhere in `tests/fixtures/` |
| `doc/` | the template, the design review's findings and the CI budget |
| `studies/` | short simulations that answer review cases, each with its own run script |

GDS, extraction output and logs are never committed. They are rebuilt in `build/`.
