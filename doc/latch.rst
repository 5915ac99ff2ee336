The DICE latch hcg_dlxtp_1
==========================

hcg_dlxtp_1 is a transparent-high latch (Q = D while GATE is high) that stores its state in a DICE ring of four nodes. D's true value is written into n0 and n2 and its inverse into n1 and n3. Each node is pulled up by a pfet gated by the node before it and pulled down by an nfet gated by the node after it, so one struck node cannot pull its neighbours with it, and the other three restore it. The table is ``generator/topology/dlxtp.tcl``.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Devices
     - Drain
     - Gate
     - Source
     - Role
   * - MP0 to MP3
     - ni
     - n(i-1)
     - VPWR
     - ring pull-ups
   * - MN0 to MN3
     - ni
     - n(i+1)
     - VGND
     - ring pull-downs
   * - MNW0 to MNW3
     - ni
     - GATE
     - dt (n0, n2) or db (n1, n3)
     - write gates, nfet side
   * - MPW0 to MPW3
     - ni
     - gi
     - dt or db
     - write gates, pfet side
   * - MNG0 to MNG3, MPG0 to MPG3
     - gi
     - GATE
     - VGND, VPWR
     - one GATE inverter for each write gate
   * - MNDA, MPDA
     - da
     - D
     - VGND, VPWR
     - D inverter, the only load of D
   * - MNDT, MPDT
     - dt
     - da
     - VGND, VPWR
     - write driver of n0 and n2
   * - MNDC, MPDC
     - dc
     - da
     - VGND, VPWR
     - inverter that no write gate loads
   * - MNDB, MPDB
     - db
     - dc
     - VGND, VPWR
     - write driver of n1 and n3
   * - MNQ2, MNQ0, MPQ2, MPQ0
     - qb (through s1 and t1)
     - n2, n0
     - VGND, VPWR
     - inverting guard gate on n0 and n2
   * - MNO, MPO
     - Q
     - qb
     - VGND, VPWR
     - output inverter

That is 38 transistors. Every write gate has its own GATE inverter, because a shared one is a single point of failure: in the second review's study, 100 fC on a shared GATE_B opened all four write gates at once and the latch took the value on D (from about 60 fC at ss, 1.60 V, 100 °C, on schematic), while with one inverter for each write gate a strike opens one gate and disturbs one node, which the ring restores.

The D input stage
-----------------

D drives the gate of one inverter and nothing else. Its output da drives two inverters: the write driver of n0 and n2, whose output is dt, and an inverter whose output dc no write gate loads. dc drives the write driver of n1 and n3, whose output is db. Each write driver therefore takes its input from a node that no write gate loads, and neither takes it from the other driver's output. So D's pin capacitance is that of one small inverter, and the current that writes the core comes from the latch's own supply. db follows D one inverter later than dt.

An earlier form of the latch wired D straight to the write gates of n0 and n2. While GATE was high, the D pin then charged n0 and n2 and fought the ring, and its capacitance was 33.4 fF at tt (31.2 fF at ss) against 1.77 fF for the kit's dlxtp_1, so an X1 driver upstream saw the load of about twenty inverters and the energy of a write was missing from the latch's own figures. A stage of one inverter whose output db feeds both the write gates of n1 and n3 and the inverter for n0 and n2 is not enough either (finding R17). While db pulls n1 and n3 up against the ring's nfets, it stays near 0.19 V, the true-value inverter then holds its output high, and the old 1 is written back into n0 and n2. That stage needs a db pfet of 1.4 um at tt and 1.6 um at ff, -40 C, 1.95 V, so a width chosen at the slow corners fails at two Liberty corners. With the two drivers independent, every device at 0.42 um writes both values at the five Liberty corners and at sf and fs at 1.60 V, 100 C and -40 C (``studies/latch/write``).

The stage was first built with D driving two inverters, the db driver and the inverter whose output fed the dt driver (36 transistors). On the extracted layout at tt its D capacitance was 3.64 fF, over the 3 fF that an ordinary input may load its driver with, so the stage gained the inverter for dc and D now drives one gate (finding R33).

