The DICE latch hcg_dlxtp_1
==========================

hcg_dlxtp_1 is a transparent-high latch (Q = D while GATE is high) that stores its state in a DICE ring of four nodes. D is written into n0 and n2 and its inverse into n1 and n3. Each node is pulled up by a pfet gated by the node before it and pulled down by an nfet gated by the node after it, so one struck node cannot pull its neighbours with it, and the other three restore it. The table is ``generator/topology/dlxtp.tcl``.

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
     - D (n0, n2) or db (n1, n3)
     - write gates, nfet side
   * - MPW0 to MPW3
     - ni
     - gi
     - D or db
     - write gates, pfet side
   * - MNG0 to MNG3, MPG0 to MPG3
     - gi
     - GATE
     - VGND, VPWR
     - one GATE inverter for each write gate
   * - MND, MPD
     - db
     - D
     - VGND, VPWR
     - D inverter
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

That is 32 transistors. Every write gate has its own GATE inverter, because a shared one is a single point of failure: in the second review's study, 100 fC on a shared GATE_B opened all four write gates at once and the latch took the value on D (from about 60 fC at ss, 1.60 V, 100 °C, on schematic), while with one inverter for each write gate a strike opens one gate and disturbs one node, which the ring restores.

The output stage reads the two nodes that hold D, n0 and n2, through an inverting guard gate and then an inverter, so Q = D. While n0 and n2 agree the guard gate drives qb, and when a strike sets them apart it floats and qb holds, so a strike on one node does not glitch Q. Reading n1 and n3 through the same stage would give Q = !D, as the review's strike study found.

Placement and node pairs
------------------------

Two storage nodes can be upset together by one particle that deposits charge on both of their drains. With a 1 stored, the sensitive drain pairs are the nfet drains of n0 and n2 (and the pfet drains of n1 and n3), and a node's nfet drain with its neighbour's pfet drain (n0 with n3, n2 with n1); with a 0 stored, the other polarities (n1 with n0, n3 with n2). The table names all eight pairs, and the placer refuses an order that puts any of them closer than ``node_separation`` (1.38 um, edge to edge in the plane). ``checks/pairs.py`` measures the same distances on the built GDS with KLayout, tracing the source and drain diffusion through contacts, li1 and met1 to the node labels:

.. list-table::
   :header-rows: 1

   * - Pair
     - Distance (um)
   * - n0 nfet, n2 nfet
     - 1.990
   * - n0 pfet, n2 pfet
     - 1.990
   * - n1 nfet, n3 nfet
     - 2.450
   * - n1 pfet, n3 pfet
     - 2.450
   * - n0 nfet, n3 pfet
     - 6.820
   * - n2 nfet, n1 pfet
     - 3.839
   * - n1 nfet, n0 pfet
     - 5.072
   * - n3 nfet, n2 pfet
     - 4.778

The figures come from ``python3 checks/pairs.py build/gds/hcg_dlxtp_1.gds generator/topology/dlxtp.tcl`` on the cell as committed, and ``tests/test_pairs.py`` checks every pair of the built latch against the placer's own distances to 1 nm.

The pfet row repeats the nfet row with the nodes two places on. In DICE, MN0 and MP2 are both gated by n1 (and MN1 and MP3 by n2, MN2 and MP0 by n3, MN3 and MP1 by n0), so each such column crosses the gap with one poly line and one contact, and only the four write-gate columns (GATE on the nfet, gi on the pfet) are cut in the gap. n0 and n2 may not share the D column, nor n1 and n3 the db column, and the wider output inverter stands alone, so the cell has five runs of diffusion. It is 26 sites wide (11.96 um by 5.10 um, 60.996 um²), against 12 sites and 15.014 um² for the kit's dlxtp_1, which has no hardening.

.. figure:: ../build/doc/hcg_dlxtp_1.png
   :width: 100%

   hcg_dlxtp_1, drawn from the built GDS by KLayout (``make picture``, not committed). The storage nodes are labelled on the li1 straps of their nfet drains, the red boxes near the bottom: from the left n1 (x = 1.38 um), n3 (4.14 um), n2 (5.06 um) and n0 (7.36 um). Benches reach them after extraction by these names.

The fault latch_dropped_contact
-------------------------------

``tests/faults/latch_dropped_contact.patch`` makes the placer leave out the contact cut on the nfet drain of n1 while its li1 strap and routes stay. sign-off plants it in a copy of the project, rebuilds the latch with ``make build/mag/hcg_dlxtp_1.mag`` and requires LVS to fail, which it does.

Widths
------

