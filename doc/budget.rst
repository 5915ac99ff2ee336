CI budget
=========

CI must end within 60 minutes. ``.ci/run`` prints the wall time of each stage, and ``make check`` prints the time of each of its steps. Each issue that adds a stage records its measured time here.

Stages so far
-------------

The times below come from one run of ``bash .ci/run`` on a clean clone of main (commit 0713aca) with an empty HOME, on this project's 8-core machine (2026-12-20), with hcg_inv_1, hcg_tap_1, hcg_buf_8, hcg_maj3_1, hcg_maj3_4 and hcg_dlxtp_1 in the library and hcg_inv_4, hcg_buf_2, hcg_maj3_8 and the finger-limit case ``limits_1`` as extra drives. ``.ci/run`` runs the README's two commands, ``make -j8`` and ``make check``. The CPU and memory figures of ``make`` are the line that GNU time prints in that run; no other stage was timed for CPU or memory in it.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall time in CI
     - CPU time
     - Peak memory
     - Note
   * - install (apt)
     - 5 s
     -
     -
     - the system packages only; ``make check`` makes the Python environment
   * - ``make -j8``
     - 1203 s
     - 5926 s user, 133 s system
     - 106 MiB (the largest process)
     - one Magic process for each cell (a few seconds), the extraction, then 25 characterisation jobs (five cells at five corners), the Liberty, Verilog and datasheets. The five latch jobs, with their setup, hold and pulse searches, set the wall time
   * - pytest
     - 379 s
     -
     -
     - 104 cases, the making of ``.venv`` included: the tclsh suites (placer, router, listed misses, characteriser, whose 1 ps points, start-up comparison, long-window energies and the kit's latch holds take most of its time), the Magic runs of the generator, and one extraction of every built cell
   * - marker
     - 0 s
     -
     -
     - ``checks/standardc.py`` and ``checks/implants.py`` on every built GDS
   * - ``signoff run signoff/hcg.toml``
     - 35 s
     -
     -
     - drawn checks, logic, Liberty, arcs and the fault latch_dropped_contact; spec and routed stop at once, because their inputs do not exist yet
   * - drawn checks of the extra drives
     - 48 s
     -
     -
     - ``signoff run signoff/generate.toml`` with the drawn checks only, once for each of four cells
   * - total
     - 1687 s
     -
     -
     -

The characterisation is the largest stage, at about 20 of the 60 minutes, and most of it is the latch. The latch's D input stage (38 transistors against 32) made each latch job about a third dearer: run by hand, five at once beside other work, they took 952 to 1155 s of CPU, against 632 to 747 s before. It took 1328 s of wall time and 6806 s of CPU at 7cb0ecf. The energy windows that now close at 1 nA of the operating point (finding R20) made some windows about 65 ns long, and the change of simulator options that came with them (``trtol=0.05`` with a 20 ps largest step, ``doc/characterisation.rst``) more than paid for them: every combinational job is now faster than before (hcg_maj3_1 at tt 77 s against 132 s, in runs beside other work). The stages that the plan expects to add (the strike bench over five corners and 200 samples, the routed block, and the remaining fault runs) are not built yet, so their estimates still stand as the plan gives them. The flip-flop's jobs, with setup, hold and removal searches, have not been timed.
