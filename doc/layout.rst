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

Placement
---------

The cell has four columns from left to right: the left PWell gap, the island, the right PWell gap and, where a PMOS has
bulk VDD, the right edge well. Each column has two tiers, below and above the VDD rail. The devices of one column and
tier form a strip, placed side by side in that order and stacked against the VDD rail.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Device
     - Column
   * - PMOS, bulk VBIAS
     - island
   * - PMOS, bulk VDD
     - right edge well, widened inward from the kit stub and tied to VDD under the VDD rail, on the kit's tie position,
       so the tie meets a neighbour's
   * - NMOS
     - left or right gap, as the topology says (``left.lower`` and so on)

A PMOS takes the well of the bulk net that the topology and the schematic give it, and its ``place`` names only the
tier. The topology reader refuses a PMOS with bulk VDD whose source or drain can follow a bus pin or VBIAS once VDD is
lost: the bus pins, VBIAS, and every net that a PMOS gated by VDD joins to one of them. In the driver these are Z, GP
(through MPK) and K (through the K PMOS), so MP, MPK, the pass PMOS and the K PMOS are island-only.

Neighbours in a strip that share a source or drain net share that diffusion, as in a NAND's series pair. Other
neighbours are Act.b apart. Every order and diffusion flip of a strip of up to six devices is tried, and a larger strip
is built as a greedy chain from every start. The strips with the most shared diffusions and then the least length are
kept. Among them, and between gate bars toward or away from the rail, the placer takes the one with the least wiring
estimate: the half perimeter of each inner net, and the distance of each supply terminal to its rail. An inner
terminal less than a via pad from a side edge or from the VBIAS pin is charged as a long wire, because it can leave
only on Metal1.

All fingers of a strip have their Activ tops, and so their gate bars, in one line. A finger next to a taller neighbour
across a shared diffusion keeps its gate 0.14 um instead of 0.11 um from the contact, so that the gate stays Gat.d from
the neighbour's Activ below the shorter finger. The narrowest finger is 0.30 um, one contact with Cnt.c on both sides.

The PWell gaps are 1.80 um wide, which leaves 1.18 um of Activ between the NW.d spacings. A right strip that is
longer than that is drawn with horizontal gates, so that its fingers stack up the column with shared diffusion, and the
gap widens only where even the horizontal strip is too wide. The left column holds one vertical-gate finger per tier
or a horizontal stack, because the VBIAS pin at x = 2.30 to 2.50 um must lie over the island. A left strip that would
move the island past x = 2.30 um is refused with the VBIAS message. The gate bars of a horizontal stack reach 0.20 um
over the neighbouring well, so the island tie keeps 0.36 um from the island edges.

The island keeps 0.90 um, half of NW.b1, from the top and bottom cell edges, so the islands of two ipso cells
stacked on different VBIAS nets keep NW.b1 in either flip. It stays narrower than 2.99 um, because the kit's deck
draws an implied nBuLay under wider NWell and then applies NBL.c and NBL.d between islands. The island tie sits at the
top of the island, which leaves a Metal1 channel above the upper strip.

Routing
-------

The router joins the straps, gate bars, rails, signal pins and the VBIAS pin net by net on a 20 nm grid over Metal1
and Metal2. A wire may stand 10 nm out of the shape it reaches, so a strap whose centre falls between grid lines is
reached too. Inner Metal1 keeps 0.18 um from the side edges and inner Metal2 keeps off the top and bottom edges, so
cells abut and stack.

Via pads stand upright: 0.21 by 0.29 um on Metal1 and 0.20 by 0.29 um on Metal2, which is the least enclosure across
and the 0.05 um endcap along y. Vias on neighbouring gates (0.51 um apart) then keep M1.b and Mn.b. A straight hop
between two vias is lengthened until it meets M1.d or Mn.d by itself, and a path that puts two vias of one net closer
than V1.b is searched again with vias kept off the second.

Nets are routed by negotiation. Each round routes every net with the other nets' wiring as a cost rather than a wall,
fixed shapes of other nets always block, and the nodes of every clash cost more in the next round. The routing gives
up after 40 rounds with the count of clashes left. A combination that does not route is placed again with the right
gap one site wider, up to two sites, and the folding report says so. Gaps below the spacing rule between shapes of one
net are bridged afterwards, over both shapes' full width where the other nets leave room and else at least one wire
wide, in up to three passes so that the notch left between two bridges is closed too.

Signal pins are Metal1 pads of 0.21 by 0.29 um that hold a Via1, centred on a Metal2 track in x and on the 0.42 um
grid in y. They are placed before routing, as near as possible to the net's terminals with room for a wire around
them, and the router joins them like any terminal. The LEF pin holds the pad first and then the rest of the net's
Metal1, so no obstruction covers the pin.

