The cell generator
==================

``hcg::generate FAMILY DRIVE`` turns a topology table into a finished cell. It reads ``generator/topology/FAMILY.tcl``, scales the widths of the groups that the table's ``drive`` row names, folds every transistor into fingers, sets the fingers into columns in the order the table gives, routes every net on a grid of li1 and met1, and paints the result in Magic. The placer and the router are plain Tcl with no Magic command, so ``tests/tcl`` runs them in ``tclsh``.

The steps live in one file each:

.. list-table::
   :header-rows: 1

   * - File
     - Step
   * - ``topology.tcl``
     - reads and checks the table, scales widths by drive
   * - ``place.tcl``
     - folds devices, orders columns, draws diffusion, contacts and straps, finds gate groups and checks node pairs
   * - ``route.tcl``
     - the grid router and the shapes of its routes
   * - ``paint.tcl``
     - paints shapes, rails and wells in Magic, labels and ports pins
   * - ``views.tcl``
     - writes the CDL, the site LEF and Magic's .mag, GDS and LEF
   * - ``hcg.tcl``
     - ``hcg::generate`` and ``hcg::layout`` (placement and routing without Magic)

The worked example: hcg_maj3_1
------------------------------

The MAJ3 table (``generator/topology/maj3.tcl``) holds an inverting mirror majority of ten transistors and an output inverter in the drive group ``out``:

.. code-block:: tcl

   device   MN1   nfet  xb    A    n1     VNB   0.42  core
   device   MN2   nfet  n1    B    VGND   VNB   0.42  core
   device   MN3   nfet  xb    C    n2     VNB   0.42  core
   device   MN4   nfet  n2    A    VGND   VNB   0.42  core
   device   MN5   nfet  n2    B    VGND   VNB   0.42  core
   ...
   device   MN6   nfet  X     xb   VGND   VNB   0.65  out
   order    nfet  MN4 MN2 MN1 MN3 MN5 | MN6
   order    pfet  MP4 MP2 MP1 MP3 MP5 | MP6
   align    near  nfet pfet

The order rows list each row's devices from left to right, and ``|`` cuts the diffusion. The placer flips each device so that neighbours share a net, which gives the nfet row ``n2 A VGND B n1 A xb C n2 B VGND | VGND xb X``: six gates and two runs of diffusion. The pfet row is the mirror image with the same gates, so every gate column carries one net in both rows and one poly line crosses the gap. The series node ``n1`` is reached by nothing but its own two fingers, so its column gets no contact. The two columns of ``n2`` are joined by met1.

.. figure:: ../build/doc/hcg_maj3_1.png
   :width: 60%

   hcg_maj3_1, drawn from the built GDS by KLayout. ``make picture`` writes this file to ``build/doc/hcg_maj3_1.png``. It is not committed.

Columns
-------

Gates stand on site centres and diffusion contacts on site edges, so one contacted gate takes one site. The first contact column is the site edge at 0.46 um, because a contact on the cell edge would put diffusion 0.125 um outside the cell and li1 on top of the neighbour's. A cell is therefore one site wider than its columns, half a site on each side, and the outer site centres carry only li1 (pins and routes).

A contact on the site edge next to its gate stands 0.07 um from the gate, against the 0.05 um that licon.11 allows in a standard cell, so an end drain is 0.07 + 0.17 + 0.04 = 0.28 um long for each um of width. The old hcg_inv_1 had 0.48 um, the kit's inv_1 has 0.26 um. A drain shared by two fingers is 0.31 um long and counts half to each.

A cut of the diffusion costs one empty site, because two diffusion ends on neighbouring site edges would stand 0.21 um apart, under the 0.27 um diffusion spacing.

Folding
-------

A device of width W folds into F = ceil(W / limit) fingers of W / F, rounded to the 5 nm grid, with limits of 1.60 um (nfet) and 1.70 um (pfet). The CDL states each device at the sum of its drawn fingers, so a 4.00 um pfet folded three ways is written as 4.005 um. Two rules change F:

- An nfet and a pfet with the same gate and drain (one inverting stage) take the larger of their counts, so that each gate column carries one finger of each.
- A series stack, a chain of neighbours joined by nets that nothing else reaches, takes the largest count of its members and repeats in mirror order (``Y A m B VGND B m A Y``). Each copy's inner node is a net of its own, so the CDL states a folded stack once a copy (``MNA_1``, ``MNA_2``), and LVS compares like with like.

