CI budget
=========

CI must end within 60 minutes. ``.ci/run`` prints the wall time of each stage, and ``make check`` prints the time of each of its steps. Each issue that adds a stage records its measured time here.

Stages so far
-------------

The times below come from one run of ``bash .ci/run`` on a clean clone of main (commit eb335cc) with an empty HOME, on this project's 8-core machine (2026-12-20), with hcg_inv_1, hcg_tap_1, hcg_buf_8, hcg_maj3_1, hcg_maj3_4 and the pull-down latch hcg_dlxtp_1 in the library and hcg_inv_4, hcg_buf_2, hcg_maj3_8 and the finger-limit case ``limits_1`` as extra drives. ``.ci/run`` runs the README's two commands, ``make -j8`` and ``make check``. The CPU and memory figures of ``make`` are the line that GNU time prints in that run, and the CPU of the whole run is GNU time's line around ``bash .ci/run``; no other stage was timed for CPU or memory in it.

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
     - 1136 s
     - 5670 s user, 124 s system
     - 105 MiB (the largest process)
     - one Magic process for each cell (a few seconds), the extraction, then 25 characterisation jobs (five cells at five corners), the Liberty, Verilog and datasheets. The five latch jobs, with their setup, hold and pulse searches and D's own energy with GATE low, set the wall time
   * - pytest
     - 373 s
     -
     -
     - 119 cases, the making of ``.venv`` included: the tclsh suites (placer, router, listed misses, characteriser, and the latch's strikes at sf, 1.60 V, -40 C), the Magic runs of the generator, and one extraction of every built cell
   * - marker
     - 1 s
     -
     -
     - ``checks/standardc.py`` and ``checks/implants.py`` on every built GDS
   * - ``signoff run signoff/hcg.toml``
     - 31 s
     -
     -
     - drawn checks, logic, Liberty, arcs and the fault latch_dropped_contact; spec and routed stop at once, because their inputs do not exist yet
   * - drawn checks of the extra drives
     - 41 s
     -
     -
     - ``signoff run signoff/generate.toml`` with the drawn checks only, once for each of four cells
   * - total
     - 1604 s
     - 6302 s user, 156 s system
     -
     -

The characterisation is the largest stage, at about 19 of the 60 minutes, and most of it is the latch. The pull-down latch's job at tt took 740 s of CPU (726 s user, 14 s system, ``/usr/bin/time`` around ``tclsh characterise/latch.tcl`` on the committed netlist, run on 2026-12-20 beside the pytest stage of a CI run) and gives a result equal to the one in that CI run's build. The 38-transistor latch's jobs, run by hand five at once beside other work, took 952 to 1155 s of CPU each, and its job at tt 1175 s in a run on a loaded machine, so the new latch, with D's own energy added, is a fifth to a third cheaper a job. The D input stage of the 38-transistor latch had made each job about a third dearer than the 32-transistor latch's 632 to 747 s. It took 1328 s of wall time and 6806 s of CPU at 7cb0ecf. The energy windows that now close at 1 nA of the operating point (finding R20) made some windows about 65 ns long, and the change of simulator options that came with them (``trtol=0.05`` with a 20 ps largest step, ``doc/characterisation.rst``) more than paid for them: every combinational job is now faster than before (hcg_maj3_1 at tt 77 s against 132 s, in runs beside other work). The stages that the plan expects to add (the strike bench over five corners and 200 samples, the routed block, and the remaining fault runs) are not built yet, so their estimates still stand as the plan gives them. The flip-flop's jobs, with setup, hold and removal searches, have not been timed.
