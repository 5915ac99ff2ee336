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

Not built yet
-------------

The latch is not characterised: its Liberty (D to Q and GATE to Q arcs, setup and hold of D against GATE falling, the least GATE pulse width), its Verilog model and its datasheet wait for the characteriser's constraint search. A constraint point must pass only if the right value is still stored 2 ns after the closing edge and, where an output edge is expected, Q arrives within 10 % of the unconstrained delay, because an arrival test alone accepts a hold of about -1.86 ns on the kit's dlxtp_1 at tt where the stored-value test gives -28 ps (the second review's case 3, ``studies/review/latch_hold``). These items stay in ``signoff/pending``.