Neighbouring fingers must span the same height to share a column. At a step between a narrow and a wide finger, the wide diffusion needs 0.25 um past its gate (poly.7) and 0.075 um from the narrow gate's poly (poly.4), 0.325 um in all, where the two gates leave 0.31 um. The placer therefore cuts the diffusion between devices of different height by itself. hcg_buf_8 avoids the cut by giving its input stage the output stage's fingers (2.08 and 3.20 um in two fingers, against the kit's 1.95 and 3.00 um), and MAJ3 cuts once, before its wider output inverter.

Where a device sits in its half
-------------------------------

The ``align`` row puts a device against its rail, against the gap, or near the gap:

.. list-table::
   :header-rows: 1

   * - Alignment
     - nfet
     - pfet
     - Gate contacts possible on
   * - ``gap`` (default)
     - top at 1.835 um
     - bottom at 3.165 um
     - tracks 6 and 7
   * - ``near``
     - top at 1.595 um
     - bottom at 3.21 um
     - tracks 5 to 8
   * - ``rail``
     - bottom at 0.235 um
     - top at 4.865 um
     - most of the height

Against the gap, the gate poly is shortest and so is the li1 that joins the drains across the gap, but a gate contact fits only on tracks 6 and 7 (0.19 um from ndiff, 0.235 um from pdiff). Gate contacts of different nets on neighbouring gate columns must stand 0.42 um apart (finding R15), two tracks, so a row of different gates needs ``near`` or ``rail``. Near the gap leaves exactly one more track on each side. The table below compares the placements by the wiring capacitance of the extracted netlists, with the kit's own cells beside them. ``studies/wiring/run.sh`` made it on 2026-12-19 from the committed tables, and from copies of the inverter and MAJ3 tables with every device at its rail.

.. list-table::
   :header-rows: 1

   * - Cell
     - Input wiring (fF)
     - Output wiring (fF)
     - Kit counterpart, input and output (fF)
   * - hcg_inv_1, against the gap (committed)
     - A 0.374
     - Y 0.417
     - inv_1: A 0.319, Y 0.389
   * - hcg_inv_1, at the rails
     - A 0.609
     - Y 0.530
     -
   * - hcg_inv_1 before this issue (extracted from the view then committed)
     - A 0.662
     - Y 0.471
     -
   * - hcg_buf_8, against the gap
     - A 0.722
     - X 1.917
     - buf_8: A 0.804, X 1.908
   * - hcg_maj3_1, near the gap (committed)
     - A 1.047, B 1.531, C 0.511
     - X 0.430
     - maj3_1: A 0.802, B 0.655, C 1.201, X 0.354
   * - hcg_maj3_1, at the rails
     - A 1.749, B 1.889, C 0.866
     - X 0.526
     -
   * - hcg_maj3_4, near the gap (committed)
     - A 0.988, B 1.256, C 0.542
     - X 1.254
     - maj3_4: A 0.549, B 0.504, C 1.263, X 1.110

Source straps to the rails are long in every placement but switch no charge. MAJ3's A and B each drive two gate columns, joined through met1, and stay 0.4 to 0.9 fF above the kit. hcg_inv_1's input is 0.055 fF above the kit's, with its pin strip standing on the gate contact itself; its output crosses the gap on the pin's site centre, joined to both drains by jogs.

Gate groups and contacts
------------------------

Neighbouring gate columns whose gates are all on one net form a group with a single gate contact, joined to every gate by a poly bar as tall as the contact's pad at the contact's height. A column whose nfet and pfet have different gates is cut in the gap, and each part is a group of its own: the nfet's contact stays at or below track 6 and the pfet's at or above track 8, so the two poly ends never pass each other. The placer lists every legal place for a group's contact (polycont 0.19 um from ndiff and 0.235 um from pdiff, poly 0.075 um from any diffusion and 0.21 um from other groups' poly), and the router picks one.

The router's grid
-----------------

li1 runs vertically on every site edge and site centre (columns g = 1 to 2S - 1, x = 0.23 g, the cell edges excluded) and met1 horizontally on tracks 1 to 5 and 8 to 13. Nodes sit at track heights, 0.34 um apart, so two nodes of different nets on one column keep exactly the 0.17 um li1 spacing. The grid's rules are:

- li1 of two nets never stands on a site edge and the site centre beside it at one height (0.06 um apart).
- li1 of one net on neighbouring columns at one height is joined by a short horizontal piece (a jog). The plan had li1 vertical only, but a drain on a site edge could then never reach a pin on a site centre, so the router allows jogs at a cost that makes a met1 detour cheaper from two columns on.
- met1 of two nets keeps one column between its landings.
- An mcon blocks mcons on the neighbouring tracks of its own and the neighbouring columns, whatever their nets (mcon.2 and met1.2, finding R15).
- A gate contact blocks gate contacts of other groups on the neighbouring site centres within 0.42 um in y (poly.2, finding R15).
- Every signal pin is an li1 strip on a site centre that covers tracks 6 and 7, and met1 never uses those tracks. The two places where the block router lands on a pin count as mcons, so the cell puts no mcon of its own on tracks 5 or 8 in the pin's column or beside it (finding F2 of the third review below).
- The li1 straps over diffusion contacts are fixed: a node that a strap covers belongs to its net, and a node within 0.17 um of another net's strap belongs to no net. A strap end that reaches into a node is drawn to the node's edge, so that li1 can join it from the side.

