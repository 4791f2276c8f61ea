Cell layout
===========

Every ipso cell is drawn by ``cellgen`` on the double-height site ``ipso_dbl`` (0.48 by 7.56 um). The bottom half is a
kit row in R0 and the top half a kit row in MX, so the cell abuts sg13g2_stdcell cells in either row and may itself be
flipped about X. The VDD NWell of the kit rows ends in a stub at each side edge, and the PMOS devices whose bulk is VBIAS
sit in an NWell island in the middle of the cell, tapped only to VBIAS.

Frame
-----

The generator reads the edge and tie profile from the kit's sg13g2_fill_1 cell in the kit's GDS each time it runs, and
draws its own rectangles to that profile. Values below are for the kit installed here.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Feature
     - Drawn as
   * - Rails
     - Metal1, 0.44 um wide: VSS at y = 0, VDD at y = 3.78 um, VSS at y = 7.56 um, full width
   * - Substrate ties
     - Activ and pSD under both VSS rails, with contacts on the kit's 0.48 um pitch
   * - Edge NWell
     - from the kit's 0.24 um overhang beyond the side edge to 0.38 um inside the cell (NW.a), over the y range of the
       kit's NWell in both rows; it carries no tie and joins the neighbour's well
   * - Edge pSD
     - the kit's PMOS-band pSD, clipped to the same 0.38 um at each side edge
   * - Island
     - NWell at least NW.b1 from both edge stubs, so at least NW.b1 from a neighbour's overhang; one n+ tie to VBIAS
       at the top of the island stack
   * - PWell columns
     - the NW.b1 gaps on both sides of the island hold NMOS devices, NW.d from every NWell
   * - VBIAS pin
     - Metal2, 0.20 um wide, centred at x = 2.40 um, full cell height, over the island
   * - Signal pins
     - Metal1, centred on the 0.42 um y grid

Placement and routing
---------------------

Each device of a topology names its column (left, island or right) and its tier (lower, below the VDD rail, or upper).
Devices are stacked in each column and tier from the VDD rail outward, spaced by the Activ, GatPoly, Cont, Metal1 and
pSD rules. A device is drawn with vertical gates, one contacted diffusion per finger boundary, a Metal1 strap on every
diffusion and one gate contact bar at the end that its gate option names (``in`` faces the VDD rail).

The router joins the straps, gate bars, rails and the VBIAS pin net by net, inner nets first, on a 10 nm grid over
Metal1 and Metal2. It keeps every wire its spacing from other nets, inner Metal1 0.18 um from the side edges and inner
Metal2 off the top and bottom edges, so cells abut and stack. Gaps below the spacing rule between shapes of one net are
filled afterwards.

The folding search lays out every combination of the finger counts, gate sides and diffusion orders that the topology
lists for each device (both gate sides and the source-first order where it lists none), sorts the candidates by width
and routed length, checks the narrowest eight in one run of the kit's KLayout deck (no density rules), and keeps
the narrowest clean one. Each option and its verdict is in the folding report (reports/folding.md).

ipso_wellbias_1
---------------

.. list-table::
   :header-rows: 1
   :widths: 12 22 12 20 34

   * - Device
     - Type
     - W / L (um)
     - Place
     - Connection
   * - MB
     - sg13_lv_pmos
     - 2.0 / 0.13
     - island, lower tier
     - VDD to VBIAS, gate GB, bulk VBIAS
   * - MK
     - sg13_lv_pmos
     - 0.5 / 0.13
     - island, upper tier
     - VBIAS to GB, gate VDD, bulk VBIAS
   * - MKN
     - sg13_lv_nmos
     - 0.5 / 0.13
     - right column, upper tier
     - GB to VSS, gate VDD

The kept option is 13 sites wide (6.24 um, 47.17 um2, two site-rows), which is the floor that the island and its two
NW.b1 gaps set for any cell with an island. GB crosses the VDD rail on Metal2. The figures come from the folding search
of ``make views`` and from ``signoff run`` (ipso_wellbias_1.area_um2), both run by .ci/run.