GATE keeps the load of four inverters and four write nfets, 13.1 fF at tt against 1.75 fF for the kit's dlxtp_1. A shared buffer on GATE would cut that load, but its output would be one node whose strike opens all four write gates at once, which is the failure that one inverter for each write gate removes.

The output stage reads the two nodes that hold D, n0 and n2, through an inverting guard gate and then an inverter, so Q = D. While n0 and n2 agree the guard gate drives qb, and when a strike sets them apart it floats and qb holds, so a strike on one node does not glitch Q. Reading n1 and n3 through the same stage would give Q = !D, as the review's strike study found.

Placement and node pairs
------------------------

Two storage nodes can be upset together by one particle that deposits charge on both of their drains. With a 1 stored, the sensitive drain pairs of the ring are the nfet drains of n0 and n2 (and the pfet drains of n1 and n3), and a node's nfet drain with its neighbour's pfet drain (n0 with n3, n2 with n1); with a 0 stored, the other polarities (n1 with n0, n3 with n2). A strike on a GATE inverter's output gi opens its write gate's pfet, and a strike that pushes a driver's output past a rail opens its write gates, so pairs with those nets can flip the latch too. The pair study (``studies/latch/pairs``) finds 38 pairs that flip below 100 fC. The table names 31 of them, and the placer refuses an order that puts any of them closer than ``node_separation`` (1.38 um, edge to edge in the plane). ``checks/pairs.py`` measures the same distances on the built GDS with KLayout, tracing the source and drain diffusion through contacts, li1 and met1 to the labels:

.. list-table::
   :header-rows: 1

   * - Pairs
     - Least distance (um)
   * - the eight ring pairs
     - 3.830 (n1 and n3, both rows)
   * - 17 pairs with a GATE inverter's output
     - 1.560 (n0 nfet and g3)
   * - 6 pairs of a driver's pfet drain with a node's nfet drain or a gi
     - 3.938 (n2 nfet and db)

The figures come from ``python3 checks/pairs.py build/gds/hcg_dlxtp_1.gds generator/topology/dlxtp.tcl`` on the cell as committed, and ``tests/test_pairs.py`` checks every pair of the built latch against the placer's own distances to 1 nm.

Seven pairs stand closer, and each is a listed miss in ``tests/tcl/misses.test`` with a row in ``signoff/pending``:

.. list-table::
   :header-rows: 1

   * - Pair
     - Least flipping charge at ss (fC)
     - Distance (um)
   * - n0 nfet, g2
     - 37.5
     - 0.610
   * - n1 nfet, g3
     - 37.5
     - 0.610
   * - g2, g3
     - 35
     - 0.670
   * - n1 pfet and n3 pfet, each with db's pfet drain
     - 77.5
     - 0.150
   * - n0 pfet and n2 pfet, each with dt's pfet drain
     - 90
     - 0.150

The first three are GATE inverter pairs (latch-gate-pairs). In the latch before the input stage three of them stood too close as well (n0 and g2, n1 and g3, n3 and g1). Of the orders that keep all 20 apart, found by a scratch search over the runs of diffusion that is not kept in the project, 34 were tried and none routed in 28 sites, nor 10 of them with one more site; 6 orders with one or two of them close did not route either. The last four cannot be placed apart in any order (latch-driver-pairs): a write pfet's source is its driver's output and its drain is the node, one gate apart.

