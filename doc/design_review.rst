Design review findings
======================

The plan of hcg15t was reviewed before any design work, and a second review of the plan and the specification followed. When the plan gained placement and routing inside a cell, one reviewer looked for faults in the changed parts, and a third review of the same parts came before the generator's placer and router were built. These tables keep each finding with its failing case, its severity, the fix, and the test or run that covers it. Where the covering part is not built yet, the row names the part that will cover it, and the item stays in ``signoff/pending``.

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
     - ``tests/test_standardc.py`` on every built cell and drive, and ``checks/standardc.py`` on the build in ``make check``
   * - R3
     - the paper's cost divides by the goal, so a negative hold goal rewards a miss
     - high
     - divide by the goal's magnitude with a floor of 10 ps, 1 fJ or 0.1 um2
     - not built yet: unit tests of the sizing cost with a negative and a zero goal
   * - R4
     - the core library needs about 170 CPU minutes, which 2 cores cannot finish in 60 minutes
     - high
     - one strike deck for every DICE cell, a stage budget with measured figures, and a time line for every stage
     - ``.ci/run`` prints each stage's time, recorded in ``doc/budget.rst``; the strike stage is not built yet
   * - R5
     - 49 copies of a cell in one transient take 0.7 GB and up to 35 s
     - high
     - one copy a point, one live session a worker, jobs grouped by corner
     - the characterisation stage of ``.ci/run``, which prints its wall time and peak memory, recorded in ``doc/budget.rst``
   * - R6
     - after a failed ``reset`` in pipe mode, ``meas`` prints the previous point's value, and ``option temp`` is undone
     - medium
     - ``destroy all`` before each point, any error line restarts the session, temperature as a deck parameter
     - ``tests/tcl/characterise.test``: a width with no model after a good point fails and the next point is fresh; a point at 100 C equals a batch run at 100 C and differs from 25 C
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
     - ``tests/tcl/characterise.test``: one table point of hcg_inv_1, hcg_buf_8 and hcg_maj3_1 within 1 % of a 1 ps step; and the arcs check of ``signoff run``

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
     - ``generator/topology/dlxtp.tcl``: hcg_dlxtp_1 is drawn with a GATE inverter for each write gate (``doc/latch.rst``). Not built yet: hcg_dfrtp_1 and the strike bench (pending rows ``library:cell:hcg_dfrtp_1`` and the spec rows)
   * - 2
     - Synthesis merges the three counter copies. In ``counter_merge/run.sh`` both readings of the planned tmr_counter4 come out of Yosys with 4 flip-flops and no voter. With one voter set, ``opt_merge`` joins the registers; with a voter set for each copy, ABC finds the three next-state functions equal. Held.
     - each copy with its own voters in a ``keep_hierarchy`` module, fed from the voters in rotated order (12 flip-flops and 12 voters survive, also under ``opt_merge -share_all``); the build fails unless the final netlist has twelve flip-flops and three separate sets of next-state logic and voters
     - not built yet: ``block:routed:tmr_counter4``
   * - 3
     - A hold point that passes on Q's arrival can still store the wrong value. On the kit's dlxtp_1 at tt (``latch_hold/latch_hold.sp``), D falling 1 ns before GATE closes leaves Q's arrival at 1.000 times the unconstrained 223.8 ps, but stores 0. Bisection on arrival ends at -1861.5 ps, and on the stored value at -28.0 ps (the kit's table gives -26.1 ps at the nearest slews). Held.
     - a constraint point passes only if the right value is still stored well after the closing edge; the 10 % delay test applies only where an output edge is expected, and removal requires no output change
     - ``characterise/latch.tcl`` judges each setup and hold trial on the stored value 2 ns after GATE closes; ``tests/tcl/characterise.test`` (kit-hold-falling) refuses a hold trial whose Q arrives as if unconstrained while the wrong value is stored. Removal waits for the flip-flop
   * - 4
     - Sizing covers the 65 corners of process, supply, temperature, load and slew, but not mismatch, so a sized latch can lose its write margin to mismatch at the worst skewed corner while the locked mismatch rows sample only tt. Held by reading the plan; nothing was simulated, because there is no sized cell.
     - fixed-seed mismatch samples at each property's worst corner, with the stored-state checks, enter the cost or reject candidates, and are repeated on the extracted netlist
     - not built yet: the sizing (``sizing:corners:all_65``)
   * - 5
     - Two same-polarity storage nodes whose drains sit side by side can be upset by one particle. In ``latch_strikes/case5_dual_node.sp`` equal charge on n0 and n2 flips the planned latch from about 27 fC on each node (it holds at 25.6 fC), while 100 fC on n0 alone is held. Held.
     - the topology table lists same-polarity node pairs, the column order keeps their drains a stated distance apart, a test measures that distance in the layout, and the strike bench adds a shared-charge strike
     - the latch's pair rows, refused by the placer when closer than 1.38 um (``tests/tcl/place.test``), and measured on the built GDS by ``checks/pairs.py`` (``tests/test_pairs.py``, ``doc/latch.rst``). Not built yet: hcg_dfrtp_1 and the strike bench's pair deck

