Characterisation
================

Every cell with a function is characterised on the very netlist that ``signoff extract signoff/hcg.toml CELL`` writes, with the kit's combined models (``libs.tech/combined/sky130.lib.spice``) at the five corners of the specification. The results become ``views/lib/hcg15t__CORNER.lib``, and from the tt and ss libraries the Verilog models and the datasheets are written. ``make characterise`` runs it all, and plain ``make`` includes it.

How a job runs
--------------

A job is one cell at one corner. The latch has a job of its own (``characterise/latch.tcl``), whose arcs, constraints and leakage ``doc/latch.rst`` describes; the rest of this page is about the combinational cells, and the latch's arcs follow the same rules, apart from its stored value and D's own energy (see `The latch's stored value`_). A combinational job writes one deck (``build/char/CORNER/CELL.sp``) that holds the cell once, its supplies, a load on the output and a source on every input, and it keeps one ngspice session open in pipe mode (``ngspice -n -p``, one thread) for all the job's points. The input sources are piecewise-linear ramps whose two levels, edge times and slope are deck parameters, and so are the load and the temperature. A point moves them with ``alterparam`` and ``reset``, so the models (about 7.5 s to load) are read once a job. ``make -j`` runs the jobs as workers, each in its own session, twenty jobs in all for four cells and five corners.

In one transient the switching input rises at t1 and falls at t2, with the other inputs held at one side state, so one point gives both output edges. Each edge has an energy window from the start of its input ramp, and the next edge starts only once that window has closed: the output is within 1 % of its rail and the supply current within 1 nA of the current at the operating point of the new input state, which the job finds first with ``op`` for every input state. A point's first window is the longer of an estimate (2 ns plus 60 ns per pF of load per drive after the ramp, which leaves the output time to cross its thresholds, since a delay measure that finds no crossing fails the point) and 1.1 times what its neighbours in the table needed (the same load at the previous slew, the previous load at this slew). After the transient, ngspice finds the last time in each window at which either bound was broken. A window that did not close at least 20 ps before its end is doubled and the point runs again, and a window that would grow past 400 ns fails the point with a message that names it.

Most windows close within a few ns, but a series stack can hold them open far longer. When hcg_maj3_1's input A falls with B low and C high, the inner node of the off nfet stack is pulled to about -0.34 V through the gate capacitance and recovers only by leakage, so the supply current stays more than 1 nA above its operating point for about 50 ns at every corner (53 ns at tt, 55 ns at ss). Those windows are about 65 ns long. The 38-transistor latch's windows close 1.25 ns (Q rising) and 1.55 ns (Q falling) after a D edge of 10 ps at the least load, at tt (run of 2026-12-20).

The session module (``characterise/session.tcl``) handles the three hazards of pipe mode that the design review found (finding R6): every point starts with ``destroy all``, any line that starts with "Error" or "could not find" fails the point and restarts the session, and the temperature is a deck parameter (``.option temp={tempc}``). ngspice now and then stops at a breakpoint with "timestep too small" (seen at t2 = 3.4225 ns with a 1 ps step, while 3.40 and 3.45 ns ran); such a transient is run again with its largest step 10 % smaller, then 10 % larger, before the point fails.

The latch's stored value
------------------------

With GATE low the latch holds either value, so its circuit has two stable operating points, and a plain ``op`` settles in whichever one its first iterations lean towards. Finding R40 met this on the pull-down latch at ss, 1.60 V, 100 °C. With a 1 stored, GATE low and D falling, ``op`` settled with a 0 stored and gave 2.08 nA, while the cell keeps its 1 and leaks 0.47 nA. A window that waited for the supply current to come within 1 nA of the wrong figure never closed, and the point failed at its limit.

The latch's deck therefore sets the stored value. Its storage nets carry a ``.nodeset`` whose levels follow a deck parameter, ``stored``, as in this deck at ss:

.. code-block:: spice

   .param vdd=1.60 tempc=100 cload=1f stored=0
   .nodeset v(x1.n0)={vdd*stored} v(x1.n1)={vdd*(1-stored)} v(x1.n2)={vdd*stored} v(x1.n3)={vdd*(1-stored)}