Every transistor of the core, the write gates, the GATE and D inverters and the guard gate is 0.42 um wide, and the output inverter is 0.65 um (nfet) and 1.00 um (pfet). The write study (``studies/latch/write``) first chose wider pfets for the GATE and D inverters (0.64 um) and a wider guard gate (0.65 and 1.00 um), after the kit's dlxtp_1; with them the pfet row's runs split at every width change, and the cell grew to 34 sites and no longer routed. At the widths drawn, its ``run.sh`` writes a 1 and a 0 and reads them back at ss (1.60 V, 100 °C) and at sf and fs (1.60 V, 100 °C and -40 °C), also with every write device at the least width. At ss the latch needs an 80 ps GATE pulse and 120 ps (write 1) or 100 ps (write 0) of setup, and these margins shrink quickly as the core widens (a 0.84 um core does not write a 1 within 400 ps).

Node pairs
----------

The pair study (``studies/latch/pairs``, at ss, 1.60 V, 100 °C, on schematic) strikes both drains of a pair with equal charge. 100 fC on any single node holds. With a 1 stored, the nfet drains of n0 and n2 flip the latch from 30 fC, and a node's nfet drain with its neighbour's pfet drain (n0 with n3, n2 with n1) from 17.5 fC; with a 0 stored, the mirror pairs flip from 27.5 fC and 17.5 fC. These eight pairs are the table's pair rows. The study also found 20 pairs that involve a GATE inverter's output gi, flipping from 30 to 70 fC: a strike on gi turns on its write gate's pfet, which then drives the opposite D value into the node. Three of them stand closer than 1.38 um in the latch as drawn (the nfet drains of n0 and g2, 0.61 um; n1 and g3, 0.61 um; n3 and g1, 1.10 um), and none of the 781 orders tried in tclsh keeps all 20 apart. They are a listed miss (``tests/tcl/misses.test``, ``tests/cases/topology/dlxtp_gate_pairs.tcl``) and a row in ``signoff/pending``.

Characterisation
----------------

``characterise/latch.tcl`` runs the latch's job at each corner in one ngspice session. Its inputs are sources of up to four edges whose times and levels are deck parameters, so that write, hold and pulse sequences all run on the models loaded once. The D to Q arc is taken with GATE open, and the GATE to Q arc (``rising_edge``) by storing one value, moving D while GATE is low and opening GATE, for both edges of Q. Setup and hold of D against GATE falling, on GATE and D transitions of 0.01, 0.5 and 1.5 ns, are found by bisection to 0.5 ps. A trial passes only if the right value is still stored 2 ns after GATE closes and, for setup, where Q is to follow D, Q has passed 50 % within 1.1 times its unconstrained D to Q delay. The least GATE pulse is found the same way and is never narrower than the pulse's own ramp, as in the kit's tables. Leakage is the static power of every source in each of the six states of D, GATE and the stored value.

On the kit's dlxtp_1 at tt, with the kit's slew thresholds and 10 ps edges, this stored-value test gives a hold of -24.4 ps for D falling, against -26.1 ps in the kit's table, and -196.3 ps for D rising, against -183.5 ps. The second case is 12.8 ps apart and stays a listed miss. A hold trial with D falling 1 ns before GATE closes, where Q arrives as if unconstrained but a 0 is stored, is refused.

Figures
-------

From ``views/datasheets/hcg_dlxtp_1.md``, written by ``make characterise`` from the Liberty of the run of 2026-12-20 on commit 81b3b92 (input slews of 23 ps, a load of four hcg_inv_1 inputs, 10.32 fF), at tt (1.80 V, 25 °C):

.. list-table::
   :header-rows: 1

   * - Figure
     - hcg_dlxtp_1
     - the kit's dlxtp_1
   * - D to Q rise and fall (ps)
     - 318.8, 325.2
     - 362.1, 243.5
   * - GATE to Q rise and fall (ps)
     - 281.0, 334.0
     - 345.3, 288.5
   * - Setup, hold (ps)
     - 150.3, -79.3
     - 194.8, -25.7
   * - Least GATE pulse (ps)
     - 89.2
     - 194.9
   * - Energy of a rising and a falling Q through D (fJ)
     - 99.94
     - 40.88
   * - D and GATE capacitance (fF)
     - 33.41, 12.24
     - 1.77, 1.75
   * - Area (um²)
     - 60.996
     - 15.014

The latch is about as fast as the kit's but takes four times its area and 2.4 times its energy, and its D pin is 19 times as heavy as the kit's. D is the source of the write gates of n0 and n2, so the charge that moves those nodes, and the current of the ring that fights them while they flip, flow through D's pin; this reading has not been split out by simulation, and a buffer on D is a choice for the sizing issue. The kit's setup and hold in this table are the kit's own Liberty at 20 % to 80 % slews, so the two columns are not measured by the same rule; the stored-value test on the kit's cell is compared with its table in the section above.

At ff, -40 C the D to Q rise at 23 ps and 181.3 fF now reads 1087 ps in the table and 1089 ps in sign-off's arcs check. The table gave 1146 ps before the characteriser's sessions started with the kit's own initialisation (finding R21, ``doc/characterisation.rst``).

Not built yet
-------------

The latch is not sized against spread, and no strike bench runs on its extracted netlist; the three gate-input pairs above stay closer than ``node_separation``. These are rows in ``signoff/pending``.
