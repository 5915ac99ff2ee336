The hcg15t template
===================

Every hcg15t cell is drawn on one template, so that any two cells abut in every flip and a row of them routes like any other standard-cell row. The template is 15 met1 tracks tall. Its numbers live in ``generator/template.tcl`` and nowhere else, and the generator reads them from there.

The cell is split by one n-well edge. The nfets sit in the lower half, pulled down towards the VGND rail, and the pfets in the upper half, pushed up towards VPWR. Between the two rows of devices lies a gap that holds the gate contacts, the li1 joins and the li1 pins. Gates stand on site centres, and the diffusion contacts between them stand on site edges, so one contacted gate takes exactly one site.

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
     - x = 0.69 + 0.46 i, L = 0.15, poly 0.13 past the diffusion
     - one site per contacted gate
   * - Diffusion contacts
     - first at x = 0.26, then on site edges, last 0.26 from the right edge
     - the diffusion then ends 0.135 from the cell edge, half the 0.27 diffusion spacing
   * - Cell width
     - 0.46 (fingers + 2)
     - an inverter X1 is three sites, X4 (three fingers) is five
   * - nfet diffusion
     - from y = 0.235 up, at most 1.60 wide
     - 0.235 keeps the diffusion 0.135 and the poly end 0.105 from the edge
   * - pfet diffusion
     - from y = 4.865 down, at most 1.90 wide
     - the same margins at the top edge
   * - Least width
     - 0.42 for nfet and pfet
     - no nfet_01v8 model bin below 0.42 (finding R0)
   * - Contacts in a finger
     - 0.17 cuts at a 0.34 pitch, centred in the finger, at least 0.10 from its rail end and 0.06 from its gap end
     - a drain strap that ends 0.08 past its last cut stays 0.17 clear of the li1 rail
   * - Gate contact
     - polycont at x = 0.32, y = 2.21, on a poly bar as tall as its pad (0.33)
     - at x = 0.32 its npc is 0.135 from the edge, so a flipped neighbour's npc is 0.27 away
   * - Drain joins
     - li1 at y = 2.55, between the first and the last drain
     -
   * - Pins
     - li1, from y = 2.025 to 2.775, over a site centre
     - reached from met1 tracks 6 and 7

Devices are painted as Magic's standard-cell types ``scnfet`` and ``scpfet`` (``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8``), which the tech file locks, so the generator runs ``tech unlock *`` first. Only these two devices are used. Wider devices are folded into equal fingers on the 5 nm grid, and the nfet and pfet of one gate fold into the same number of fingers, so that each gate column carries one finger of each. A device whose fingers would fall below 0.42 um at that count stops the generator, which reports that the drive does not fit the template.

The n-well edge and the finger limits are the plan's values. The first cells passed DRC and abutment with them, so they were kept.

The tap
-------

hcg_tap_1 is one site wide. It holds a substrate tap to VGND below the well edge and an n-well tap to VPWR above it, each 0.19 wide, so that two taps side by side keep the 0.27 tap spacing. Its implants are the reverse of a logic cell's: psdm from y = 0 to 2.00 and nsdm from 2.76 to 5.10. The 0.38 gaps to 2.38 keep them clear of the same implant in the next cell, which fills its half up to the well edge.

As in the kit's ``tapvpwrvgnd_1``, the tap has only VPWR and VGND as ports, because its wells are tied inside the cell. Every other cell has VPWR, VGND, VPB and VNB, with VPB labelled on the n-well and VNB on the p-well.

How it was checked
------------------

``signoff run signoff/hcg.toml`` passes the checks drc, abutment, lvs, pex, lef and original for hcg_inv_1 and hcg_tap_1. ``signoff run signoff/generate.toml`` runs the same drawn checks on hcg_inv_4, which is not in the library yet. Both run in ``make check``. A pytest case requires areaid.standardc to equal the outline in every built GDS, and ``make check`` repeats that on the build itself.
