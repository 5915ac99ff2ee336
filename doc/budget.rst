CI budget
=========

CI must end within 60 minutes. ``.ci/run`` prints the wall time of each stage, and ``make check`` prints the time of each of its steps. Each issue that adds a stage records its measured time here.

Stages so far
-------------

The times below come from one run of ``bash .ci/run`` on a clean clone of main (commit 4fb6e97) with an empty HOME, on this project's 8-core machine (2026-12-21), with hcg_inv_1, hcg_tap_1, hcg_buf_8, hcg_maj3_1, hcg_maj3_4 and the pull-down latch hcg_dlxtp_1 in the library and hcg_inv_4, hcg_buf_2, hcg_maj3_8 and the finger-limit case ``limits_1`` as extra drives. ``.ci/run`` runs the README's ``make -j8`` in two stages first, the cells with their extraction and then the characterisation, each under GNU time, so that the README's own ``make -j8`` finds nothing left to do, and then ``make check``. The CPU of the whole run is GNU time's line around ``bash .ci/run``.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall time in CI
     - CPU time
     - Peak memory
     - Note
   * - install (apt)
     - 3 s
     -
     -
     - the system packages only; ``make check`` makes the Python environment
   * - cells
     - 5 s
     - 13 s user, 1 s system
     - 106 MiB (the largest process)
     - one Magic process for each cell, and ``signoff extract`` of the five cells with a function
   * - characterise
     - 364 s
     - 2628 s user, 67 s system
     - 78 MiB (the largest process)
     - 35 jobs: three parts of the latch's job and four combinational jobs at each of five corners, then the Liberty, Verilog and datasheets
   * - the README's ``make -j8``
     - 0 s
     -
     -
     - nothing left to do
   * - pytest
     - 314 s
     -
     -
     - 120 cases, the making of ``.venv`` included: the tclsh suites (placer, router, listed misses, characteriser, the latch's constraint search, and the latch's strikes at sf, 1.60 V, -40 C), the Magic runs of the generator, and one extraction of every built cell
   * - marker
     - 1 s
     -
     -
     - ``checks/standardc.py`` and ``checks/implants.py`` on every built GDS
   * - ``signoff run signoff/hcg.toml``
     - 24 s
     -
     -
     - drawn checks, logic, Liberty, arcs and the fault latch_dropped_contact; spec and routed stop at once, because their inputs do not exist yet
   * - drawn checks of the extra drives
     - 31 s
     -
     -
     - ``signoff run signoff/generate.toml`` with the drawn checks only, once for each of four cells
   * - total
     - 753 s
     - 3160 s user, 92 s system
     -
     -

The characterisation
--------------------

The plan gives the characterisation of today's cells at five corners at most 6 minutes of wall time and 40 minutes of CPU on 8 cores. In the run above it took 364 s and 2695 s (44.9 minutes), 4 s and 4.9 CPU minutes over, and both stay rows of ``signoff/pending`` (finding R45). The clean-clone run of 1f315d5 before this work took 990 s for the whole of ``make -j8``, of which the characterisation was nearly all, and 5523 s of user CPU for the whole run; the run of eb335cc, 1136 s and 5670 s of user CPU for ``make -j8``. The whole CI run went from 1353 s to 753 s, and its CPU from 5655 s to 3252 s.

Three changes cut it (``doc/characterisation.rst``):

- the latch's setup and hold share their trials and place them by a model of Q's arrival, about 205 trials a corner where the separate bisections took 529 at tt, and each trial runs no longer than its offset needs;
- the latch's job runs as three processes a corner, so that five whole latch jobs no longer set the wall time, and ``make -j8`` starts the longest jobs first;
- the latch's arc points take a largest step of 50 ps instead of 20 ps, which halves their cost; the combinational cells keep 20 ps, because at 50 ps hcg_maj3_1's energies at 67.9 fF lie 1.5 % off a 1 ps run (finding R46).

Two earlier clean-clone runs of the same day show how the figures move with the machine's load. With 50 ps for every cell, 2508d12 took 388 s and 2595 s while a reviewer's runs shared the machine, and the next commit took 408 s and 2780 s while a profile ran beside it. On an idle machine ``make -j8 characterise`` of the final characteriser took 410 s and 2961 s in a working tree (the run of 02:10 that day), so the figures scatter by about a tenth between runs.

What is left is mostly the arcs. Each of the latch's arc points spends most of its run in the flat tail of a window that the stacks' middle nodes hold open for 64 to 86 ns (about 150 s a corner at tt), and the combinational cells' windows of about 65 ns after hcg_maj3_1's and hcg_maj3_4's inputs fall are the same kind of tail.

The profile
-----------

``make profile-characterise`` runs one latch job (all its parts in one process) and one hcg_maj3_1 job at tt on the library's extraction and on an RC extraction of the same layouts (``signoff/hcg_rc.toml``, ``parasitics = "rc"``), four processes at once, and prints each job's runs and ngspice CPU by kind, the characteriser's own CPU and the wall time, and then the RC results' figures against the C results'. The CPU is read from ``/proc`` for each ngspice process, before and after each run. It is a benchmark for this page, and no test times it.

