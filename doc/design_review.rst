Design review findings
======================

The plan of hcg15t was reviewed before any design work, and a second review of the plan and the specification followed. This table keeps each finding with its failing case, its severity, the fix, and the test or run that covers it. Where the covering part is not built yet, the row names the part that will cover it, and the item stays in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R0
     - ``sky130_fd_pr__nfet_01v8`` at W = 0.36 um stops ngspice with "could not find a valid modelname"
     - high
     - least width 0.42 um for both devices, and the README says why
     - ``tests/test_generator.py``: the generator refuses 0.36 um and 0.415 um, naming the cell and the row, and accepts 0.42 um
   * - R1
     - a sound latch prints the same values in all 200 mismatch samples, and sign-off refuses such a row
     - high
     - the strike bench also prints the analog margin ``strike.latch_margin_v``
     - not built yet: ``signoff run`` of the rows latch_mismatch_yield and dff_mismatch_yield, once the strike bench exists
   * - R2
     - a cell painted with ``nfet`` and ``pfet`` gets no areaid.standardc (81/4), and nothing in sign-off notices
     - high
     - paint ``scnfet`` and ``scpfet`` after ``tech unlock``, and give the tap MASKHINTS_STDCELL
     - ``tests/test_standardc.py`` on every library cell and hcg_inv_4, and ``checks/standardc.py`` on the build in ``make check``
   * - R3
     - the paper's cost divides by the goal, so a negative hold goal rewards a miss
     - high
     - divide by the goal's magnitude with a floor of 10 ps, 1 fJ or 0.1 um2
     - not built yet: unit tests of the sizing cost with a negative and a zero goal
   * - R4
     - the core library needs about 170 CPU minutes, which 2 cores cannot finish in 60 minutes
     - high
     - one strike deck for every DICE cell, a stage budget with measured figures, and a time line for every stage
     - ``.ci/run`` prints each stage's time, recorded in ``doc/budget.rst``; the characterisation and strike stages are not built yet
   * - R5
     - 49 copies of a cell in one transient take 0.7 GB and up to 35 s
     - high
     - one copy a point, one live session a worker, jobs grouped by corner
     - not built yet: the characterisation stage's time and peak memory in CI and ``doc/budget.rst``
   * - R6
     - after a failed ``reset`` in pipe mode, ``meas`` prints the previous point's value, and ``option temp`` is undone
     - medium
     - ``destroy all`` before each point, any error line restarts the session, temperature as a deck parameter
     - not built yet: unit tests of the characteriser's session module
   * - R7
     - sign-off keeps only the mean of a yield row, so the missing seeds cannot be listed
     - medium
     - a stretch row on the same figure lists every sample
     - not built yet: ``doc/hardening.rst`` written from the CI run's values
   * - R8
     - a corner where a property cannot be measured raises a Tcl error or is dropped by the picker
     - medium
     - rank corners by contribution, with c_max for a missing value
     - not built yet: the picker's tests
   * - R9
     - the stock flow stops without a tie cell, and timing-driven placement deletes hand-placed buffers
     - medium
     - SKIP_REPAIR_TIE_FANOUT until hcg_conb_1 exists, and set_dont_touch on a structural block
     - not built yet: the routed check of ``signoff run`` on tmr_latch4
   * - R10
     - constraints by bisection make a flip-flop evaluation about 60 times dearer
     - medium
     - a ladder of offset copies in one transient, and budgets from measured evaluation times
     - not built yet: the sizing reports
   * - R11
     - a 200 ps step with default options is up to 9 % off in delay and 111 % in slew
     - medium
     - simulator options in one file, checked against a 1 ps fixed-step run
     - not built yet: a unit test at one table point of each family, and the arcs check

Second review
-------------

The second review's cases were found by reading the plan and the specification. Each was answered by the shortest run that could show it, on schematic netlists, since none of the parts involved is drawn yet. The runs are in ``studies/review/``, and each folder's ``run.sh`` prints the figures quoted here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Case
     - Failing case and what the run showed
     - Rule for the part
     - Covered by
   * - 1
     - One strike on the latch's shared GATE inverter opens all four write gates at once. In ``latch_strikes/case1_shared_gate.sp`` (planned latch, ss, 1.60 V, 100 C) 100 fC on GATE_B drives it to -0.78 V for 671 ps and the latch flips, while 100 fC on n0 is held. It flips from 60 fC up. Held, with a caveat: a strike that stops collecting at 0 V leaves the latch holding even at 150 fC.
     - every write gate has its own GATE inverter (``case1_split_gate.sp``: 100 fC on any one of them is held), and likewise for the flip-flop's clock and reset; the strike bench strikes every internal control node with D opposite to the stored value
     - not built yet: hcg_dlxtp_1, hcg_dfrtp_1 and the strike bench (pending rows ``library:cell:hcg_dlxtp_1``, ``library:cell:hcg_dfrtp_1`` and the spec rows)
   * - 2
     - Synthesis merges the three counter copies. In ``counter_merge/run.sh`` both readings of the planned tmr_counter4 come out of Yosys with 4 flip-flops and no voter. With one voter set, ``opt_merge`` joins the registers; with a voter set for each copy, ABC finds the three next-state functions equal. Held.
     - each copy with its own voters in a ``keep_hierarchy`` module, fed from the voters in rotated order (12 flip-flops and 12 voters survive, also under ``opt_merge -share_all``); the build fails unless the final netlist has twelve flip-flops and three separate sets of next-state logic and voters
     - not built yet: ``block:routed:tmr_counter4``
   * - 3
     - A hold point that passes on Q's arrival can still store the wrong value. On the kit's dlxtp_1 at tt (``latch_hold/latch_hold.sp``), D falling 1 ns before GATE closes leaves Q's arrival at 1.000 times the unconstrained 223.8 ps, but stores 0. Bisection on arrival ends at -1861.5 ps, and on the stored value at -28.0 ps (the kit's table gives -26.1 ps at the nearest slews). Held.
     - a constraint point passes only if the right value is still stored well after the closing edge; the 10 % delay test applies only where an output edge is expected, and removal requires no output change
     - not built yet: the characteriser (``library:view:liberty``)
   * - 4
     - Sizing covers the 65 corners of process, supply, temperature, load and slew, but not mismatch, so a sized latch can lose its write margin to mismatch at the worst skewed corner while the locked mismatch rows sample only tt. Held by reading the plan; nothing was simulated, because there is no sized cell.
     - fixed-seed mismatch samples at each property's worst corner, with the stored-state checks, enter the cost or reject candidates, and are repeated on the extracted netlist
     - not built yet: the sizing (``sizing:corners:all_65``)
   * - 5
     - Two same-polarity storage nodes whose drains sit side by side can be upset by one particle. In ``latch_strikes/case5_dual_node.sp`` equal charge on n0 and n2 flips the planned latch from about 27 fC on each node (it holds at 25.6 fC), while 100 fC on n0 alone is held. Held.
     - the topology table lists same-polarity node pairs, the column order keeps their drains a stated distance apart, a test measures that distance in the layout, and the strike bench adds a shared-charge strike
     - not built yet: hcg_dlxtp_1, hcg_dfrtp_1 and the strike bench

The strike runs also showed that an output stage which reads n1 and n3 through an inverting guard gate and then an output inverter gives Q the inverse of D. The latch's output stage must therefore have an odd number of inversions from n1 and n3, or read n0 and n2.
