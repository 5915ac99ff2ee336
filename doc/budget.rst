CI budget
=========

CI must end within 60 minutes. ``.ci/run`` prints the wall time of each stage, and ``make check`` prints the time of each of its steps. Each issue that adds a stage records its measured time here.

Stages so far
-------------

The times below come from one run of ``bash .ci/run`` on a clean clone of main with an empty HOME, on this project's 8-core machine (2026-12-19), with hcg_inv_1 and hcg_tap_1 in the library and hcg_inv_4 as the only extra drive. The CPU and memory columns are medians of five whole-process runs after one warm-up, on the same machine and day.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall time in CI
     - CPU time (median)
     - Peak memory (median)
     - Note
   * - install (apt and pip)
     - 9 s
     -
     -
     - most of it is ``apt-get update``
   * - build (``make -j8``)
     - 1 s
     - 2.1 s
     - 67 MiB
     - one Magic process for each cell; the CPU figure includes hcg_inv_4 and its tap
   * - pytest
     - 16 s
     - 17.6 s
     - 98 MiB
     - 42 cases, about 30 of them Magic runs of the generator, one at a time
   * - marker
     - 0 s
     -
     -
     - ``checks/standardc.py`` on every built GDS
   * - ``signoff run signoff/hcg.toml``
     - 7 s
     - 16.7 s (7.0 s wall)
     - 399 MiB
     - the drawn checks of two cells; logic, Liberty, arcs, spec and routed stop at once, because their inputs do not exist yet
   * - drawn checks of hcg_inv_4
     - 8 s
     -
     -
     - ``signoff run signoff/generate.toml`` with the drawn checks only
   * - total
     - 43 s
     -
     -
     -

The stages that the plan expects to dominate (characterisation, the strike bench over five corners and 200 samples, the routed block and the fault runs) are not built yet, so their estimates still stand as the plan gives them.
