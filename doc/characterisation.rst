Characterisation
================

Every cell with a function is characterised on the very netlist that ``signoff extract signoff/hcg.toml CELL`` writes, with the kit's combined models (``libs.tech/combined/sky130.lib.spice``) at the five corners of the specification. The results become ``views/lib/hcg15t__CORNER.lib``, and from the tt and ss libraries the Verilog models and the datasheets are written. ``make characterise`` runs it all, and plain ``make`` includes it.

How a job runs
--------------

A job is one cell at one corner. The latch has a job of its own (``characterise/latch.tcl``), whose arcs, constraints and leakage ``doc/latch.rst`` describes; the rest of this page is about the combinational cells. A combinational job writes one deck (``build/char/CORNER/CELL.sp``) that holds the cell once, its supplies, a load on the output and a source on every input, and it keeps one ngspice session open in pipe mode (``ngspice -p``, one thread) for all the job's points. The input sources are piecewise-linear ramps whose two levels, edge times and slope are deck parameters, and so are the load and the temperature. A point moves them with ``alterparam`` and ``reset``, so the models (about 7.5 s to load) are read once a job. ``make -j`` runs the jobs as workers, each in its own session, twenty jobs in all for four cells and five corners.

In one transient the switching input rises at t1 and falls at t2, with the other inputs held at one side state, so one point gives both output edges. Each edge has 1.5 ns, half the input ramp and 20 ns per pF of load per drive to settle before the next.

The session module (``characterise/session.tcl``) handles the three hazards of pipe mode that the design review found (finding R6): every point starts with ``destroy all``, any line that starts with "Error" or "could not find" fails the point and restarts the session, and the temperature is a deck parameter (``.option temp={tempc}``). ngspice now and then stops at a breakpoint with "timestep too small" (seen at t2 = 3.4225 ns with a 1 ps step, while 3.40 and 3.45 ns ran); such a point is run again with its second edge 0.7 ps later, at most twice.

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
     - the supply's energy over the edge's window, less the leakage current over that window and, on a rising output, the load's C V²; ``rise_power`` plus ``fall_power`` is one cycle's internal energy
   * - Input capacitance
     - the charge into the pin over its rising and its falling edge, over the swing, at the fourth slew and the least load; ``capacitance`` is the mean of the two
   * - Leakage
     - the static power of every source (supply, body supply and inputs) in every input state; ``cell_leakage_power`` is their mean

The grids are the kit's. The thresholds are not: the kit measures slews from 20 % to 80 %, so at one index value its input ramp is somewhat steeper than ours.

Simulator options
-----------------

The options live in ``characterise/options.tcl`` and the Liberty's ``comment`` states them: ``.option method=gear reltol=1e-4``, and a largest time step that follows the output edge, 300 ps per pF of load per drive, from 1 ps to 20 ps. A step of about a fortieth of the output slew keeps delay and slew within 0.5 % of a 1 ps run, which a 20 ps step at small loads does not (at 0.5 fF and a 10 ps input, hcg_maj3_1's rise slew came out 18 % long). A first version, at a 1 ps step everywhere and with longer windows, took 6.6 minutes for the tt corner alone; the largest job now takes about 2 minutes. ``tests/tcl/characterise.test`` holds one table point of each cell family within 1 % of a 1 ps run (finding R11).

Checks of our own
-----------------

``tests/tcl/characterise.test`` runs ngspice and needs the extracted netlists, so it runs after ``make``:

- a point fed a width with no model after a good point fails, and the next point gives a fresh value equal to the first;
- a point at 100 °C equals a batch run of the same deck at 100 °C and differs from 25 °C;
- a deck that ngspice cannot read, and a missing netlist, fail with a message;
- the slowest side state is taken at each point, with the side states in either order;
- hcg_inv_1's input capacitance lies within 25 % of its gate area under a 4.1 nm oxide plus its extracted wiring on A (2.08 fF plus 0.37 fF against 2.58 fF measured);
- the supply energy that charges the largest load lies within 5 % of that load's C V² (0.587 pJ at 1.8 V).

sign-off's arcs check simulates every table again at one grid point and at sharp bends. At one point its reference is wrong: for hcg_inv_1 at ff, 10 ps and 181.3 fF it reads 927.9 ps from a transient saved at a 714 ps maximum step, while its own deck for that point, measured with ``meas``, gives 987.8 ps at its options and 985.3 ps at a 1 ps step, and our table 985.1 ps. That item stays in ``signoff/pending`` as a 'tool:' row, and a test repeats the 1 ps run of that point in its stead.

The kit's cells through our code
--------------------------------

``studies/kit_compare/run.sh`` runs sky130_fd_sc_hd__inv_1 and maj3_1 through the same jobs at tt, with the kit's slew thresholds and the kit cell's own grid, and sets every table point beside the kit's Liberty. It is a comparison, not a gate. Its run of 2026-12-19 printed:

.. list-table::
   :header-rows: 1

   * - Cell
     - Table
     - Median difference
     - Largest difference
   * - inv_1
     - cell_rise
     - +25.7 %
     - 60.1 % (1.5 ns, 0.5 fF)
   * - inv_1
     - cell_fall
     - -4.3 %
     - 170.5 % (1.5 ns, 0.5 fF, where the delay itself is near zero)
   * - inv_1
     - rise_transition
     - +29.6 %
     - 39.0 %
   * - inv_1
     - fall_transition
     - -1.6 %
     - 5.0 %
   * - maj3_1
     - cell_rise
     - +5.0 %
     - 9.6 %
   * - maj3_1
     - cell_fall
     - +2.6 %
     - 7.9 %
   * - maj3_1
     - rise_transition
     - +10.9 %
     - 19.0 %
   * - maj3_1
     - fall_transition
     - +5.2 %
     - 15.4 %

