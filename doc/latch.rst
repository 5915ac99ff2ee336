The DICE latch hcg_dlxtp_1
==========================

hcg_dlxtp_1 is a transparent-high latch (Q = D while GATE is high) that stores its state in a DICE ring of four nodes. D's true value is held in n0 and n2 and its inverse in n1 and n3. Each node is pulled up by a pfet gated by the node before it and pulled down by an nfet gated by the node after it, so one struck node cannot pull its neighbours with it, and the other three restore it. The latch is written by pulling down only: every node has a stack of two nfets to VGND, a clock nfet on GATE next to the node and a data nfet below it. The table is ``generator/topology/dlxtp.tcl``.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Devices
     - Drain
     - Gate
     - Source
     - Width (um)
     - Role
   * - MP0 to MP3
     - ni
     - n(i-1)
     - VPWR
     - 0.64
     - ring pull-ups
   * - MN0 to MN3
     - ni
     - n(i+1)
     - VGND
     - 0.84
     - ring pull-downs
   * - MC0 to MC3
     - ni
     - GATE
     - wi
     - 0.84
     - clock nfets of the write stacks
   * - MD0 to MD3
     - wi
     - da (n0, n2) or dc (n1, n3)
     - VGND
     - 0.84
     - data nfets of the write stacks
   * - MNDA, MPDA
     - da
     - D
     - VGND, VPWR
     - 0.65, 0.64
     - D inverter, the only load of D
   * - MNDC, MPDC
     - dc
     - da
     - VGND, VPWR
     - 0.84, 0.84
     - da's inverter
   * - MNQ2, MNQ0, MPQ2, MPQ0
     - qb (through s1 and t1)
     - n2, n0
     - VGND, VPWR
     - 0.65, 0.64
     - inverting guard gate on n0 and n2
   * - MNO, MPO
     - Q
     - qb
     - VGND, VPWR
     - 0.65, 1.00
     - output inverter

That is 26 transistors, against 38 in the latch that it replaces, which wrote each pair of nodes through transmission gates from two shared drivers.

While GATE is high and D is high, da is low and dc is high, so the stacks of n1 and n3 pull them down. The core pfets MP0 and MP2, gated by n3 and n1, then raise n0 and n2, and MN0 and MN2, gated by n1 and n3, turn off. D low writes the other way round. A stack only ever fights a core pfet, never a core nfet, and the cell needs neither write pfets nor a GATE inverter. Every node has its own stack, because writing only n0 and n2 never writes a 1: n1 and n3 switch only after n0 and n2 have crossed, so the written pair fights a core nfet alone (finding R38).

No internal net can open more than one write path. The clock nfets take the GATE pin itself, and da and dc each drive two data nfets, which cannot write while their clock nfets are off. In the 38-transistor latch one driver fed the transmission gates of n0 and n2, and 100 fC pulling it below ground with D equal to the stored value opened both and flipped the latch at sf, 1.60 V, -40 °C (findings R30 and R36). ``tests/test_write_paths.py`` reads the CDL and requires 26 devices, every clock nfet on GATE and no internal net on the gate of two clock nfets (``checks/write_paths.py``); a copy of the table with da on one clock gate fails it.

D loads one inverter, and GATE four clock nfets. The output stage reads n0 and n2 through an inverting guard gate and then an inverter, so Q = D. While n0 and n2 agree the guard gate drives qb, and when a strike sets them apart it floats and qb holds. The storage nodes, the stacks' middle nodes w0 to w3, da, dc, qb and the guard gate's inner nodes s1 and t1 are labelled in the layout, so that benches reach them after extraction (``xh.w0``). A node with no contact, such as a middle node, carries its label on its diffusion.

Widths
------

The stacks must be at least 0.64 um wide, because stacks of 0.42 um fail to write at fs, 1.60 V, 100 °C (finding R39). The widths were picked on the schematic with each net's wiring capacitance from an extracted layout added, since wiring nearly doubled the write time of the 38-transistor latch (finding R37). ``studies/latch/sweep`` sweeps the stacks (0.64, 0.84 and 1.0 um) against the core pfets (0.42 and 0.64 um) with the wiring of the first extracted layout, at tt and at ss, 1.60 V, 100 °C, and takes the point with the least worse-edge D to Q at tt that writes both values at all nine corners of the write study.