The pfet row repeats the nfet row with the nodes two places on. In DICE, MN0 and MP2 are both gated by n1 (and MN1 and MP3 by n2, MN2 and MP0 by n3, MN3 and MP1 by n0), so each such column crosses the gap with one poly line and one contact, and only the four write-gate columns (GATE on the nfet, gi on the pfet) are cut in the gap. The write gates of n0 and n2 share dt as their source, as those of n1 and n3 share db, so the pfet over a write nfet is the write pfet of the node two places on. The dt and dc inverters share their gate column pair (da). Every gi, da, dc and the guard gate's output qb can only end a run of diffusion, so the 19 nfets need five runs, and the wider output inverter stands alone. The router found no way through in 31 sites: of 63 orders of the 38-transistor latch that we tried, the one drawn is the only one that routed, with one empty site after its first run. It is 32 sites wide (14.72 um by 5.10 um, 75.072 um²), six sites more than before the input stage, against 12 sites and 15.014 um² for the kit's dlxtp_1, which has no hardening.

.. figure:: ../build/doc/hcg_dlxtp_1.png
   :width: 100%

   hcg_dlxtp_1, drawn from the built GDS by KLayout (``make picture``, not committed). The storage nodes are labelled on the li1 straps of their nfet drains, the boxes near the bottom: from the left n3 (x = 3.22 um), n2 (4.14 um), n1 (7.36 um) and n0 (10.12 um). The GATE inverter outputs g0 to g3 and the input stage's da, dc, dt and db are labelled in the same way. Benches reach them after extraction by these names.

The fault latch_dropped_contact
-------------------------------

``tests/faults/latch_dropped_contact.patch`` makes the placer leave out the contact cut on the nfet drain of n1 while its li1 strap and routes stay. sign-off plants it in a copy of the project, rebuilds the latch with ``make build/mag/hcg_dlxtp_1.mag`` and requires LVS to fail, which it does.

Widths
------

Every transistor of the core, the write gates, the GATE inverters, the D input stage and the guard gate is 0.42 um wide, and the output inverter is 0.65 um (nfet) and 1.00 um (pfet). The write study (``studies/latch/write``) first chose wider pfets for the GATE and D inverters (0.64 um) and a wider guard gate (0.65 and 1.00 um), after the kit's dlxtp_1; with them the pfet row's runs split at every width change, and the cell grew to 34 sites and no longer routed. At the widths drawn, its ``run.sh`` writes a 1 and a 0 and reads them back at the five Liberty corners and at sf and fs at 1.60 V, 100 °C and -40 °C, with every write device at the least width. At ss the latch needs a 180 to 200 ps GATE pulse and 380 to 400 ps of setup on schematic, against 80 and 100 to 120 ps when D drove n0 and n2 itself, and a 0.64 um core does not take a value at all, so the core can only grow with the drivers (finding R31).

Node pairs
----------

The pair study (``studies/latch/pairs``, at ss, 1.60 V, 100 °C, on schematic) strikes both drains of a pair with equal charge, with D opposite to the stored value. 100 fC on any single site holds, the input stage's nets included. With a 1 stored, the nfet drains of n0 and n2 flip the latch from 30 fC, and a node's nfet drain with its neighbour's pfet drain (n0 with n3, n2 with n1) from 17.5 fC; with a 0 stored, the mirror pairs flip from 27.5 fC and 17.5 fC. The 20 pairs with a gi flip from 30 to 72.5 fC. A driver's pfet drain pushed above VPWR (db with a 1 stored, dt with a 0) opens both of its write pfets a little, and with a strike on a node or a gi it flips the latch from 67.5 fC. No pair with da or dc flips.

A strike on a driver's output with D opposite moves the stored nodes by 43 mV at most. With D equal to the stored value the driver is held by its pfet, and an nfet drain strike pulls it below VGND and opens both of its write gates' nfets. That holds up to 150 fC at ss, 1.60 V, 100 °C, but 100 fC flips the latch at sf, 1.60 V, -40 °C (finding R30, a listed miss). One driver for each write gate would remove it; that latch has 42 transistors, and none of 41 orders of it tried in 31 sites routed.

Characterisation
----------------

