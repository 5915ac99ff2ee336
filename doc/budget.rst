CI budget
=========

CI must end within 60 minutes. ``.ci/run`` prints the wall time of each stage, and ``make check`` prints the time of each of its steps. Each issue that adds a stage records its measured time here.

Stages so far
-------------

The times below come from one run of ``bash .ci/run`` on a clean clone of main with an empty HOME, on this project's 8-core machine (2026-12-19), with hcg_inv_1, hcg_tap_1, hcg_buf_8, hcg_maj3_1 and hcg_maj3_4 in the library and hcg_inv_4, hcg_buf_2, hcg_maj3_8 and the finger-limit case ``limits_1`` as extra drives. The CPU and memory columns are medians of five whole-process runs after one warm-up, on the same machine and day, in the same clone.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall time in CI
     - CPU time (median)
     - Peak memory (median)
     - Note
   * - install (apt and pip)
     - 19 s
     -
     -
     - most of it is ``apt-get update``
   * - build (``make -j8``)
     - 2 s
     - 5.9 s (1.8 s wall)
     - 67 MiB
     - one Magic process for each cell, placement and routing included; hcg_maj3_4 routes in under a second
   * - pytest
     - 86 s
     -
     -
     - 81 cases: the tclsh suites of the placer and router (about 6 s, and about 30 s for the listed misses, most of it the latch trial's 60 rounds), about 40 Magic runs of the generator one at a time, and one extraction of every built cell
   * - marker
     - 0 s
     -
     -
     - ``checks/standardc.py`` on every built GDS
   * - ``signoff run signoff/hcg.toml``
     - 12 s
     - 38.4 s (17.5 s wall)
     - 394 MiB
     - the drawn checks of five cells; logic, Liberty, arcs, spec and routed stop at once, because their inputs do not exist yet
   * - drawn checks of the extra drives
     - 49 s
     -
     -
     - ``signoff run signoff/generate.toml`` with the drawn checks only, once for each of four cells
   * - total
     - 173 s
     -
     -
     -

The stages that the plan expects to dominate (characterisation, the strike bench over five corners and 200 samples, the routed block and the fault runs) are not built yet, so their estimates still stand as the plan gives them.
