CI budget
=========

CI must end within 60 minutes. ``.ci/run`` prints the wall time of each stage, and ``make check`` prints the time of each of its steps. Each issue that adds a stage records its measured time here.

Stages so far
-------------

The times below come from one run of ``bash .ci/run`` on a clean clone of main (commit baac441) with an empty HOME, on this project's 8-core machine (2026-12-19), with hcg_inv_1, hcg_tap_1, hcg_buf_8, hcg_maj3_1, hcg_maj3_4 and hcg_dlxtp_1 in the library and hcg_inv_4, hcg_buf_2, hcg_maj3_8 and the finger-limit case ``limits_1`` as extra drives. The CPU and memory figures of the characterisation are the line that GNU time prints in that run; no other stage was timed for CPU or memory in it.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall time in CI
     - CPU time
     - Peak memory
     - Note
   * - install (apt and pip)
     - 16 s
     -
     -
     - most of it is ``apt-get update``
   * - build (``make -j8``)
     - 5 s
     -
     -
     - one Magic process for each cell and extra drive, placement and routing included
   * - characterise (``make -j8 characterise``)
     - 1355 s
     - 6942 s user, 163 s system
     - 106 MiB (the largest process)
     - 25 jobs (five cells at five corners), then Liberty, Verilog and datasheets. The five latch jobs, with their setup, hold and pulse searches, are started first and were the last to finish in this run
   * - pytest
     - 170 s
     -
     -
     - 95 cases: the tclsh suites (placer, router, listed misses, characteriser, whose 1 ps points and the kit's latch holds take most of its time), the Magic runs of the generator, and one extraction of every built cell
   * - marker
     - 1 s
     -
     -
     - ``checks/standardc.py`` on every built GDS
   * - ``signoff run signoff/hcg.toml``
     - 28 s
     -
     -
     - drawn checks, logic, Liberty, arcs and the fault latch_dropped_contact; spec and routed stop at once, because their inputs do not exist yet
   * - drawn checks of the extra drives
     - 41 s
     -
     -
     - ``signoff run signoff/generate.toml`` with the drawn checks only, once for each of four cells
   * - total
     - 1616 s
     -
     -
     -

The characterisation is now the largest stage, at about 23 of the 60 minutes, and most of it is the latch. The stages that the plan expects to add (the strike bench over five corners and 200 samples, the routed block, and the remaining fault runs) are not built yet, so their estimates still stand as the plan gives them. The flip-flop's jobs, with setup, hold and removal searches, have not been timed.