Folding search
--------------

The folding options are the finger counts that the topology lists for each device. A cell with more than 64
combinations stops before anything is drawn, with a message that names the count. Every combination is placed, sorted
by width and then by the wiring estimate, and routed in that order until eight are routed. Those are checked in one
run of the kit's KLayout deck (no density rules), side by side in one GDS, and the narrowest clean one is kept. The
folding report (reports/folding.md) has one row per combination.

The deck's runner (run_drc.py) exits 1 on violations and also when one of its two KLayout runs fails, and in the
second case it leaves the main deck's report behind. The search therefore takes a run only when three things agree:
exit 0 with the passed line or exit 1 with the violations block, no other error or traceback in the log, and the
merged report of the main and sg13g2_maximal decks as the only report in the run folder, with markers exactly when
the log says so. Any other run stops cellgen with a message that names the run folder, before the cell's layout or the
folding report is written.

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

ipso_ebufn_fs_4
---------------

.. list-table::
   :header-rows: 1
   :widths: 14 20 12 20 34

   * - Device
     - Type
     - W / L (um)
     - Place
     - Connection
   * - MENP
     - sg13_lv_pmos
     - 0.8 / 0.13
     - edge well, upper
     - EN inverter, VDD to EN, gate TE_B, bulk VDD
   * - MENN
     - sg13_lv_nmos
     - 0.5 / 0.13
     - right, upper
     - EN inverter, EN to VSS, gate TE_B
   * - MNAP, MNEP
     - sg13_lv_pmos
     - 0.8 / 0.13
     - island, upper
     - NAND pull-ups, VDD to ND, gates A and EN, bulk VBIAS
   * - MNAN, MNEN
     - sg13_lv_nmos
     - 1.1 / 0.13
     - right, upper
     - NAND pull-down, ND to NS to VSS, gates A and EN
   * - MRTP, MRAP
     - sg13_lv_pmos
     - 1.2 / 0.13
     - edge well, lower
     - NOR pull-up, VDD to RS to GN, gates TE_B and A, bulk VDD
   * - MRAN, MRTN
     - sg13_lv_nmos
     - 0.5 / 0.13
     - right, lower
     - NOR pull-downs, GN to VSS, gates A and TE_B
   * - MTN
     - sg13_lv_nmos
     - 1.0 / 0.13
     - right, upper
     - pass gate, ND to GP, gate VDD
   * - MTP
     - sg13_lv_pmos
     - 0.8 / 0.13
     - island, upper
     - pass gate, ND to GP, gate K, bulk VBIAS
   * - MKN
     - sg13_lv_nmos
     - 0.3 / 0.13
     - right, lower
     - K to VSS, gate VDD
   * - MKP
     - sg13_lv_pmos
     - 0.3 / 0.13
     - island, lower
     - Z to K, gate VDD, bulk VBIAS
   * - MP
     - sg13_lv_pmos
     - 2.4 / 0.13, two fingers
     - island, lower
     - VDD to Z, gate GP, bulk VBIAS
   * - MN
     - sg13_lv_nmos
     - 1.6 / 0.13
     - right, lower
     - Z to VSS, gate GN
   * - MPK
     - sg13_lv_pmos
     - 0.8 / 0.13
     - island, upper
     - gate keeper, Z to GP, gate VDD, bulk VBIAS

The NAND pull-ups sit in the island with bulk VBIAS, which the architecture allows for the pre-drivers. Their drains
share the ND diffusion with the pass PMOS, and the island then holds four gates in its upper strip. The NOR and EN
inverter pull-ups stay in the VDD edge well. A one-finger MP of 2.4 um does not fit between the island margin and the
VDD rail, so the folding search keeps MP at two fingers of 1.2 um. Every NMOS sits right of the island, so no net has
to cross under the VBIAS pin, and the left gap stays empty.

The kept combination is 19 sites wide (9.12 um, 68.95 um2, two site-rows), 2.53 times the area of sg13g2_ebufn_4.
Against the 13-site floor of a one-finger island, the extra width is taken by the island's four-gate upper strip
(2.96 um of island against 1.43 um), by the right gap widened to hold the 1.6 um MN finger of the horizontal stack
(2.22 um against 1.80 um), and by the edge well that holds the NOR and EN inverter pull-ups (1.74 um against the 0.38
um stub). The island is kept below the 2.99 um at which the kit's deck draws an implied nBuLay, and 0.90 um from the
top and bottom edges. The figures come from the folding search of ``make views`` and from ``signoff run``
(ipso_ebufn_fs_4.area_um2), both run by .ci/run.