The strike runs also showed that an output stage which reads n1 and n3 through an inverting guard gate and then an output inverter gives Q the inverse of D. The latch's output stage must therefore have an odd number of inversions from n1 and n3, or read n0 and n2.

Placement and routing
---------------------

These are the findings on the plan's changed parts (R12 to R16).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - ABC cannot map the TMR counter onto INV, BUF, MAJ3 and the tie cell, and stops on an assertion or finds no AND2 in the genlib
     - high
     - ``abc -g AND,OR``, a techmap of AND and OR to MAJ3 with a tied input, ``hilomap``, and the netlist handed to the flow directly
     - not built yet: the tmr_counter4 build with its count of 12 flip-flops and three voter sets (``block:routed:tmr_counter4``)
   * - R13
     - equal charge on the nfet drain of n0 and the pfet drain of n3 flips the schematic latch at 18 fC, and at the widest fingers these drains stand 1.13 um apart across the gap
     - medium
     - pair rows name each sensitive drain pair with its device type, and ``node_separation`` (1.38 um) is measured edge to edge in the plane, across the gap too
     - ``tests/tcl/place.test``: a cross-row pair at exactly 1.38 um is accepted and one at 1.375 um is refused by the placer; the latch trial table places with its eight pair rows and passes the drawn checks; ``tests/test_pairs.py`` measures every pair of the built hcg_dlxtp_1 on its GDS and refuses a layout one grid step closer; the pair study's figures are in ``doc/latch.rst``
   * - R14
     - with a 1.90 um pfet finger beside a 1.60 um nfet, a gate contact's li1 cannot reach track 5 or 8 without passing the neighbouring drain's li1 under li.3
     - medium
     - the pfet finger limit is 1.70 um (``max_pfet`` in ``generator/template.tcl``)
     - ``tests/cases/topology/limits.tcl``: two fingers at 1.60 and 1.70 um driven from an inner net, routed in ``tests/tcl/route.test`` and passing drc, lvs, abutment, pex, lef and original in ``make drives``
   * - R15
     - gate contacts on neighbouring site centres at one height leave their poly pads 0.19 um apart (poly.2), and mcons on neighbouring tracks of one column are 0.17 um apart (mcon.2)
     - medium
     - the router blocks gate contacts of other groups within 0.42 um in y on the neighbouring centres, and mcons on the neighbouring tracks of their own and the neighbouring columns
     - ``tests/tcl/route.test`` (stagger and mcon cases on every cell and drive it builds), and drc on every built cell
   * - R16
     - the strike bench with control-net strikes and a pair ladder runs about 550 s at a 1 ps step
     - medium
     - the pair ladder in a deck of its own at five corners, the bench's step fixed in one options line and checked against a 1 ps run
     - not built yet: the strike stage's time in CI and ``doc/budget.rst`` (``hcg:spec:*`` rows)

Third review
------------