Over all tables the median magnitude is 8.7 % for inv_1 and 6.4 % for maj3_1, and the largest 170.5 % and 19.0 %. Input capacitances are 5 % (inv_1) to 18 % (maj3_1's B) above the kit's. inv_1's rising edge stands out: in our runs the rise slew per pF at the largest load is the same for inv_1 and maj3_1 (about 10.6 ns/pF, both driving through a 1 um pfet_01v8_hvt), while in the kit's tables it is 8.1 ns/pF for inv_1 and 9.6 ns/pF for maj3_1. So the kit's inv_1 tables disagree with its own maj3_1 tables as much as with ours. A run of the study with a standard-threshold pfet in a copy of the kit's inv_1 netlist brought the medians to -6.4 % (cell_rise) and +3.7 % (rise_transition), which points the same way but proves nothing about how the kit's tables were made.

Results
-------

The datasheets (``views/datasheets/``) set each cell beside its kit counterpart at one point: an input slew of 0.023 ns and a load of four hcg_inv_1 inputs. The figures below are theirs. The CI run of this issue characterises every cell again and sign-off's rebuilt check holds the committed views equal to the rebuilt ones (``doc/budget.rst`` names that run).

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
     - 77.6
     - 48.7
     - 143.9
     - 71.3
     - 7.01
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
     - 98.5
     - 72.1
     - 185.3
     - 111.9
     - 5.90
     - 2.54
   * - ss_100C_1v60
     - sky130_fd_sc_hd__inv_1
     - A
     - 121.4
     - 93.5
     - 143.4
     - 99.4
     - 5.55
     - 2.24
   * - tt_025C_1v80
     - hcg_buf_8
     - A
     - 57.7
     - 74.4
     - 34.2
     - 27.5
     - 113.31
     - 7.75
   * - tt_025C_1v80
     - sky130_fd_sc_hd__buf_8
     - A
     - 80.4
     - 107.1
     - 31.9
     - 25.4
     - 105.16
     - 7.01
   * - ss_100C_1v60
     - hcg_buf_8
     - A
     - 81.9
     - 102.5
     - 47.2
     - 39.3
     - 91.62
     - 7.61
   * - ss_100C_1v60
     - sky130_fd_sc_hd__buf_8
     - A
     - 139.3
     - 188.0
     - 52.4
     - 42.7
     - 87.46
     - 6.86
   * - tt_025C_1v80
     - hcg_maj3_1
     - A
     - 160.5
     - 304.3
     - 157.0
     - 134.8
     - 27.05
     - 3.22
   * - tt_025C_1v80
     - hcg_maj3_1
     - B
     - 164.4
     - 309.5
     - 155.0
     - 128.7
     - 27.78
     - 3.81
   * - tt_025C_1v80
     - hcg_maj3_1
     - C
     - 153.1
     - 274.0
     - 157.5
     - 136.3
     - 24.40
     - 1.66
   * - tt_025C_1v80
     - sky130_fd_sc_hd__maj3_1
     - A
     - 193.9
     - 382.5
     - 118.5
     - 98.9
     - 28.22
     - 2.75
   * - tt_025C_1v80
     - sky130_fd_sc_hd__maj3_1
     - B
     - 188.3
     - 373.7
     - 119.2
     - 106.9
     - 25.46
     - 2.54
   * - tt_025C_1v80
     - sky130_fd_sc_hd__maj3_1
     - C
     - 198.2
     - 392.2
     - 118.4
     - 100.1
     - 29.00
     - 3.05
   * - ss_100C_1v60
     - hcg_maj3_1
     - A
     - 251.1
     - 452.9
     - 213.7
     - 203.8
     - 21.55
     - 3.15
   * - ss_100C_1v60
     - hcg_maj3_1
     - B
     - 258.8
     - 463.0
     - 209.0
     - 191.9
     - 22.33
     - 3.73
   * - ss_100C_1v60
     - hcg_maj3_1
     - C
     - 237.0
     - 411.1
     - 215.9
     - 206.0
     - 19.59
     - 1.62
   * - ss_100C_1v60
     - sky130_fd_sc_hd__maj3_1
     - A
     - 359.9
     - 830.5
     - 195.0
     - 218.2
     - 21.82
     - 2.63
   * - ss_100C_1v60
     - sky130_fd_sc_hd__maj3_1
     - B
     - 346.2
     - 832.6
     - 201.1
     - 213.3
     - 20.10
     - 2.45
   * - ss_100C_1v60
     - sky130_fd_sc_hd__maj3_1
     - C
     - 365.9
     - 847.0
     - 195.0
     - 193.2
     - 23.26
     - 2.96
   * - tt_025C_1v80
     - hcg_maj3_4
     - A
     - 188.0
     - 464.7
     - 91.9
     - 137.4
     - 70.51
     - 3.18
   * - tt_025C_1v80
     - hcg_maj3_4
     - B
     - 190.5
     - 465.5
     - 89.9
     - 137.4
     - 70.78
     - 3.49
   * - tt_025C_1v80
     - hcg_maj3_4
     - C
     - 179.6
     - 431.5
     - 93.2
     - 137.6
     - 67.43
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
     - 326.7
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
     - 142.8
     - 201.9
     - 50.70
     - 3.10
   * - ss_100C_1v60
     - hcg_maj3_4
     - B
     - 320.5
     - 700.1
     - 140.8
     - 198.0
     - 51.05
     - 3.41
   * - ss_100C_1v60
     - hcg_maj3_4
     - C
     - 299.6
     - 649.5
     - 145.7
     - 203.7
     - 48.88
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
     - 633.5
     - 103.6
     - 114.3
     - 54.21
     - 5.00
