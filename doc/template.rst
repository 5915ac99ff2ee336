The hcg15t template
===================

Every hcg15t cell is drawn on one template, so that any two cells abut in every flip and a row of them routes like any other standard-cell row. The template is 15 met1 tracks tall. Its numbers live in ``generator/template.tcl`` and nowhere else, and the generator reads them from there.

The cell is split by one n-well edge. The nfets sit in the lower half and the pfets in the upper half, each against the gap between the rows, near it, or at its rail, as the cell's table says. The gap holds the gate contacts, the li1 that joins the rows and the li1 pins. Gates stand on site centres, and the diffusion contacts between them stand on site edges, so one contacted gate takes exactly one site. How a table becomes a layout is in ``doc/generator.rst``.

.. figure:: ../build/doc/hcg_inv_1_tap.png
   :width: 40%

   hcg_tap_1 (left) beside hcg_inv_1, drawn from the built GDS by KLayout. ``make picture`` writes this file to ``build/doc/hcg_inv_1_tap.png``. It is not committed.

Numbers
-------

All values are in um. The origin is the lower left corner of the cell.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Why
   * - Site ``hcg15t``
     - 0.46 by 5.10, CLASS CORE, SYMMETRY Y
     - 15 tracks of 0.34
   * - Horizontal met1 tracks
     - y = 0.17 + 0.34 k, k = 0 to 14
     - tracks 0 and 14 lie under the rails, so 13 are free
   * - Vertical li1 and met2 tracks
     - x = 0.23 + 0.46 k
     - site centres
   * - Rails
     - met1 0.48 wide, centred on y = 0 (VGND) and y = 5.10 (VPWR), over li1 0.17 wide, joined by one mcon on every site centre
     -
   * - N-well
     - from y = 2.38 to 0.19 past the top edge, and 0.19 past each side
     - flipped rows merge their wells
   * - Implants (logic cells)
     - nsdm from y = 0 to 2.38, psdm from 2.38 to 5.10, across the whole width
     - set by the properties MASKHINTS_NSDM and MASKHINTS_PSDM
   * - areaid.standardc (81/4)
     - the whole outline
     - Magic writes it over FIXED_BBOX for cells with ``scnfet`` or ``scpfet``, and for the tap from MASKHINTS_STDCELL
   * - Gates
     - on site centres, L = 0.15, poly 0.13 past the diffusion
     - one site per contacted gate
   * - Diffusion contacts
     - on site edges, the first on the edge at 0.46, the last 0.46 from the right edge
     - the diffusion then ends 0.335 inside the cell, and li1 never stands on the cell edge
   * - Cell width
     - 0.46 (contact columns + 1)
     - an inverter X1 is three sites, X4 (three fingers) is five
   * - nfet diffusion
     - at most 1.60 wide; from y = 0.235 up (rail), up to 1.595 (near) or up to 1.835 (gap)
     - 0.235 keeps the diffusion 0.135 and the poly end 0.105 from the edge; 1.595 leaves a gate contact on track 5
   * - pfet diffusion
     - at most 1.70 wide; from y = 4.865 down (rail), from 3.21 up (near) or from 3.165 up (gap)
     - the same margins at the top edge; 3.21 leaves a gate contact on track 8, and 1.70 keeps track 8 free of drain li1 (finding R14)
   * - Least width
     - 0.42 for nfet and pfet
     - no nfet_01v8 model bin below 0.42 (finding R0)
   * - Contacts in a finger
     - 0.17 cuts at a 0.34 pitch, centred in the finger, at least 0.06 from its ends and with the li1 strap of a drain 0.17 clear of the li1 rail
     - the strap ends 0.08 past its last cut, or at the edge of the routing node it reaches into
   * - Gate contact
     - polycont on a poly pad of 0.27 by 0.33 at a track height, with an li1 pad of 0.33 by 0.17
     - 0.19 from ndiff and 0.235 from pdiff; 0.42 in y from another net's contact on a neighbouring centre (finding R15)
   * - Routing
     - li1 on site edges and centres at track heights, met1 0.14 wide on tracks 1 to 5 and 8 to 13, landings 0.29 by 0.23
     - tracks 6 and 7 are left to the block router
   * - Pins
     - li1, from y = 2.125 to 2.635, over a site centre
     - reached from met1 tracks 6 and 7, with no mcon of the cell on tracks 5 or 8 beside them
   * - Node pairs
     - ``node_separation`` 1.38, edge to edge in the plane
     - the drains of a sensitive pair of storage nodes (finding R13)

Devices are painted as Magic's standard-cell types ``scnfet`` and ``scpfet`` (``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8``), which the tech file locks, so the generator runs ``tech unlock *`` first. Only these two devices are used. Wider devices are folded into equal fingers on the 5 nm grid, and the nfet and pfet of one inverting stage fold into the same number of fingers, so that each gate column carries one finger of each. A device whose fingers would fall below 0.42 um at that count stops the generator, which reports that the drive does not fit the template.

The n-well edge and the nfet finger limit are the plan's values. The pfet finger limit came down from 1.90 to 1.70 um with the router (finding R14). The five cells of this release pass DRC and abutment with them.

The tap
-------

hcg_tap_1 is one site wide. It holds a substrate tap to VGND below the well edge and an n-well tap to VPWR above it, each 0.19 wide, so that two taps side by side keep the 0.27 tap spacing. Its implants are the reverse of a logic cell's in the middle of the cell: psdm from y = 0.58 to 2.00 and nsdm from 2.76 to 4.52. The 0.38 gaps to 2.38 keep them clear of the same implant in the next cell, which fills its half up to the well edge. Along each rail edge the tap keeps a band 0.58 tall of the row's own implant (nsdm from 0 to 0.58, psdm from 4.52 to 5.10, each above the implants' least area on its own), and its tap diffusions stop 0.13 short of the bands (0.71 to 1.875 and 2.885 to 4.39, with three and four contacts against four and five before). Without the bands, a tap placed diagonally next to a tap in the neighbouring row met it at one corner point, nsdm to nsdm and psdm to psdm, which breaks the 0.38 width and spacing of both implants; sign-off's abutment array found this once the latch became 32 sites wide.

As in the kit's ``tapvpwrvgnd_1``, the tap has only VPWR and VGND as ports, because its wells are tied inside the cell. Every other cell has VPWR, VGND, VPB and VNB, with VPB labelled on the n-well and VNB on the p-well.

How it was checked
------------------

``signoff run signoff/hcg.toml`` passes the checks drc, abutment, lvs, pex, lef and original for hcg_inv_1, hcg_tap_1, hcg_buf_8, hcg_maj3_1 and hcg_maj3_4. ``signoff run signoff/generate.toml`` runs the same drawn checks on hcg_inv_4, hcg_buf_2, hcg_maj3_8 and the finger-limit case ``limits_1``, which are not in the library. Both run in ``make check``. A pytest case requires areaid.standardc to equal the outline in every built GDS, and ``make check`` repeats that on the build itself.