Every point sets ``stored`` with ``alterparam`` before its ``reset``, as it sets the sources, so each ``op`` and each transient's initial operating point start from the value that the point stores. That is D's start level where GATE starts high, and the point's own value where GATE stays low. ngspice holds the nodes at these levels for its first iterations only and then solves the circuit freely, so the result is a true operating point, the one that keeps the stored value. The job refuses an operating point whose Q is not the stored value. The nets must be the extracted subcircuit's own (n0 to n3 are labelled in the layout). ngspice refuses the whole deck over a ``.nodeset`` on a net that it does not know ("Error: .nodeset syntax error"), so the job looks for the nets first and names a missing one.

The first extracted layout of the pull-down latch (0.64 um stacks, built at 19:21 on 2026-12-20) shows it at ss, 1.60 V, 100 °C (run of that day on the latch-free-op test's deck and on the same deck with the ``.nodeset``). With GATE low, a free ``op`` settles with Q opposite to D whichever value is stored. With D high it finds a 0 stored and 2.15 nA, where a cell that keeps its 1 leaks 0.42 nA, and with D low it finds a 1 stored and 0.42 nA, where a cell that keeps its 0 leaks 2.15 nA. With the ``.nodeset`` each of the six states keeps its own value.

The leakage states are the kit's six states of D, GATE and Q (``D&GATE&Q``, ``!D&GATE&!Q`` and the four with GATE low), each taken from ``op`` with its value stored, as the static power of every source. Before this they were read 5.9 ns into a transient that wrote the state. The energy windows of the D and GATE arcs close at the operating points with GATE high, and those of D's edges with GATE low at the operating point of the new D level with the same value stored.

A D edge while GATE is low moves only the input stage and the stacks' data nfets, but it draws energy all the same. As in the kit's dlxtp_1, that energy is D's own ``internal_power``, with a ``rise_power`` and a ``fall_power`` on the one-dimensional template ``power_inputs_1`` (input transition) and no ``when``. The job runs D rising and then falling with GATE low at each of the seven slews and the least load, for each stored value, in windows that close by the same rules as the arcs', and it fails the point if Q leaves its value. Each table value is the larger of the two stored values' energies. Note that a power tool that adds D's own energy to every D edge also adds it to the edges that move Q, whose energy already holds it. The kit's table has the same overlap, and we follow the kit.

The latch job's runs in ``make -j6`` of 2026-12-21 on the extracted pull-down latch as committed (stacks of 0.84 um) gave these figures; the leakage is that of 2026-12-20, and the energies moved by at most 0.05 fJ with the latch's 50 ps largest step. D's own energies are at a slew of 10 ps.

.. list-table::
   :header-rows: 1

   * - State
     - Leakage at tt (nW)
     - Leakage at ss (nW)
   * - ``D&GATE&Q``
     - 0.635
     - 4.490
   * - ``!D&GATE&!Q``
     - 1.318
     - 7.941
   * - ``D&!GATE&Q``
     - 0.625
     - 4.475
   * - ``D&!GATE&!Q``
     - 1.122
     - 7.115
   * - ``!D&!GATE&Q``
     - 0.811
     - 5.295
   * - ``!D&!GATE&!Q``
     - 1.307
     - 7.926

.. list-table::
   :header-rows: 1

   * - Value stored
     - D rising at tt (fJ)
     - D falling at tt (fJ)
     - D rising at ss (fJ)
     - D falling at ss (fJ)
   * - 0
     - 21.27
     - 27.41
     - 17.01
     - 21.62
   * - 1
     - 18.76
     - 29.89
     - 15.13
     - 23.54

The Liberty takes 21.27 and 29.89 fJ at tt, where the kit's dlxtp_1 gives 2.48 and 8.06 fJ. At tt every window of D's edges with GATE low closed within 8.2 ns. At ss the window after D rises with a 1 stored, and after D falls with a 0 stored, needed 65 ns at 10 ps: the middle node of the data nfet that the edge turns off is coupled below ground and leaks back slowly (finding R42). Run on the first extracted layout of the pull-down latch (0.64 um stacks, the build of 19:21 that day), the new operating points moved the leakage of each state by less than 0.5 % from the transient readings of the characteriser at 12dbdb6, the arcs' delays, slews and energies by at most 0.1 %, and left the constraints and least pulse widths unchanged; the job's CPU time went from 929 s to 750 s at tt and from 1150 s to 1163 s at ss, measured with ``/usr/bin/time`` on a machine shared with other runs.

The latch's constraints
-----------------------

Setup and hold of one D edge come from the same trials. A trial holds GATE high with the old value stored, moves D to the new value with its midpoint u ns after GATE's falling midpoint, and reads Q 2 ns after that midpoint, where it also reads whether Q passed 50 % within 1.1 times the unconstrained D to Q delay. The latch writes the new value only if D moves before a write boundary, so hold, the least u that keeps the old value, is that boundary. Setup lies on the writing side: the new value must be stored and must arrive in time, and near the boundary the write slows down the way a regenerating pair does, so Q's arrival after D (d) follows d = a - tau ln(boundary - u) closely. Every trial reads Q's crossing as well as the two levels, through a ``let`` vector with a step at the very end of the run, because a ``meas ... when`` that finds no crossing would fail the session.

The search at each grid point runs in two steps:

1. The write boundary is bracketed around a guess from the grid points found before it and halved to 0.5 ps. Where both neighbours are known the guess adds the row's step to the point before it (within about 1 ps at tt), and the first bracket is 2 ps wide on each side; from two points in a line it is 32 ps and from one point 64 ps. The first point of a table starts 64 ps on each side of D leading GATE's fall by half the unconstrained delay (0.55 of it on the latch at tt with D rising). A bracket whose ends agree doubles outward.
2. Setup starts from its own guess, 0.5 ps beyond it, or from Q's arrival on the line above, and then narrows by regula falsi on d against ln(boundary - u), an end kept twice in a row weighing half (Illinois). Once two estimates agree within 0.125 ps, two trials 0.5 ps apart straddle the last one.

Each boundary is still a pair of trials, one passing and one failing, at most 0.5 ps apart, decided by the stored value and the arrival as before; the model only chooses where to try. As an example, hcg_dlxtp_1 at tt with D rising and both slews at 0.5 ns needed nine trials for both constraints (run of 2026-12-21): five for the write boundary from the guess -474.2 ps (hold -473.7 ps) and four for setup (489.8 ps). The earlier job bisected each of them apart, 11 trials from a bracket 0.1 ns on each side of the last value found, and took 529 setup and hold trials a corner at tt where the shared search takes 204 (the profiles of ``doc/budget.rst``).

Each trial starts its earlier ramp 0.1 ns into the run, so the run is no longer than the offset needs, and edge and measure times are written to 0.01 ps (finding R18). A trial's largest step stays at 2 ps (finding R19), and ``tests/tcl/constraints.test`` finds setup, hold and the least pulse of D rising at 10 ps slews at tt with that step and with a 1 ps step, which must agree within 1 ps. The least GATE pulse keeps its bisection, from a bracket 0.25 ns above the ramp before the whole 1 ns reach.

The job runs in three processes at each corner, each with its own session and run folder: the arcs with D's own energy and the leakage, the setup and hold of D rising, and those of D falling with the least pulse. ``tclsh characterise/latch.tcl merge`` joins their results into the one result that the Liberty writer reads, and fails on a figure that is missing or given twice, or on parts of different cells, corners or grids.

The kit's start-up
------------------

Every ngspice process of the project starts with the kit's own initialisation, as sign-off's runs do. ``characterise/spiceinit.tcl`` reads the commands of ``$PDK_ROOT/sky130A/libs.tech/ngspice/spinit`` (``set ngbehavior=hsa`` and ``set ng_nomodcheck``) and adds one thread and a fixed seed. A session is started with ``-n``, so that no user's or local ``.spiceinit`` is read, and sends those lines before it sources its deck. A batch run (a study or a test) finds them in a ``.spiceinit`` that the same file writes into its run folder.

Without that start-up, BSIM4's own parameter check clamps A2 to 1 and A1 to 0 ("A2 = 1.1601 is larger than 1"), and the compatibility mode differs. The tables were made that way before finding R21. hcg_inv_1's rising output at ff, -40 C, 1.95 V, 10 ps and 181.3 fF then read 985.1 ps, where a session with the start-up gives 925.6 ps and sign-off's own deck 925.6 ps at a 1 ps step. tt and the 25 C corners are not affected.

Tables
------

.. list-table::
   :header-rows: 1

   * - Item
     - Choice
   * - Input slews
     - 0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5 ns, from 10 % to 90 % of a straight ramp
   * - Loads
     - 0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284 pF, times the drive
   * - Delay
     - from the input's 50 % to the output's 50 %
   * - Slew
     - from 10 % to 90 %, ``slew_derate_from_library`` 1
   * - Side states
     - every state of the other inputs in which the input alone moves the output (MAJ3 has two for each input); the Liberty has no ``when``, so each table point holds the slowest side state
   * - Internal energy
     - the supply's energy over the edge's window, less the operating-point leakage of the new input state over that window and, on a rising output, the load's C V²; ``rise_power`` plus ``fall_power`` is one cycle's internal energy
   * - Input capacitance
     - the charge into the pin over its rising and its falling edge, over the swing, at the fourth slew and the least load; ``capacitance`` is the mean of the two
   * - Leakage
     - the static power of every source (supply, body supply and inputs) in every input state; ``cell_leakage_power`` is their mean

The grids are the kit's. The thresholds are not: the kit measures slews from 20 % to 80 %, so at one index value its input ramp is somewhat steeper than ours.

The internal energy follows the kit's convention. The whole charge that a rising output puts on the load is drawn from VPWR and counted as the load's C V², while on a falling output the load discharges to VGND and draws nothing from VPWR. So an edge whose supply charge is mostly the load's, or none, can give a negative figure. An inverter's falling output is the usual case: when its input rises, the gate-drain capacitance returns charge to VPWR through the pfet while it turns off, so hcg_inv_1's ``fall_power`` is negative throughout (-1.3 fJ at tt, 10 ps and 181.3 fF), as the kit's inv_1's is. The sum of a rise and a fall is positive for every cell, and it is the figure that the datasheets give.

Simulator options
-----------------

The options live in ``characterise/options.tcl`` and the Liberty's ``comment`` states them: ``.option method=gear reltol=1e-4 trtol=0.05`` and a largest step of 20 ps, or 50 ps for the latch's arc points. The tight truncation-error bound sets the step on every edge, and the largest step mostly holds it on the long flat parts of a window. A first version bounded the largest step by the load instead (300 ps per pF of load per drive, from 1 ps to 20 ps, at the default ``trtol``). Once the energy windows of a series stack grew to about 65 ns, that rule cost 65,000 steps a point at the smallest loads, and an hcg_maj3_1 job at tt took 500 s against 132 s before, and 77 s at 20 ps.

``studies/largest_step`` runs 90 table points at largest steps of 1, 20, 50 and 100 ps: three slews (10 ps, 122 ps and 1.5 ns) by three loads (0.5 fF, 9.5 fF and 181 fF, times the drive) of hcg_inv_1's arc, hcg_maj3_1's first two arcs and the latch's D and GATE arcs, at tt and at ff, -40 C. In its run of 2026-12-21 every delay and slew at 20 ps lies within 0.36 % and 0.68 % of the 1 ps run, and at 50 ps within 0.56 % and 0.73 %. Energies are the weak point of the larger step. At 50 ps hcg_maj3_1's rising energy at 0.65 ns and 67.9 fF, a load that the study did not sample, lies 1.45 % below the 1 ps run (finding R46), so the combinational cells keep 20 ps. The latch's arcs, whose windows are held open 64 to 86 ns by the stacks' middle nodes and whose energies are 100 to 300 fJ, take 50 ps, which halves their cost: on the study's points they stay within 0.56 % of the 1 ps run, and the reviewer's whole tables at tt within 0.56 % of 20 ps. An earlier grid of 54 points of hcg_inv_1 and hcg_maj3_1 at 20 ps found its largest gap, hcg_inv_1's 8.1 ps falling slew at ff, 10 ps and 0.5 fF, to be the 1 ps run's own error: a run at 0.1 ps gives 8.04 ps, the options of that day 8.06 ps and the 1 ps run 8.16 ps. ``tests/tcl/characterise.test`` holds one table point of each combinational family within 1 % of a 1 ps run in delay and slew (finding R11), and hcg_maj3_1's energies at 0.65 ns and 67.9 fF within 1 %.

Checks of our own
-----------------

``tests/tcl/characterise.test`` runs ngspice and needs the extracted netlists, so it runs after ``make``:

- a point fed a width with no model after a good point fails, and the next point gives a fresh value equal to the first;
- a point at 100 °C equals a batch run of the same deck at 100 °C and differs from 25 °C;
- a deck that ngspice cannot read, and a missing netlist, fail with a message;
- the slowest side state is taken at each point, with the side states in either order;
- hcg_inv_1's rise at ff, -40 C, 10 ps and 181.3 fF from a session lies within 1 % of a plain batch run with the kit's start-up at a 1 ps step (925.60 against 925.59 ps), and the same session started without the start-up, from a copy of the characteriser patched by ``tests/cases/characterise/session_without_init.patch``, lies more than 1 % away (985.35 ps);
- the internal energies of hcg_inv_1 and hcg_maj3_1 at tt, at the fastest slew and the largest load and at the middle of the table, agree within 5 % or 0.5 fJ with a batch run of the same edges in windows four times as long, whose leakage is the supply current at the end of each long window (hcg_inv_1 at 10 ps and 181.3 fF: 8.703 and -1.267 fJ against 8.702 and -1.267 fJ; hcg_maj3_1: 8.054 and 19.659 fJ against 8.054 and 19.696 fJ);
- on an RC step (1 kOhm, 1 pF) a window closes where the hand figures say: 14.40 ns after the edge for a current within 1 nA of rest (1 ns ln(1.8 mA / 1 nA) = 14.40 ns), and 4.60 ns for an output within 1 % of its rail (1 ns ln 100);
- a window whose last excursion ends 21 ps before its end is closed and one at 19 ps is doubled, a window that would pass 400 ns fails the point, and a missing or garbled closing time fails it;
- a point's first settle times take the longer need of its neighbours, in either order;
- hcg_inv_1's input capacitance lies within 25 % of its gate area under a 4.1 nm oxide plus its extracted wiring on A (2.08 fF plus 0.37 fF against 2.58 fF measured);
- the supply energy that charges the largest load lies within 5 % of that load's C V² (0.587 pJ at 1.8 V);
- the extracted latch's ``.nodeset`` line names n0 to n3 at their levels, and a missing netlist, one without n2 (``tests/cases/characterise/latch_no_n2.spice``) and one cut off before ``.ends`` (``latch_open.spice``) are refused with a message;
- at ss, 1.60 V, 100 °C, a deck without the ``.nodeset`` makes the latch's operating points fail, because one with GATE low settles in the other stored value;
- at ss, 1.60 V, 100 °C, 10 ps and 0.5 fF, D's edges with GATE low close their windows for both stored values, Q holds, and each energy agrees within 5 % or 0.5 fJ with a plain batch run (``ngspice -b`` with the kit's start-up) of the same edges in windows four times as long, whose leakage is the supply current at the end of each long window (on the extracted latch of 2026-12-20, 16.13 and 21.25 fJ against 16.13 and 21.26 fJ with a 0 stored and 15.14 and 22.32 fJ against 15.16 and 22.34 fJ with a 1 stored, in windows of up to 65 ns);
- D's ``internal_power`` takes the larger energy of the two stored values at each slew, and a table short of a slew fails.