The tables give ngspice's CPU in seconds, with the number of runs in brackets, for each job in one process. Before is the characteriser of 1f315d5, profiled with six to nine other processes on the machine (2026-12-20 at 23:10 for C, 2026-12-21 from 00:00 for RC). After is 4fb6e97, profiled on 2026-12-21 at 02:40 with the three jobs alone on the machine, except the latch on RC: that is 57cccd2, whose job differs only in computing its six reference delays at a 2 ps step, profiled at 01:42 beside about eight other processes. A run's CPU grows by up to about a third on a loaded machine (hcg_maj3_1 at tt at a 50 ps step: 64 s of ngspice CPU on a half-loaded machine, 76 s beside eight processes), so the before and after columns compare the number of runs more exactly than the seconds.

.. list-table:: hcg_dlxtp_1 at tt
   :header-rows: 1

   * - Kind
     - C, before
     - C, after
     - RC, before
     - RC, after
   * - arc point
     - 243.1 (110)
     - 103.7 (126)
     - 1406.0 (110)
     - 655.0 (123)
   * - D with GATE low
     - 3.2 (16)
     - 2.7 (16)
     - 18.9 (16)
     - 12.8 (16)
   * - setup or hold trial
     - 395.5 (529)
     - 85.2 (204)
     - 1892.9 (542)
     - 514.6 (203)
   * - reference delay
     - 54.3 (36)
     - 6.2 (6)
     - 260.2 (36)
     - 21.4 (6)
   * - pulse trial
     - 22.5 (32)
     - 12.6 (26)
     - 112.8 (32)
     - 82.6 (26)
   * - operating point
     - 0.6 (6)
     - 0.6 (6)
     - 0.5 (6)
     - 0.8 (6)
   * - model load
     - 7.4
     - 8.0
     - 7.1
     - 10.2
   * - ngspice, all runs
     - 726.5
     - 219.1
     - 3698.4
     - 1297.4
   * - characteriser (tclsh)
     - 10.1
     - 3.2
     - 48.1
     - 18.3
   * - wall time
     - 732.3
     - 220.8
     - 4249.2
     - 1465.2

.. list-table:: hcg_maj3_1 at tt
   :header-rows: 1

   * - Kind
     - C, before
     - C, after
     - RC, before
     - RC, after
   * - arc point
     - 90.5 (315)
     - 72.4 (316)
     - 247.7 (315)
     - 156.2 (316)
   * - operating point
     - 0.5 (8)
     - 0.5 (8)
     - 0.4 (8)
     - 0.4 (8)
   * - model load
     - 7.0
     - 7.8
     - 8.1
     - 7.7
   * - ngspice, all runs
     - 97.9
     - 80.6
     - 256.3
     - 164.3
   * - characteriser (tclsh)
     - 2.1
     - 1.5
     - 3.9
     - 2.5
   * - wall time
     - 99.8
     - 82.1
     - 264.9
     - 165.8

The latch's job is now 3.3 times cheaper on C. Its setup and hold take 204 trials where they took 529, its reference delays 6 runs where they took 36, and its arc points half the CPU at the larger step. hcg_maj3_1's job keeps its 20 ps step, and its 316 runs cost about the same as the 315 before; the difference in seconds is mostly the load.

On the RC extraction, with the same characteriser, the figures move as follows (``tclsh characterise/profile.tcl compare``, the RC result's figure less the C result's, over the C figure):

.. list-table::
   :header-rows: 1

   * - Figure
     - hcg_dlxtp_1, mean (largest)
     - hcg_maj3_1, mean (largest)
   * - delay
     - +8.8 % (+11.8 %)
     - +7.6 % (+12.2 %)
   * - slew
     - +12.4 % (+13.5 %)
     - +11.8 % (+15.1 %)
   * - energy
     - -0.2 % (-5.0 %, 11.7 fJ on a GATE arc point)
     - +0.1 % (+0.7 %)
   * - setup
     - +5.8 % (+14.2 %, 37 ps)
     -
   * - hold
     - 6.7 % more negative (36 ps at most)
     -
   * - least GATE pulse
     - +5.1 % (+15.3 %, 18 ps)
     -

The before runs give the same differences to within 0.02 points. An RC job costs 2.0 times the C job for hcg_maj3_1, when both run alone side by side, and about 5 to 6 times for the latch, whose RC extraction holds 187 resistors. At five corners that would put the characterisation at about 2.5 CPU hours, so the library stays on the C extraction that sign-off characterises by default, and the 8 to 12 % of delay that RC adds stays a figure that a move to RC must pay for.

Stages still to come
--------------------

The strike bench over five corners and 200 samples, the routed block and the remaining fault runs are not built yet, so their estimates still stand as the plan gives them. The flip-flop's jobs, with setup, hold and removal searches, have not been timed.