The first run of the sweep, with the input stage and the guard gate at 0.42 and 0.64 um, chose 0.84 um stacks with 0.42 um core pfets, at 562 ps from D to Q at tt. The stage deck (``studies/latch/sweep/stage_tt_025C_1v80.sp``) shows where the time goes on the D rise with those devices at 0.42 um: dc rising through MPDC (96 ps), n0 rising through its core pfet (182 ps) and qb falling through the guard nfets (123 ps). MPDC went to 0.84 um, MNDA and the guard nfets to 0.65 um, and MPDA and the guard pfets to 0.64 um, no wider, since D must stay under 3 fF. With those widths the sweep, run again, chose 0.84 um stacks with 0.64 um core pfets (``studies/latch/sweep``, run of 2026-12-20):

.. list-table::
   :header-rows: 1

   * - Stack (um)
     - Core pfet (um)
     - D to Q at tt, worse edge (ps)
     - D rise and fall at tt (fJ)
     - D to Q at ss, worse edge (ps)
     - Writes at nine corners
   * - 0.64
     - 0.42
     - 525.7
     - 271.3
     - 814.0
     - 9
   * - 0.64
     - 0.64
     - 498.9
     - 313.0
     - 809.6
     - 7
   * - 0.84
     - 0.42
     - 530.6
     - 286.5
     - 806.8
     - 9
   * - **0.84**
     - **0.64**
     - **483.1**
     - **317.6**
     - **739.1**
     - **9**
   * - 1.0
     - 0.42
     - 544.6
     - 301.9
     - 823.4
     - 9
   * - 1.0
     - 0.64
     - 487.7
     - 329.9
     - 736.2
     - 9

The energy is the supply's, load included, with 10 fF on Q. The core nfets take the stack's width, because the layout draws a node's stack and its core nfet in one diffusion and a 0.42 um core nfet cannot share a column with a wider stack nfet. Held at 0.42 um they would save 24 ps at the chosen point, and the nfet row would then need six runs of diffusion and about 29 sites. Sizing by the paper's method comes later and may move these widths.

Layout
------

The cell is 23 sites wide (10.58 um by 5.10 um, 53.958 um²). The nfet row is one diffusion from VGND to dc: each node's strip (VGND, data nfet, middle node, clock nfet, node, core nfet, VGND) shares its VGND ends with the next, and MNDC closes the run. The guard gate with MNDA and the output nfet follow in two more runs, each cut costing two sites. The nfets stand near the gap and the pfets at their rail, which keeps every cross-row pair well over ``node_separation`` apart. Each core pfet stands over the core nfet with the same gate (MP3 over MN1, MP2 over MN0, MP1 over MN3, MP0 over MN2), so those columns cross the gap on one poly line.

.. figure:: ../build/doc/hcg_dlxtp_1.png
   :width: 100%

   hcg_dlxtp_1, drawn from the built GDS by KLayout (``make picture``, not committed). The nfet row runs along the bottom half, one diffusion for the four stacks and core nfets from the left, then the guard gate with MNDA and the output nfet. The storage nodes are labelled on li1 straps of their drains, and the stacks' middle nodes on their own diffusion.

The orders were searched with a scratch script that is not kept in the project. At 0.64 um stacks 91 tables (orders and alignments of the rows) were tried, and 30 routed and passed the extraction's LVS, 10 of them in 23 sites, 15 in 24 and 5 in 25. Twelve of them were tried again at 0.84 um (8 routed) and eleven at the final widths (7 routed, four of them in 23 sites). Of those the order drawn has the least wiring on the four storage nodes, da and dc together (16.4 fF), 0.01 fF under the best order in 24 sites. None was tried below 23 sites, which the nfet row's 17 gates and two cuts set. The extracted wiring of each net, from ``checks/wiring.py`` on ``signoff extract`` of the cell as committed:

.. list-table::
   :header-rows: 1

   * - Net
     - n0
     - n1
     - n2
     - n3
     - da
     - dc
     - qb
     - GATE
     - D
   * - Wiring (fF)
     - 3.311
     - 1.828
     - 3.815
     - 2.166
     - 3.173
     - 2.130
     - 1.858
     - 2.598
     - 0.651