sign-off's arcs check simulates every table again at one grid point and at sharp bends, and compares each pin's rise plus fall energy within a factor of 1.35.

The kit's cells through our code
--------------------------------

``studies/kit_compare/run.sh`` runs sky130_fd_sc_hd__inv_1 and maj3_1 through the same jobs at tt, with the kit's slew thresholds and the kit cell's own grid, and sets every table point beside the kit's Liberty. It is a comparison, not a gate. Its run of 2026-12-20 on commit 81b3b92 (the kit's start-up, the closing energy windows and ``trtol=0.05``) printed:

.. list-table::
   :header-rows: 1

   * - Cell
     - Table
     - Median difference
     - Largest difference
   * - inv_1
     - cell_rise
     - +25.8 %
     - 60.1 % (1.5 ns, 0.5 fF)
   * - inv_1
     - cell_fall
     - -3.9 %
     - 170.8 % (1.5 ns, 0.5 fF, where the delay itself is near zero)
   * - inv_1
     - rise_transition
     - +29.7 %
     - 39.2 %
   * - inv_1
     - fall_transition
     - -1.6 %
     - 5.6 %
   * - maj3_1
     - cell_rise
     - +5.0 %
     - 9.7 %
   * - maj3_1
     - cell_fall
     - +2.7 %
     - 7.9 %
   * - maj3_1
     - rise_transition
     - +11.3 %
     - 19.7 %
   * - maj3_1
     - fall_transition
     - +5.6 %
     - 15.5 %