Before the placer and router were built, one reviewer with only the specification's text of the work and the plan looked for faults that a worked case could show, with a few runs of Magic and KLayout. The findings and what the built generator does with each:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - at fingers of 1.60 and 1.70 um, with contacts 0.04 um inside the diffusion, the drain li1 ends 0.01 um too close to a gate contact's li1 on track 8 (li.3)
     - high
     - diffusion contacts keep 0.06 um from the gap-side end of the diffusion, so the pfet strap starts at 3.145 um and track 8 keeps exactly 0.17 um; the 1.70 um limit stands
     - the R14 case above: ``limits_1`` routes its inner gate net and passes drc
   * - F2
     - a pin fed by the cell through an mcon on track 5 or 8 in its own column leaves the block router's mcon on track 6 or 7 0.17 um away (mcon.2) and its met1 0.11 um away (met1.2)
     - high
     - the two landings of every pin count as mcons in the router, so no mcon of the cell stands on tracks 5 or 8 in the pin's column or beside it; a path to a pin through such an mcon is refused in the search
     - ``tests/tcl/route.test`` (mcon cases), and ``tests/test_template.py``: on every built cell, a landing pad on tracks 6 and 7 of each pin keeps 0.14 um from every met1 of the cell and overlaps no other li1 (the pin-access test now reads OBS)
   * - F3
     - a contact on the cell edge puts diffusion outside the cell and li1 on the abutting cell's li1
     - medium
     - the first contact column is the site edge at 0.46 um, and the router's columns exclude the cell edges
     - ``tests/tcl/route.test``: every shape keeps half its layer's spacing inside the cell edges; the abutment check on every cell
   * - F4
     - the sizing's channel length from 0.15 to 0.50 um cannot be drawn on a 0.46 um column pitch past 0.19 um (licon.11 in a standard cell)
     - medium
     - the sizing bounds the length to 0.15 to 0.19 um; the generator draws 0.15 um only so far
     - not built yet: the sizing (``sizing:search:de_annealing``)
   * - F5
     - devices against the gap at the n-well limits (ndiff top 2.04, pdiff bottom 2.56) leave 0.095 um for a 0.17 um gate contact
     - medium
     - "against the gap" is set by the finger limits (ndiff top 1.835, pdiff bottom 3.165), and "near the gap" (1.595 and 3.21) frees tracks 5 and 8 for gate contacts
     - drc on every built cell, and ``studies/wiring/run.sh``, which compares the placements by extracted capacitance (``doc/generator.rst``)
   * - F6
     - a 4.00 um pfet folds into three fingers of 1.3333 um, painted as 1.335 um, so a CDL with 4.00 um differs from the drawing
     - low
     - fingers are snapped to the grid and the CDL states the drawn sum (4.005 um)
     - ``tests/tcl/place.test`` (the fold of hcg_maj3_4's output pfet) and ``tests/test_cdl_layout.py`` on every built cell
   * - F7
     - end contacts cannot stand 0.055 um from the gate on the site-edge grid
     - low
     - the end contact stands on the site edge next to its gate, 0.07 um away, so an end drain is 0.28 um long per um of width
     - ``tests/test_extracted.py``: hcg_inv_1's extracted ad/w and as/w equal 0.28 um, the hand figure, and no drain of any built cell is longer
   * - F8
     - along a row, drain regions stand 0.15, 0.61, 1.07 or 1.53 um apart, so a pair at exactly 1.38 um can only be built across the gap
     - low
     - the at-limit cases are built across the gap, and a same-row pair needs four pitches
     - ``tests/tcl/place.test`` (the R13 cases above)

Characterisation repairs
------------------------

The review of the first characterised cells (a clean clone at 7cb0ecf) found two faults in the characterisation that every later figure would build on.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - hcg_inv_1 at tt, 10 ps input slew and 181.3 fF: the rising output's window ended 5.1 ns after the input edge while the load was still charging, and the supply current at its end was subtracted over the whole window as leakage, so the Liberty gave -0.68 fJ where a full window gives several fJ (hcg_maj3_1: -1.35 fJ)
     - medium
     - an energy window closes only once the output is within 1 % of its rail and the supply current within 1 nA of the operating point of the new input state, and the next input edge starts after that; the window grows point by point up to a stated limit, and the leakage subtracted is the operating point's
     - ``tests/tcl/characterise.test``: energies of hcg_inv_1 and hcg_maj3_1 at the largest load and fastest slew, and in the middle of the table, against a batch run with windows four times as long (energy-largest-load-*, energy-middle-*); the window's closing time on an RC step against the hand figures (window-current-by-hand, window-output-by-hand); the window verdict just inside and just past its guard, at its limit and with a missing or garbled time
   * - R21
     - the characteriser's ngspice sessions started without the kit's initialisation (``set ngbehavior=hsa``, ``set ng_nomodcheck``), so BSIM4's parameter check clamped A2 and A1 and hcg_inv_1's rise at ff, -40 C, 10 ps and 181.3 fF came out 985.3 ps against 925.6 ps with it; the project had blamed sign-off's reference in two 'tool:' rows
     - high
     - every ngspice process of the project starts with the kit's spinit, read from the kit by ``characterise/spiceinit.tcl`` (sessions send its lines, batch runs find it as ``.spiceinit`` in their run folder); the two 'tool:' rows and their stand-in tests are gone
     - ``tests/tcl/characterise.test`` (ff-start-up): that point from a session lies within 1 % of a plain batch run with the kit's start-up, and a copy of the characteriser patched to start without it (``tests/cases/characterise/session_without_init.patch``) lies more than 1 % away; the arcs check of ``signoff run`` with no 'tool:' row

The characterisation's budget
-----------------------------

The characterise stage took 1328 s of wall time and 6806 s of CPU in CI at 7cb0ecf, against 35 CPU minutes in the plan, and the five latch jobs set the wall time. The review of that stage found R18 and R19 and changed the plan's search. When the search was rebuilt, one reviewer with only the issue's text and the plan looked for faults in it by worked cases on the extracted latch, in frozen copies of 1f315d5 and 2508d12, and found R45 to R48. They found no fault in the shared search itself: at tt, ss and ff, both D edges and every grid point, a sweep of 11,923 trials shows one write boundary and one setup boundary, no written trial crossing twice and no trial that kept its value moving Q by more than 1.64 % of VDD, and the committed search, replayed on those trials, returns a passing end within 0.5 ps of each boundary. Their scripts are not part of the project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - the 32-transistor latch at tt, setup of D rising at 10 ps slews, resolved to 0.5 ps with a 2 ps trial step: the search found 141.138 ps, where a 2 ps trial passes and a 1 ps trial fails; bisected to 0.02 ps the boundary is 141.21 ps at 1 ps and 140.92 ps at 2 ps, so a check at the search's resolution passed or failed by where the midpoints fell, and pass and fail alternated within 0.1 ps (pass at 140.80 to 140.83 ps, fail at 140.84 to 140.89 ps) from times rounded to 0.1 ps
     - medium
     - the boundary found with the trial step must lie within 1 ps of one found with a 1 ps step at the same resolution; edge and measure times are written to 0.01 ps (``char::options::grid``)
     - ``tests/tcl/constraints.test``: setup, hold and the least pulse of D rising at 10 ps slews at tt with the trial step and with a 1 ps step, within 1 ps (step-setup, step-hold, step-pulse); the edge times of a trial on the 0.01 ps grid (grid-edges)
   * - R19
     - a latch trial at the 10 ps grid point cost 1.49 s at a 1 ps step, 0.96 s at 2 ps, 0.55 s at 5 ps and 0.34 s at 20 ps, but the setup boundary moved by -0.9 ps at 5 ps and -7.4 ps at 20 ps, so the step cannot pay; split jobs only spread the 6806 CPU s over 8 cores (at least 850 s of wall time against 360 s), and the flip-flop would need about 13,000 CPU s
     - high
     - fewer trials and shorter ones: setup and hold of one D edge share their trials, the write boundary is bracketed from a guess off the grid, setup is placed by Q's arrival against ln(boundary - u) and closed by regula falsi, every boundary is still a passing and a failing trial 0.5 ps apart, and each trial starts 0.1 ns before its first ramp; the latch's job runs as three processes a corner
     - the characterise stage's wall and CPU time in ``.ci/run``, ``make profile-characterise`` and ``doc/budget.rst``; ``tests/tcl/constraints.test``: the shared search on a model latch, from guesses on either side, at the limits and with a garbled outcome, and the merge of a job's parts
   * - R45
     - all 35 jobs of 2508d12 at five corners, three at a time, each under ``/usr/bin/time`` (the reviewer's run of 2026-12-21 beside other work): 2769 s of CPU (46.2 minutes) against 2400 s, of which the latch 1673 s (its arcs 795 s) and the combinational cells 1096 s; replayed on 8 slots in the Makefile's order, 380 s of wall time against 360 s, and the lower bound of total over eight is already 355 s
     - high
     - not fixed: both figures stay rows of ``signoff/pending``; arc points are about two thirds of the CPU, so the next cut must come from them, measured by the edge against the flat tail of each window
     - the characterise stage's GNU time line in ``.ci/run`` and ``doc/budget.rst``; the rows tests:ci:characterise_cpu and tests:ci:characterise_wall (a stage that fails CI over budget, which the reviewer proposed, is not added while those rows are open)
   * - R46
     - hcg_maj3_1's arc 0 at 0.65 ns and 67.9 fF (the sixth slew and load), whose points ``studies/largest_step`` did not sample: the rising energy is 7.450 fJ at a 1 ps step, 7.437 fJ at 20 ps and 7.342 fJ at 50 ps (-1.45 %) at tt, and 8.424 against 8.558 fJ (-1.57 %) at ff; at 50 ps the whole 67.9 fF column of both arcs lies 1.0 to 1.3 % low, against the plan's 1 % of a 1 ps run
     - medium
     - the combinational cells keep the 20 ps largest step; only the latch's arc points take 50 ps, where the reviewer's whole tables at tt lie within 0.56 % of 20 ps
     - ``tests/tcl/characterise.test`` (options-energy-hcg_maj3_1): that point's energies within 1 % of a 1 ps run
   * - R47
     - the unconstrained D to Q delay computed at the trials' 2 ps step instead of 1 ps came out 0.003 to 0.074 ps longer (18 references at three corners); at ff with D rising, GATE at 1.5 ns and D at 10 ps the setup of 643.64 ps then passes its arrival test only with the longer reference (d/ref 1.10000 against 1.10027 with the 1 ps one), and those setups sit 0.59 to 0.66 ps below the old table
     - low
     - the six references of a corner are computed at 1 ps again
     - ``tests/tcl/constraints.test`` (reference-step): the reference at tt is the same with a trial step of 2 ps and of 1 ps
   * - R48
     - with both slews at 1.5 ns, tt, D rising and u = -4.65 ns, ngspice stops at 6.625 ns, the end of GATE's ramp ("timestep too small", node vgate#branch); 9 of about 4700 coarse trials and 4 of 108 bisections at 1 ps met it, and each recovered at 0.9 times the step, but every retry restarts the session and loads the models again (about 7.5 s)
     - low
     - not built: each ramp's end time on the grid as a parameter of its own, rather than the sum of start and ramp, and the profile counting restarts
     - open in the row project:review:design_review of ``signoff/pending``

The latch's D input stage
-------------------------

Finding R17 came with the plan's change of the latch's D input stage. While the stage was being built, one reviewer with only the specification and the plan looked for faults in it on a schematic of their own, and found R30 to R33. Their decks are not part of the project. The pull-down latch below replaced that stage, its drivers and its transmission gates, so the rows name what covers each finding now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - D into one inverter whose output db feeds the write gates of n1 and n3 and a true-value inverter for n0 and n2, every device 0.42 um, tt, a 1 stored, D = 0 with GATE high for 2 ns: db loses to the ring's nfets and stays near 0.19 V, so the true-value inverter writes the old 1 back and Q stays high; a width chosen at the slow corners fails at two Liberty corners (a db pfet of 1.4 um needed at tt, 1.6 um at ff, -40 C, 1.95 V)
     - high
     - D drives one inverter (da); da drives dt, which writes n0 and n2, and dc, which no write gate loads; dc drives db, which writes n1 and n3 (38 transistors)
     - the stage is gone with the drivers: D drives the inverter da, and da drives dc, and neither writes a node but through the stacks (R36); ``studies/latch/write`` writes both values at nine corners on the schematic and the extracted netlist
   * - R30
     - with D equal to the stored value, dt (1 stored) or db (0 stored) is high and held by its 0.42 um pfet; 100 fC on its nfet drain pulls it to about -0.73 V, both of its write gates' nfets open, and the schematic latch flips at sf, 1.60 V, -40 C (the reviewer's least flipping charge: 90 to 100 fC there, 100 to 150 fC at sf, 1.80 V, 25 C and at ss, ff and tt at 1.60 V, -40 C). The planned strike bench strikes control nets with D opposite only, and at the five Liberty corners, so it would pass
     - high
     - fixed by R36: the pull-down stacks, in which no internal net can open two write paths (the reviewer's one driver for each write gate, 42 transistors, was never built: none of 41 orders tried at 31 sites routed)
     - the rows of R36 below
   * - R31
     - the write study fixes the write devices at 0.42 um but not the core: with 0.42 um drivers a 0.60 um core never writes a 1 at ss and fs, 1.60 V, 100 C, and a 0.70 um core fails at tt, so a sizing run that widens the core would break the write while the study still passes
     - medium
     - the write study runs on the sized widths, and a failed write is a stored-state check with a large penalty in the sizing cost
     - ``studies/latch/sweep``: every point of the width sweep must write both values at nine corners, and 0.64 um stacks with 0.64 um core pfets fail two of them; the sizing rows of ``signoff/pending`` (not built)
   * - R32
     - the write study names no GATE pulse and no mismatch: in 40 mismatch copies at ss_mm, 1.60 V, 100 C, 2 fail to write with 0.3 ns GATE pulses, and the time to write a 1 spreads from 167 to 243 ps
     - low
     - run the write study with GATE pulses of the Liberty's least pulse width, and with the 200 mismatch samples at the worst write corner of the final verification
     - ``sizing:corners:all_65`` in ``signoff/pending`` (not built)
   * - R33
     - a stage in which D drives two inverters (the db driver and the inverter for dt) puts about 2.2 fF on D on schematic and an estimated 2.95 fF after extraction, and the db driver cannot be widened without passing 3 fF (3.34 fF on schematic at 0.84 um); built first, that stage measured 3.64 fF on the extracted layout at tt
     - low
     - D drives one inverter, and a second inverter gives the unloaded dc for the db driver, so the drivers' widths are free
     - ``tests/tcl/characterise.test`` (latch-d-capacitance): D at most 3 fF in the tt Liberty of the extracted latch, which gives 2.33 fF for the pull-down latch (2.03 fF for the 38-transistor one)

The pull-down latch
-------------------

The 38-transistor latch had a single point of failure (R30) and a slow, costly write, and a schematic study of four write structures in the plan's fifth round found pull-down stacks best. Findings R36 to R41 came from that study and its review. While the latch was being built, one reviewer with only the issue's text and the plan looked for faults in it on a schematic of their own and found R42 to R44; their report came in after the first layout and before the widths were settled. Their decks are not part of the project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R36
     - driver dt fed the transmission gates of n0 and n2; with GATE low, a 1 stored and D equal to it, 100 fC pulling dt below ground opened both write nfets and flipped the latch at sf, 1.60 V, -40 C (from 90 fC on schematic, 125 fC extracted)
     - high
     - pull-down write stacks, each with its own clock nfet on GATE, so no internal net can open more than one write path; every net is struck from each kind of diffusion, with D opposite and equal
     - ``tests/test_write_paths.py``: the latch's CDL holds 26 devices, every clock nfet takes GATE and no internal net gates two clock nfets, and a copy of the table with da on a clock gate fails; ``studies/latch/pairs``: 88 single strikes of 100 fC at nine corners, schematic and extracted, no upset; ``tests/tcl/strikes.test`` at sf, 1.60 V, -40 C; the strike rows of ``signoff run`` once the strike bench exists (``signoff/pending``)
   * - R37
     - the extracted 38-transistor latch gave D to Q 716 and 731 ps at tt against 389 and 423 ps on its schematic, a setup of 480 ps and 309 fJ, because wiring of 3 to 5 fF on each storage node slowed a fight between 0.42 um devices
     - high
     - stacks that fight only a core pfet, widths chosen on the schematic with each net's extracted wiring added, short storage-node wiring
     - ``studies/latch/sweep`` with the first layout's wiring; the characterised figures of the extracted latch in its datasheet, with the misses in ``signoff/pending``
   * - R38
     - write paths on n0 and n2 only (clocked inverters or transmission gates), 24 sizings at nine corners: no 1 is ever written, since the written pair fights a core nfet alone
     - medium
     - every node has its own stack
     - ``studies/latch/write``: both values written and read back at nine corners on the schematic and the extracted netlist
   * - R39
     - stacks of 0.42 um write 17 of 18 values at nine corners (fs, 1.60 V, 100 C fails)
     - medium
     - stacks of at least 0.64 um, core L 0.15 um
     - ``studies/latch/sweep`` (stacks from 0.64 um) and ``studies/latch/write`` at the chosen 0.84 um
   * - R40
     - at ss, 1.60 V, 100 C with GATE low, a free ``op`` settles in the other stored state and leaks about 2.1 nA where the cell leaks about 0.4 nA, so an energy window that waits for 1 nA of it never closes
     - medium
     - the stored state set by ``.nodeset`` before every operating point; leakage states that carry Q; the internal energy of D edges while GATE is low
     - ``tests/tcl/characterise.test``: the nodeset line and its refusals, the job refusing a free operating point, and a D edge with GATE low at ss in both stored states that closes inside the limit and agrees with a batch run of four times the window (``latch-nodeset-*``, ``latch-free-op``, ``latch-opaque-energy``)
   * - R41
     - with a 1 stored and D equal, the middle node of n0's stack pulled below ground turns on the clock nfet and discharges n0, so its pairs with n3's pfet drain and n2's nfet drain flip the latch, and a layout could put them side by side
     - medium
     - each middle node counts as part of its node's nfet drain in the pair study, the pair rows and the distance check
     - ``studies/latch/pairs`` (the middle-node pairs flip from 67.5 to 80 fC at the widths drawn); the eight middle-node pair rows in ``tests/tcl/place.test`` and on the built GDS in ``tests/test_pairs.py``, with a middle node one grid step too close that fails
   * - R42
     - at ss, 1.60 V, 100 C with GATE low, a D edge towards the stored value couples the off data nfet's drain, the middle node, to -0.26 V; it floats there, the clock nfet under the node conducts, and the supply current stays over 1 nA above the operating point's for about 50 ns (51 ns at tt)
     - medium
     - windows of D edges while GATE is low grow up to the characteriser's stated limit of 400 ns, as every window does
     - ``tests/tcl/characterise.test`` (latch-opaque-energy): windows of up to 65 ns at ss close inside the limit
   * - R43
     - a cut of the diffusion costs two sites on this grid, not one, so the plan's flip-flop of 42 nfets and 7 cuts needs about 56 of its 59 sites, not 49; cross-row pairs are safe only where the rows keep apart
     - low
     - the placer already costs a cut two sites; the latch's rows stand near the gap (nfets) and at the rail (pfets), 2.6 um apart
     - ``tests/tcl/place.test`` (the cut of hcg_buf_2, the latch in at most 24 sites); the cross-row pair rows of the latch on the built GDS in ``tests/test_pairs.py``; the flip-flop's row in ``signoff/pending``
   * - R44
     - the sweep's rule picks a different point at tt and at ss and ignores energy: with 1.75 fF on each node the fastest points cost about 20 % more energy than 0.64 um stacks with 0.42 um core pfets
     - low
     - the rule is stated (least worse-edge D to Q at tt among the points that write at nine corners) and the table gives ss and the energy beside it
     - ``studies/latch/sweep`` and its table in the latch's documentation; the energy miss in ``signoff/pending``

The tap's implant bands
-----------------------

The fault of the tap's implants at a diagonal abutment (the last row under "Found while building") changed the template, so the fix had a review of its own, by one reviewer with only the change's description and the plan. They drew the tap and every three-by-three arrangement of taps and logic cells with flipped rows in KLayout and ran the kit's KLayout decks on them. The bands remove the checkerboard in all 512 arrangements, where the old tap failed the 190 that hold a diagonal pair of taps. Their scripts are not part of the project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R34
     - bands 0.38 um tall with the tap diffusions ending 0.125 um from them: the p+ tap starts at 0.505 um over an nsdm band that ends at 0.38 um, and the n+ tap ends at 4.595 um under a psdm band that starts at 4.72 um, where diffusion must keep 0.13 um from the opposite implant (nsd.7, psd.7); neither Magic's DRC, which does not see mask hints, nor the kit's KLayout decks report it
     - high
     - the tap diffusions end 0.13 um from the bands
     - ``tests/test_implants.py``: every built cell keeps its diffusion and taps 0.13 um from the opposite implant (``checks/implants.py``), with cases at 0.13 um, at 0.125 and 0.129 um, overlapping, and with a missing or garbled file
   * - R35
     - a 0.38 um band on a single tap is 0.1748 um² of implant, under the least area of nsdm (0.265 um²) and psdm (0.255 um²); the kit's full deck with its front-end rules reports it on the tap alone, although the bands merge with the neighbours' implant in every placement
     - low
     - bands 0.58 um tall (0.2668 um²), which still leave three and four contacts in the tap diffusions
     - the drc and abutment checks of ``signoff run signoff/hcg.toml`` on the tap; the least area itself is not re-measured by a project test

Found while building
--------------------

The generator and the characteriser as built met eleven more faults, each fixed at its cause:

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - Failing case
     - Fix
     - Covered by
   * - a 0.42 um and a 0.65 um finger sharing a contact column fail poly.7, since the wider diffusion needs 0.25 um past its gate and 0.075 um from the narrower gate where the gates leave 0.31 um
     - the placer cuts the diffusion between devices of different height, and refuses a series stack of unequal devices
     - ``tests/tcl/place.test`` (hcg_buf_2 gets a cut), and ``hcg_buf_2`` through the drawn checks in ``make drives``
   * - hcg_buf_8 failed LVS with an inner net ``a`` beside its pin ``A``, which SPICE reads as one net
     - the table reader refuses nets that differ only in case, and the inner net is ``ab``
     - the LVS check of ``signoff run`` on hcg_buf_8
   * - a cut that the placer makes itself left 0.21 um between two diffusion ends
     - every cut leaves one site with no diffusion
     - ``tests/tcl/place.test`` (the columns of hcg_buf_2) and drc of hcg_buf_2
   * - an mcon of a net beside its own pin's landing cost only history, so the router kept it and never moved the net in its way
     - a path that reaches its pin through such an mcon is refused in the search
     - ``tests/tcl/route.test`` (mcon cases on hcg_inv_4, which routed wrong before the fix)
   * - with windows that close at 1 nA (finding R20), hcg_maj3_1's window after input A falls (B low, C high) stays open about 50 ns at every corner, because the inner node of the off nfet stack is pulled to -0.34 V and recovers by leakage alone; a window of the old fixed length cannot hold it
     - the window grows point by point (its first length from what the neighbouring points needed, then doubled until it closes) up to 400 ns, past which the point fails with a message
     - ``tests/tcl/characterise.test``: the window verdict at its guard and its limit, and hcg_maj3_1's energies against windows four times as long
   * - those windows at a largest step of 1 ps, which the smallest loads had needed to hold delay and slew within 1 % of a 1 ps run, cost about 65,000 steps a point, and an hcg_maj3_1 job at tt took 500 s against 132 s
     - ``.option trtol=0.05`` with a largest step of 20 ps at every load; on a grid of 54 points of hcg_inv_1 and hcg_maj3_1 at tt and ff every delay and slew lies within 1.24 % of a 1 ps run, whose own error makes the largest gap (``doc/characterisation.rst``), and the job takes 77 s. The characterisation's budget later gave the latch's arc points a largest step of 50 ps (``studies/largest_step``, finding R46)
     - ``tests/tcl/characterise.test``: one table point of hcg_inv_1, hcg_buf_8 and hcg_maj3_1 within 1 % of a 1 ps run (finding R11)
   * - the latch with a D input stage of two inverters on D (36 transistors) measured 3.64 fF on D in the tt Liberty of its extracted layout, over the 3 fF limit of the latch's issue
     - D drives one inverter, and an inverter that no write gate loads (dc) feeds the db driver (38 transistors, finding R33)
     - ``tests/tcl/characterise.test`` (latch-d-capacitance)
   * - once the latch was 32 sites wide, sign-off's abutment array put a tap diagonally next to a tap in the neighbouring row, and the two taps' nsdm and their neighbours' psdm met at one corner point at the shared rail (nsdm.1, nsdm.2, psdm.1 and psdm.2 at x = 25.30 um, y = 25.50 um and at x = 53.36 um, y = 30.60 um of the array)
     - the tap keeps a 0.38 um band of the row's own implant along each rail edge, and its tap diffusions end 0.125 um inside the bands (``doc/template.rst``)
     - the abutment check of ``signoff run signoff/hcg.toml``
   * - the pull-down latch's nfet row needs six runs of diffusion with its core nfets at 0.42 um beside 0.64 um stacks, since each unit has one VGND end and a 0.42 um and a 0.64 um finger cannot share a column (poly.7 and poly.4, the first row above), so 29 sites where the latch must fit 24
     - the core nfets take the stack's width, and so does MNDC, so that a node's stack and its core nfet share the node's column and one run holds all four strips (23 sites); the width sweep holds the core nfets at the stack's width and gives the 0.42 um case beside it
     - ``tests/tcl/place.test`` (the latch in at most 24 sites); ``studies/latch/sweep``
   * - a latch whose nfets stand near the gap routed GATE to gate contacts below three clock nfets, on the rail side, where nothing joined the contact's pad to its gate: the placer offered such places, and LVS of ``signoff extract`` found three GATE gates on nets of their own
     - the placer offers a gate contact only on the gap side of every device that it feeds
     - ``tests/tcl/place.test`` (``gate-contacts-joined-*``): every contact offered in the latch drawn at the rail, near the gap and against the gap, and in hcg_inv_1, hcg_buf_8, hcg_maj3_1 and hcg_maj3_4, is joined by poly to each gate of its group; the latch's cases fail on the placer before the fix
   * - a label on a net with no contact, such as a stack's middle node, was silently left out, because labels were put only on contact straps
     - such a net is labelled on its diffusion, and a label that finds neither stops the generator with the net's name
     - ``studies/latch/pairs``, whose extracted decks strike w0 to w3 by name and fail when a net is missing; ``tests/test_pairs.py`` on the built latch, whose middle-node rows read the diffusion labels
