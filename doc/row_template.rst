keel_hv row template
====================

Every keel_hv cell is drawn on one row of thick-oxide devices (sg13_hv_nmos and sg13_hv_pmos). The row is 13 Metal1 tracks high and the site is one Metal2 pitch wide. The rails lie on the first and last Metal1 track, and the cell's signal pins reach the Metal2 tracks. Every dimension below lives once in keel/template.py (layer numbers in keel/layers.py), and tests/test_template.py holds each one to its rule.

Rule names and values are taken from the kit's rule tables in $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/docs/ (main_rules.md and extra_rules.md). Three rules are missing from those tables and are cited from the kit's SG13G2 Layout Rules with their section: Act.c (5.5), and NW.c1 and Cnt.c inside DigiBnd (8.1).

Template
--------

.. list-table::
   :header-rows: 1
   :widths: 20 35 45

   * - item
     - value
     - rule or reason
   * - row height
     - 5.46 um, 13 Metal1 tracks of 0.42 um
     - Metal1 PITCH 0.42 OFFSET 0 in the kit's technology LEF
   * - site
     - keel_hv_site, 0.48 x 5.46 um
     - one Metal2 pitch (PITCH 0.48 in the technology LEF) by the row height
   * - Metal1 tracks
     - y = 0.42k um
     - technology LEF, so both rails are on tracks (k = 0 and 13)
   * - Metal2 tracks
     - x = 0.24 + 0.48k um
     - centred in each site
   * - rails
     - VSS and VDD on Metal1, 0.44 um wide, centred on the bottom and top edges
     - the rail width of the kit's sg13g2_stdcell, so pdngen can follow them
   * - NMOS band
     - Activ from y = 0.36 to 1.56 um, so W_n is at most 1.20 um
     - top edge 0.40 um below pSD (pSD.j1, 0.40). The bottom edge leaves the gate end cap (Gat.c, 0.18) 0.18 um inside the cell, so the poly of a mirrored row keeps Gat.b (0.18).
   * - PMOS band
     - Activ from y = 2.36 to 5.06 um, so W_p is at most 2.70 um
     - bottom edge 0.40 um inside pSD (pSD.i1, 0.40) and NWell (NW.c1 inside DigiBnd, 0.31)
   * - pSD
     - from y = 1.96 um to 0.20 um past the top edge, cut at the left and right edges
     - pSD.j1 and pSD.i1 (0.40)
   * - NWell
     - from y = 1.96 um to 0.31 um past the top edge, 0.31 um past the left and right edges
     - NW.c1 and NW.d1 inside DigiBnd (0.31, NW.d1.dig in extra_rules.md), also for PMOS Activ at a side edge
   * - ThickGateOx
     - the whole cell and 0.30 um past every edge
     - TGO.a (0.27), also for Activ at a cell edge
   * - DigiBnd (16/0)
     - exactly the cell boundary
     - selects the digital well and contact rules of SG13G2 Layout Rules section 8.1
   * - prBoundary (189/4)
     - the same rectangle as DigiBnd
     - placement outline of the cell
   * - device lengths
     - NMOS 0.45 um, PMOS 0.40 um
     - Gat.a3 (0.45), Gat.a4 (0.40)
   * - gates in a stack
     - 0.30 um apart, the Activ width step 0.23 um past the wider gate and 0.07 um short of the narrower one
     - Act.c (0.23) and Gat.d (0.07). The gap is also above Gat.b1 (0.25).
   * - narrowest device
     - 0.30 um
     - one contact row as the layout draws it, Cont (Cnt.a, 0.16) with 0.07 um of Activ on each side. The rules alone (Cnt.c.digibnd, 0.05) would allow 0.26 um, but the drawing cannot contact that.
   * - alpha_min
     - (0.30 / W_0)^(1/n) for an n+1 high stack
     - keeps the device at the output at 0.30 um (0.500 for keel_hv_nand3_1, W_0 = 1.20 um, n = 2)
   * - signal pins
     - Metal1, each covering a Metal2 track and at least two Metal1 tracks
     - router access from Metal2
   * - wells of a lone cell
     - NWell text VDD on 31/2 (NWell.pin), substrate text VSS on 40/25 (Substrate.text)
     - names the well and the substrate for LVS of a cell with no tap. Magic reads 31/2 labels as ports.
   * - taps
     - keel_hv_tap_1 in every row, taps at most 36 um apart
     - LU.a and LU.b (20 um)
   * - grid
     - 5 nm, device widths rounded to 5 nm
     - MANUFACTURINGGRID 0.005 in the technology LEF, OffGrid rules
   * - implants at the side edges
     - pSD stops at the left and right cell edges
     - a pSD overhang would land on the next cell's ntap

Tapered stacks
--------------

Device i of a chain, counted from the rail, has width W_i = alpha^i W_0 rounded to 5 nm, so the narrowest device sits at the output. The rail is VSS for the NAND chains and VDD for the NOR chain. Each chain keeps its own alpha in keel/stack.py. The keeper stacks of keel_hv_dff_1 are drawn the same way, two gates on one Activ strip with no contact between them, but at alpha = 1 and 0.30 um, the narrowest contacted width.

The 0.23 um Activ extension past the wider gate (Act.c) moves the width step away from the midpoint between gates. The capacitance model of "Channel Width Tapering of Serially Connected MOSFET's with Emphasis on Power Dissipation" (Section V.A) assumes the step at the midpoint, so the taper study recomputes the node capacitances of equations (3) and (4) for this geometry.

Routing tracks
--------------

The kit's technology LEF gives Metal2 OFFSET 0, and the ihp-sg13g2 platform of OpenROAD-flow-scripts ($FLOW_HOME/platforms/ihp-sg13g2/make_tracks.tcl) puts Metal1 on a 0.48 um pitch and Metal2 on 0.42 um. Neither matches this template, so our own platform must set the tracks to the positions in the table.