Over all tables the median magnitude is 9.2 % for inv_1 and 6.5 % for maj3_1, and the largest 170.8 % and 19.7 %. Input capacitances are 5 % (inv_1) to 18 % (maj3_1's B) above the kit's. Against the run of 2026-12-19, made without the kit's start-up and with the load-bound step, every median moved by 0.4 points or less, as expected at tt. inv_1's rising edge stands out. In the run of 2026-12-19, which was not repeated for these two figures, the rise slew per pF at the largest load was the same for inv_1 and maj3_1 (about 10.6 ns/pF, both driving through a 1 um pfet_01v8_hvt), while in the kit's tables it is 8.1 ns/pF for inv_1 and 9.6 ns/pF for maj3_1. So the kit's inv_1 tables disagree with its own maj3_1 tables as much as with ours. A run of that day with a standard-threshold pfet in a copy of the kit's inv_1 netlist brought the medians to -6.4 % (cell_rise) and +3.7 % (rise_transition), which points the same way but proves nothing about how the kit's tables were made.

Results
-------

The datasheets (``views/datasheets/``) set each cell beside its kit counterpart at one point: an input slew of 0.023 ns and a load of four hcg_inv_1 inputs. The figures below are theirs, from the characterisation of 2026-12-20 on commit 81b3b92. The characteriser of 2026-12-21 (0.01 ps grid, windows from 1.1 times the neighbours' needs) moves them by at most one in their last digit, and the datasheets hold the present ones. CI characterises every cell again, and sign-off's rebuilt check holds the committed views equal to the rebuilt ones.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell
     - Pin
     - Rise delay (ps)
     - Fall delay (ps)
     - Rise slew (ps)
     - Fall slew (ps)
     - Energy (fJ)
     - Input capacitance (fF)
   * - tt_025C_1v80
     - hcg_inv_1
     - A
     - 77.7
     - 48.9
     - 143.8
     - 71.2
     - 7.04
     - 2.58
   * - tt_025C_1v80
     - sky130_fd_sc_hd__inv_1
     - A
     - 82.8
     - 52.8
     - 94.2
     - 51.4
     - 6.27
     - 2.30
   * - ss_100C_1v60
     - hcg_inv_1
     - A
     - 98.9
     - 72.4
     - 185.7
     - 111.9
     - 5.93
     - 2.54
   * - ss_100C_1v60
     - sky130_fd_sc_hd__inv_1
     - A
     - 121.4
     - 93.5
     - 143.3
     - 99.3
     - 5.55
     - 2.24
   * - tt_025C_1v80
     - hcg_buf_8
     - A
     - 57.7
     - 74.4
     - 34.1
     - 27.5
     - 113.21
     - 7.74
   * - tt_025C_1v80
     - sky130_fd_sc_hd__buf_8
     - A
     - 80.4
     - 107.1
     - 31.9
     - 25.4
     - 105.15
     - 7.01
   * - ss_100C_1v60
     - hcg_buf_8
     - A
     - 81.9
     - 102.5
     - 47.2
     - 39.3
     - 91.54
     - 7.61
   * - ss_100C_1v60
     - sky130_fd_sc_hd__buf_8
     - A
     - 139.3
     - 188.0
     - 52.3
     - 42.6
     - 87.46
     - 6.86
   * - tt_025C_1v80
     - hcg_maj3_1
     - A
     - 160.7
     - 304.3
     - 157.0
     - 134.8
     - 27.47
     - 3.23
   * - tt_025C_1v80
     - hcg_maj3_1
     - B
     - 164.6
     - 309.8
     - 154.9
     - 128.6
     - 28.20
     - 3.81
   * - tt_025C_1v80
     - hcg_maj3_1
     - C
     - 153.3
     - 274.1
     - 157.5
     - 136.5
     - 24.51
     - 1.66
   * - tt_025C_1v80
     - sky130_fd_sc_hd__maj3_1
     - A
     - 193.8
     - 382.5
     - 118.4
     - 98.8
     - 28.22
     - 2.75
   * - tt_025C_1v80
     - sky130_fd_sc_hd__maj3_1
     - B
     - 188.3
     - 373.7
     - 119.1
     - 106.9
     - 25.46
     - 2.54
   * - tt_025C_1v80
     - sky130_fd_sc_hd__maj3_1
     - C
     - 198.2
     - 392.1
     - 118.4
     - 100.1
     - 29.00
     - 3.05
   * - ss_100C_1v60
     - hcg_maj3_1
     - A
     - 251.5
     - 453.1
     - 214.3
     - 204.0
     - 21.98
     - 3.15
   * - ss_100C_1v60
     - hcg_maj3_1
     - B
     - 259.2
     - 463.6
     - 209.5
     - 192.2
     - 22.78
     - 3.74
   * - ss_100C_1v60
     - hcg_maj3_1
     - C
     - 237.5
     - 411.4
     - 216.5
     - 206.5
     - 19.69
     - 1.62
   * - ss_100C_1v60
     - sky130_fd_sc_hd__maj3_1
     - A
     - 359.8
     - 830.5
     - 194.9
     - 218.1
     - 21.82
     - 2.63
   * - ss_100C_1v60
     - sky130_fd_sc_hd__maj3_1
     - B
     - 346.1
     - 832.6
     - 201.0
     - 213.2
     - 20.10
     - 2.45
   * - ss_100C_1v60
     - sky130_fd_sc_hd__maj3_1
     - C
     - 365.8
     - 846.9
     - 194.9
     - 193.2
     - 23.26
     - 2.96
   * - tt_025C_1v80
     - hcg_maj3_4
     - A
     - 187.9
     - 464.7
     - 92.0
     - 137.6
     - 71.62
     - 3.18
   * - tt_025C_1v80
     - hcg_maj3_4
     - B
     - 190.6
     - 465.6
     - 90.0
     - 137.6
     - 71.88
     - 3.49
   * - tt_025C_1v80
     - hcg_maj3_4
     - C
     - 179.6
     - 431.4
     - 93.3
     - 137.9
     - 68.25
     - 1.67
   * - tt_025C_1v80
     - sky130_fd_sc_hd__maj3_4
     - A
     - 175.2
     - 338.4
     - 56.1
     - 68.1
     - 64.93
     - 4.38
   * - tt_025C_1v80
     - sky130_fd_sc_hd__maj3_4
     - B
     - 166.3
     - 326.6
     - 56.5
     - 70.6
     - 58.60
     - 4.14
   * - tt_025C_1v80
     - sky130_fd_sc_hd__maj3_4
     - C
     - 177.8
     - 336.9
     - 56.1
     - 68.1
     - 65.76
     - 4.96
   * - ss_100C_1v60
     - hcg_maj3_4
     - A
     - 315.3
     - 696.0
     - 143.0
     - 202.2
     - 55.30
     - 3.11
   * - ss_100C_1v60
     - hcg_maj3_4
     - B
     - 320.5
     - 700.5
     - 141.0
     - 198.3
     - 55.72
     - 3.42
   * - ss_100C_1v60
     - hcg_maj3_4
     - C
     - 299.6
     - 649.4
     - 145.9
     - 204.3
     - 52.89
     - 1.63
   * - ss_100C_1v60
     - sky130_fd_sc_hd__maj3_4
     - A
     - 364.9
     - 640.6
     - 103.2
     - 128.1
     - 51.37
     - 4.42
   * - ss_100C_1v60
     - sky130_fd_sc_hd__maj3_4
     - B
     - 327.4
     - 627.9
     - 109.7
     - 124.8
     - 47.11
     - 4.18
   * - ss_100C_1v60
     - sky130_fd_sc_hd__maj3_4
     - C
     - 372.4
     - 633.4
     - 103.6
     - 114.2
     - 54.20
     - 5.00