``characterise/latch.tcl`` runs the latch's job at each corner in one ngspice session. Its inputs are sources of up to four edges whose times and levels are deck parameters, so that write, hold and pulse sequences all run on the models loaded once. The D to Q arc is taken with GATE open, and the GATE to Q arc (``rising_edge``) by storing one value, moving D while GATE is low and opening GATE, for both edges of Q. Setup and hold of D against GATE falling, on GATE and D transitions of 0.01, 0.5 and 1.5 ns, are found by bisection to 0.5 ps. A trial passes only if the right value is still stored 2 ns after GATE closes and, for setup, where Q is to follow D, Q has passed 50 % within 1.1 times its unconstrained D to Q delay. The least GATE pulse is found the same way and is never narrower than the pulse's own ramp, as in the kit's tables. Leakage is the static power of every source in each of the six states of D, GATE and the stored value.

On the kit's dlxtp_1 at tt, with the kit's slew thresholds and 10 ps edges, this stored-value test gives a hold of -24.4 ps for D falling, against -26.1 ps in the kit's table, and -196.3 ps for D rising, against -183.5 ps. The second case is 12.8 ps apart and stays a listed miss. A hold trial with D falling 1 ns before GATE closes, where Q arrives as if unconstrained but a 0 is stored, is refused.

Figures
-------

From ``views/datasheets/hcg_dlxtp_1.md``, written by ``make characterise`` from the Liberty of the run of 2026-12-20 on the 38-transistor latch (input slews of 23 ps, a load of four hcg_inv_1 inputs, 10.32 fF), at tt (1.80 V, 25 °C). The latch before the input stage is the run of 2026-12-20 on commit 81b3b92.

.. list-table::
   :header-rows: 1

   * - Figure
     - hcg_dlxtp_1
     - before the input stage
     - the kit's dlxtp_1
   * - D to Q rise and fall (ps)
     - 712.5, 726.1
     - 318.8, 325.2
     - 362.1, 243.5
   * - GATE to Q rise and fall (ps)
     - 432.9, 496.0
     - 281.0, 334.0
     - 345.3, 288.5
   * - Setup, hold (ps)
     - 480.1, -455.8
     - 150.3, -79.3
     - 194.8, -25.7
   * - Least GATE pulse (ps)
     - 226.1
     - 89.2
     - 194.9
   * - Energy of a rising and a falling Q through D (fJ)
     - 309.34
     - 99.94
     - 40.88
   * - D and GATE capacitance (fF)
     - 2.03, 13.12
     - 33.41, 12.24
     - 1.77, 1.75
   * - Area (um²)
     - 75.072
     - 60.996
     - 15.014

D now loads its driver 1.15 times as much as the kit's D does, against 19 times before, and sign-off's arcs check measures 2.029 to 2.039 fF for it in ngspice. The price is speed and energy. The write current now comes from 0.42 um drivers behind the write gates instead of from the cell that drives D, so D to Q is twice as long as before and twice the kit's, and the setup is 2.5 times the kit's. The energy of a D arc is three times the earlier figure, because the drivers' fight with the ring during a write, which the upstream cell paid for before, is now drawn from the latch's own supply. The hold is negative by 456 ps because a change of D takes that long to reach the ring. The 36-transistor form of the stage, in which D drove two inverters, measured 493.3 and 649.6 ps from D to Q and 244.17 fJ at tt, with 3.64 fF on D. The drivers can now grow without loading D, and their widths are the sizing step's to choose (``sizing:run:hcg_dlxtp_1`` in ``signoff/pending``). The kit's setup and hold in this table are the kit's own Liberty at 20 % to 80 % slews, so the two columns are not measured by the same rule; the stored-value test on the kit's cell is compared with its table in the section above.

At ff, -40 C the D to Q rise at 23 ps and 181.3 fF reads 1354 ps in the table and 1355 ps in sign-off's arcs check.

Not built yet
-------------

The latch is not sized against spread, and no strike bench runs on its extracted netlist. Three gate-input pairs and the four pairs of a driver with the nodes that it writes stay closer than ``node_separation``, and a strike on a driver's output with D equal to the stored value flips the schematic latch at sf, 1.60 V, -40 C (finding R30). These are rows in ``signoff/pending``.