Routing
-------

The router is a negotiated-congestion maze router (PathFinder). Nets are routed in a fixed order, most terminals first and then by name, each as a tree grown from its first diffusion strap to the nearest unjoined terminal by Dijkstra's search. A terminal is a strap, a gate group (any of its legal contacts) or the pin (any free site centre). Overlaps with other nets are allowed at a cost that doubles every round up to a cap, and every place still in conflict after a round gains history cost. The rounds end when no conflict is left, or after 60 rounds, when the generator stops with a message that names the cell and a net still in conflict. A net with no path at all stops it at once. There is no random choice, so two runs give equal files, which the tests check byte for byte.

After routing, pieces of li1 of one net that come closer than 0.17 um are filled, on one column or between neighbouring columns, so that no notch remains. All shapes are in Magic's internal units of 5 nm, and the paint step draws them with the kit's Magic layer names.

Cells against the kit
---------------------

Widths and areas from ``signoff run signoff/hcg.toml`` in ``make check`` of this issue's CI run. The kit's cells are 2.72 um tall on a 0.46 um site, ours 5.10 um on the same site width, so area grows by 1.88 at equal width.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Area (um2)
     - Kit cell
     - Kit sites
     - Kit area (um2)
   * - hcg_inv_1
     - 3
     - 7.038
     - sky130_fd_sc_hd__inv_1
     - 3
     - 3.754
   * - hcg_buf_8
     - 9
     - 21.114
     - sky130_fd_sc_hd__buf_8
     - 12
     - 15.014
   * - hcg_maj3_1
     - 10
     - 23.460
     - sky130_fd_sc_hd__maj3_1
     - 8
     - 10.010
   * - hcg_maj3_4
     - 12
     - 28.152
     - sky130_fd_sc_hd__maj3_4
     - 11
     - 13.763
   * - hcg_tap_1
     - 1
     - 2.346
     - sky130_fd_sc_hd__tapvpwrvgnd_1
     - 1
     - 1.251

MAJ3 X1 is two sites wider than the kit's: one site for the cut before the output inverter and one for the cell margins. hcg_buf_8 is narrower because its fingers use the taller rows.

The DICE latch
--------------

The latch hcg_dlxtp_1 (``generator/topology/dlxtp.tcl``, described in the latch's own document) is 26 transistors with a pull-down write stack on each storage node, drawn in 23 sites (10.58 um, 53.958 um2, against 12 sites and 15.014 um2 for the kit's dlxtp_1). It passes drc, abutment, lvs, pex, lef and original in ``signoff run signoff/hcg.toml``, and the 16 pair rows of its table stand at least 1.38 um apart, as the placer checks and ``checks/pairs.py`` measures on the GDS.

Its nfet row is one run of diffusion for the four write stacks, the four core nfets and MNDC, since a node's stack and its core nfet share the node's column and each strip shares its VGND ends with the next. That needs every device of the run at one width, so the core nfets take the stack's width (a cut costs two sites, and six runs would take 29 sites). The nfets stand near the gap and the pfets at their rail, and each core pfet stands over the core nfet with the same gate. The stacks' middle nodes w0 to w3 and the guard gate's s1 and t1 have no contact, so they carry their labels on their diffusion. The order was picked from 114 trials of orders, alignments and widths, 45 of which routed, by the extracted wiring capacitance of the storage nodes, da and dc.

Gate contacts
-------------

A gate contact is offered only on the gap side of each device that its group feeds. A latch drawn with its nfets near the gap once routed GATE to contacts below three clock nfets, where nothing joined the pad to the gate, and LVS of the extraction found the open. ``tests/tcl/place.test`` now requires every contact offered in the latch, at each alignment, and in the combinational cells to reach each gate of its group through poly.

Limits
------

- A NAND2 stack (``tests/cases/topology/nand2.tcl``) routes at X1 but not at X2 or X3. Two parallel pfets of two fingers each cannot follow the nfet stack's mirror order, so most gate columns are cut in the gap. Both are listed misses in ``tests/tcl/misses.test``.
- Devices against the gap that share neighbouring gate columns with different nets cannot be routed, since only tracks 6 and 7 can hold their contacts (``tests/cases/topology/nand2_gap.tcl``, which the generator refuses by naming a net).
- Channel length is fixed at 0.15 um. The 0.46 um column pitch draws gates up to 0.19 um long (licon.11 in a standard cell), so the sizing's length must stay below that.