The 38-transistor latch had 3.3 to 4 fF on each storage node. n0 and n2 keep about that much, because the guard gate that reads them stands apart at the right, and n1 and n3 have about half. The aim was about half on every storage node, so n0 and n2 miss it.

Node pairs
----------

Two storage nodes can be upset together by one particle that deposits charge on both of their drains. The pair study (``studies/latch/pairs``, ss, 1.60 V, 100 °C, bare schematic) strikes every pair of the 22 strike sites with equal charge, for both stored values and with D equal and opposite. Fourteen pairs flip at or below 100 fC. The core pairs flip with D either way, from 30 fC (a node's nfet drain with the pfet drain of the node before it) and 45 fC (the nfet drains of the two nodes that hold a 1). A stack's middle node is a second collector for its node: with D equal to the stored value its data nfet is off, a strike pulls it below ground, and the clock nfet then discharges the node (finding R41). Its pairs flip from 67.5 to 80 fC. No pair with da, dc, s1, t1, qb or Q flips.

The table names every flipping pair and the two same-polarity pfet pairs, 16 rows, and the placer refuses an order that puts any of them closer than ``node_separation`` (1.38 um, edge to edge in the plane). ``checks/pairs.py`` measures the same distances on the built GDS with KLayout, tracing each net's diffusion through contacts, li1 and met1 to its li1 label, or reading a middle node's diffusion label. ``tests/test_pairs.py`` requires every row to pass on the built latch and to agree with the placer to 1 nm:

.. list-table::
   :header-rows: 1

   * - Pairs
     - Least flipping charge at ss (fC)
     - Least distance (um)
   * - the eight ring pairs
     - 30 to 45, or no flip (pfet pairs)
     - 2.450 (n0 and n2 nfet, n1 and n3 nfet)
   * - a middle node with a neighbour's pfet drain
     - 67.5 to 70
     - 2.839 (w0 and n3 pfet, w2 and n1 pfet)
   * - a middle node with the other node of its polarity
     - 75 to 80
     - 1.990 (w0 and n2 nfet, w3 and n1 nfet)

Write and strike studies
------------------------

``studies/latch/write`` writes a 1 and a 0 with 300 ps GATE pulses and reads them back at nine corners: the five Liberty corners, and sf and fs at 1.60 V at 100 °C and at -40 °C. It runs on the schematic with the wiring of the layout as drawn and on the extracted netlist, and both write and read back both values at every corner (run of 2026-12-20). D to Q with 10 fF on Q, worse edge, in ps:

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic
     - Extracted
   * - tt, 1.80 V, 25 °C
     - 477.5
     - 478.7
   * - ss, 1.60 V, 100 °C
     - 729.4
     - 729.4
   * - ff, 1.95 V, -40 °C
     - 349.4
     - 349.1
   * - sf, 1.80 V, 25 °C
     - 487.4
     - 490.9
   * - fs, 1.80 V, 25 °C
     - 485.8
     - 485.0
   * - sf, 1.60 V, 100 °C
     - 587.6
     - 592.2
   * - sf, 1.60 V, -40 °C
     - 655.8
     - 662.4
   * - fs, 1.60 V, 100 °C
     - 630.6
     - 629.4
   * - fs, 1.60 V, -40 °C
     - 593.9
     - 595.8

``studies/latch/pairs`` also strikes each of the 22 sites alone with 100 fC (20 ps rise, 500 ps fall) while GATE is low, for both stored values and with D equal and opposite, 88 strikes a corner at the same nine corners, on the schematic and on the extracted netlist. A net with both an nfet and a pfet drain is pulled below ground and pushed above VPWR in separate strikes, and da, dc and the middle nodes are among the sites. No strike upsets the latch at any corner in either view, and the least separation between the nodes that hold a 1 and those that hold a 0, 2 ns after a strike, is 1.561 V (sf, 1.60 V, -40 °C, schematic). ``tests/tcl/strikes.test`` repeats the schematic strikes at sf, 1.60 V, -40 °C, where the 38-transistor latch flipped.

Characterisation
----------------

``characterise/latch.tcl`` runs the latch's job at each corner in three ngspice sessions at once, whose results it merges. The D to Q arc is taken with GATE open, and the GATE to Q arc by storing one value, moving D while GATE is low and opening GATE, for both edges of Q. Setup and hold of each D edge against GATE falling come from one search on shared trials, and the least GATE pulse from a bisection, all to 0.5 ps (``doc/characterisation.rst``). A trial passes only if the right value is still stored 2 ns after GATE closes.

An operating point does not fix a latch's stored value: with GATE low, leakage through the off clock nfets lets D pick it, and a free ``op`` settles with Q = D. At ss, 100 °C the two stored states leak 0.42 and 2.15 nA, so a window that waits for the wrong state's current never closes (finding R40). The job therefore sets the stored state with a ``.nodeset`` on n0 to n3 before every operating point, and its six leakage states carry Q, as the kit's do. D edges while GATE is low get their own internal energy in the Liberty, as the kit's dlxtp_1 has it. After such an edge a middle node can sit below ground for tens of nanoseconds and leak back slowly, so those windows take up to about 65 ns to close at ss, inside the 400 ns limit.

Figures
-------

From ``views/datasheets/hcg_dlxtp_1.md``, written by ``make characterise`` from the Liberty of the run of 2026-12-21 on the extracted 26-transistor latch (the characteriser with its shared setup and hold search and a 50 ps largest step) (input slews of 23 ps, a load of four hcg_inv_1 inputs, 10.32 fF), at tt (1.80 V, 25 °C). The 38-transistor latch is the run of 2026-12-20 on commit 12dbdb6.

.. list-table::
   :header-rows: 1

   * - Figure
     - hcg_dlxtp_1
     - 38-transistor latch
     - limit
     - the kit's dlxtp_1
   * - D to Q rise and fall (ps)
     - 479.2, 451.1
     - 712.5, 726.1
     - at most 500, worse edge
     - 362.1, 243.5
   * - GATE to Q rise and fall (ps)
     - 361.3, 319.9
     - 432.9, 496.0
     -
     - 345.3, 288.5
   * - Setup, hold (ps)
     - 272.7, -233.3
     - 480.1, -455.8
     - setup at most 300
     - 194.8, -25.7
   * - Least GATE pulse (ps)
     - 128.1
     - 226.1
     -
     - 194.9
   * - Energy of a rising and a falling Q through D (fJ)
     - 283.12
     - 309.34
     - at most 200
     - 40.88
   * - D and GATE capacitance (fF)
     - 2.33, 6.14
     - 2.03, 13.12
     - at most 3 and 8
     - 1.77, 1.75
   * - Area (um²)
     - 53.958 (23 sites)
     - 75.072 (32 sites)
     - at most 56.3 (24 sites)
     - 15.014

Every figure meets its limit but the energy, which misses by 42 %. At ss, 1.60 V, 100 °C the latch's D to Q is 732.4 and 699.7 ps against the kit's 725.8 and 476.7 ps, its setup 428.0 ps against 428.3 ps, and its least GATE pulse 212.7 ps against 418.1 ps. The energy of a write is the fight of the stacks with the core pfets and the charge of about 18 fF of wiring on the nodes that switch (n0 to n3, da, dc and qb), and it is seven times the kit's. Less wiring on n0 and n2, which the guard gate's place at the right end lengthens, is the layout's lever on it, and narrower core pfets the circuit's. The kit's setup and hold in this table are the kit's own Liberty at 20 % to 80 % slews, so the two columns are not measured by the same rule.

The fault latch_dropped_contact
-------------------------------

``tests/faults/latch_dropped_contact.patch`` makes the placer leave out the contact cuts on the nfet drain of n1, the column that MC1 and MN1 share, while its li1 strap and routes stay. sign-off plants it in a copy of the project, rebuilds the latch with ``make build/mag/hcg_dlxtp_1.mag`` and requires LVS to fail.

Not built yet
-------------

The latch is not sized against spread, and the strike bench that sign-off runs on its extracted netlist at fifteen corner points and over 200 mismatch samples is not written yet. The figures that miss their limits are rows in ``signoff/pending``.
