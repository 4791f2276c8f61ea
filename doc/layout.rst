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
     - the NW.b1 gaps on both sides of the island hold NMOS devices, NW.d from every NWell, or NW.d1 in a column
       that holds thick oxide
   * - ThickGateOx
     - one rectangle around the sg13_hv_nmos devices of a cell, TGO.a beyond their Activ and TGO.c beyond their
       gates
   * - VBIAS pin
     - Metal2, 0.20 um wide, centred at x = 2.40 um, full cell height, over the island
   * - Signal pins
     - Metal1, centred on the 0.42 um y grid

Placement
---------

The cell has four columns from left to right: the left PWell gap, the island, the right PWell gap and, where a PMOS has
bulk VDD, the right edge well. Each column has two tiers, below and above the VDD rail. The devices of one column and
tier form a strip, placed side by side in that order and stacked against the VDD rail. A tier may hold a second,
outer strip (``upper.outer``), which is stacked against the first on the side away from the rail, and a PWell column
may hold a strip under the rail (``right.rail``, see below).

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
   * - NMOS, sg13_lv_nmos or sg13_hv_nmos
     - left or right gap, as the topology says (``left.lower``, ``right.rail`` and so on)

A PMOS takes the well of the bulk net that the topology and the schematic give it, and its ``place`` names only the
tier. The topology reader refuses a PMOS with bulk VDD whose source or drain can follow a bus pin or VBIAS once VDD is
lost: the bus pins, VBIAS, and every net that a PMOS gated by VDD joins to one of them. In the driver these are Z, GP
(through MPK) and K (through MKP), so MP, MPK, MTP and MKP are island-only. PS is not among them, because MP is gated
by GP and not by VDD, so MPS may sit in the edge well.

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

The PWell gaps are 1.80 um wide, which leaves 1.18 um of Activ between the NW.d spacings. A strip that is longer than
that is drawn with horizontal gates, so that its fingers stack up the column with shared diffusion, and the right gap
widens only where even the horizontal strip is too wide. This is also how long channels are drawn: MD of the bias
cell (L = 2 um) is a 0.30 um wide stack 2.68 um tall, where a vertical finger would need 2.68 um of gap. The left
column holds one vertical-gate finger per tier or a horizontal stack, because the VBIAS pin at x = 2.30 to 2.50 um
must lie over the island. A left strip that would move the island past x = 2.30 um is refused with the VBIAS message.
The gate bars of a horizontal stack reach 0.20 um over the neighbouring well, so the island tie keeps 0.36 um from the
island edges. The poly bar of a stack covers the full length of each gate, so that a long gate keeps its Gat.c endcap
on the bar side as well.

A strip under the rail (``right.rail`` or ``left.rail``) is a horizontal stack centred on the VDD rail, and the lower
and upper strips of its column stack against it. Only a device gated by VDD may sit there, because its gate contact
lies under the rail and joins it, and its gate must be long enough (0.66 um or more) that its source and drain straps
keep M1.e from the rail. MDH of the bias cell uses this, which gives the thick-oxide column room for all four devices.

An outer island strip slides along the island to the x at which it stacks nearest the rail. Where it does not fit in
the tier at all, the inner strip is tried in its other orders and gate bar sides. Where it leaves no room for the full-width island tie above it, the tie is drawn in
the longest stretch beside it that keeps every spacing, with at least two contacts so that its Metal1 meets M1.d.

The island keeps 0.90 um, half of NW.b1, from the top and bottom cell edges, so the islands of two ipso cells
stacked on different VBIAS nets keep NW.b1 in either flip. It stays narrower than 2.99 um, because the kit's deck
draws an implied nBuLay under wider NWell and then applies NBL.c and NBL.d between islands. The island tie sits at the
top of the island, which leaves a Metal1 channel above the upper strip.

Thick oxide
-----------

Every sg13_hv_nmos of a cell sits in one PWell column. The topology reader refuses thick oxide in two columns, and the
placer refuses a thick and a thin device in one strip. Its gate must be at least Gat.a3 long. The generator draws one ThickGateOx
rectangle around all of them, across the tiers and the rail, so the region is never split into pieces that would
need TGO.e between them. The values below are read from the kit's KLayout deck and checked against its rule file by
the rules crate's tests.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Rule
     - Value (um)
     - Use
   * - TGO.a
     - 0.27
     - ThickGateOx beyond the thick-oxide Activ
   * - TGO.c
     - 0.34
     - ThickGateOx beyond the thick-oxide gates, which sets the region's sides for horizontal gates
   * - TGO.b, TGO.d
     - 0.27, 0.34
     - from the region to thin-oxide Activ (the substrate ties too) and to thin-oxide gates
   * - TGO.f
     - 0.86
     - least width of the region
   * - NW.d1
     - 0.62
     - NWell to thick-oxide N+ Activ, the margin of a thick-oxide column on both sides
   * - pSD.j1
     - 0.40
     - pSD to a thick-oxide gate, with TGO.b and TGO.a to the tie the floor of a thick-oxide strip
   * - Gat.a3
     - 0.45
     - least gate length of sg13_hv_nmos

A thin-oxide device placed nearer the region than TGO.b (its Activ) or TGO.d (its gate) is refused with a message
that names the device and the distance, and the combination is listed as not drawn. Magic extracts the devices
inside the region as sg13_hv_nmos, which ``signoff extract`` and the lvs check show.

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
     - island, lower
     - VDD to VBIAS, gate GB, bulk VBIAS
   * - MK
     - sg13_lv_pmos
     - 0.5 / 0.13
     - island, upper
     - VBIAS to GB, gate PG, bulk VBIAS
   * - MKN
     - sg13_hv_nmos
     - 0.3 / 0.45
     - right, lower
     - GB to VSS, gate PG
   * - MGP
     - sg13_lv_pmos
     - 0.3 / 0.13
     - edge well, lower
     - VDD to PG, gate PB, bulk VDD
   * - MGN
     - sg13_hv_nmos
     - 0.3 / 0.45
     - right, lower
     - PG to VSS, gate PB
   * - MDU
     - sg13_lv_pmos
     - 2.0 / 0.13, two fingers
     - edge well, upper
     - VDD to PB, gate VDD, bulk VDD
   * - MDL
     - sg13_lv_pmos
     - 2.0 / 0.13, two fingers
     - edge well, lower
     - VDD to PB, gate VDD, bulk VDD
   * - MDH
     - sg13_hv_nmos
     - 0.3 / 1.0
     - right, under the rail
     - PB to GS, gate VDD
   * - MDD, MDE
     - sg13_lv_nmos
     - 0.3 / 0.13
     - left, upper
     - diodes GS to GT to VSS
   * - MC
     - sg13_hv_nmos
     - 1.0 / 1.0
     - right, upper
     - gate PB, drain and source VSS
   * - MD
     - sg13_lv_nmos
     - 0.3 / 2.0
     - left, lower
     - VDD to VSS, gate GB

The four thick-oxide devices share one ThickGateOx region in the right column. MKN and MGN share their VSS diffusion
in the lower strip, MDH sits under the VDD rail with its gate on the rail, and MC is a single finger 1 um wide in the
upper strip. The right gap therefore needs 2.24 um (MC's 1.0 um of Activ and NW.d1 on both sides), against 1.80 um
for thin oxide. Two fingers of 0.5 um for MC would fit the gap's 0.56 um of Activ room, but the column cannot hold the
3.06 um stack that they make. MDU and MDL need two fingers each, because the edge well holds at most 1.30 um of Activ in a
tier.

MDU and MDL together are the 4 um leakage pull-up of PB, split over both tiers of the edge well. Four fingers in the
upper tier alone made the cell 18 sites wide.

The kept option is 17 sites wide (8.16 um, 61.69 um2, two site-rows). From left to right the width is taken by the
kit stub (0.38 um), the left gap (1.80 um), the island with one contacted finger (1.43 um), the thick-oxide right
gap (2.27 um) and the edge well with MDU above and MGP and MDL below (2.28 um). The figures come from the folding
search of ``make layout``, the cell's GDS and ``signoff run`` (ipso_wellbias_1.area_um2).

ipso_ebufn_fs_4
---------------

.. list-table::
   :header-rows: 1
   :widths: 14 20 14 20 32

   * - Device
     - Type
     - W / L (um)
     - Place
     - Connection
   * - MENP
     - sg13_lv_pmos
     - 0.8 / 0.13
     - edge well, lower
     - EN inverter, VDD to EN, gate TE_B, bulk VDD
   * - MENN
     - sg13_lv_nmos
     - 0.5 / 0.13
     - right, upper
     - EN inverter, EN to VSS, gate TE_B
   * - MENK
     - sg13_lv_nmos
     - 0.3 / 1.0
     - left, upper
     - EN clamp, EN to VSS, gate K
   * - MNAP
     - sg13_lv_pmos
     - 0.8 / 0.13
     - edge well, lower
     - ND inverter, VDD to ND, gate A, bulk VDD
   * - MNAN
     - sg13_lv_nmos
     - 1.1 / 0.13
     - right, upper
     - ND inverter, ND to VSS, gate A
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
     - pass gate, ND to GP, gate EN
   * - MTP
     - sg13_lv_pmos
     - 0.8 / 0.13
     - island, upper
     - pass gate, ND to GP, gate K, bulk VBIAS
   * - MKN
     - sg13_lv_nmos
     - 0.3 / 0.13
     - right, lower
     - K to VSS, gate EN
   * - MKP
     - sg13_lv_pmos
     - 0.3 / 0.13
     - island, lower
     - Z to K, gate VDD, bulk VBIAS
   * - MPS
     - sg13_lv_pmos
     - 4.8 / 0.13, four fingers
     - edge well, upper
     - series pull-up, VDD to PS, gate TE_B, bulk VDD
   * - MP
     - sg13_lv_pmos
     - 2.8 / 0.13, two fingers
     - island, lower
     - PS to Z, gate GP, bulk VBIAS
   * - MN
     - sg13_lv_nmos
     - 1.6 / 0.13, two fingers
     - left, lower
     - Z to VSS, gate GN
   * - MPK
     - sg13_lv_pmos
     - 0.8 / 0.13
     - island, upper
     - gate keeper, Z to GP, gate VDD, bulk VBIAS

MP takes two fingers of 1.4 um, and MKP sits beside it in the lower island strip. The upper strip holds MTP and MPK
with their shared GP diffusion, so the island is 2.48 um wide. MNAP sits in the edge well with bulk VDD, which the
topology reader allows because ND is joined to GP only through the pass gate and never follows a bus pin. MPS fills
the upper tier of the edge well with four fingers of 1.2 um, and MENP shares its VDD diffusion with the NOR pull-ups
and MNAP in the lower tier. MN (two fingers of 0.8 um) and MENK (a horizontal stack) sit in the left column.

The kept combination is 21 sites wide (10.08 um, 76.20 um2, two site-rows), 2.80 times the area of sg13g2_ebufn_4.
The columns take the kit stub (0.38 um), the left gap (1.80 um), the island (2.48 um), the right gap (2.15 um) and
the edge well (3.27 um). The driver with the NAND pre-driver and MP at 4.8 um was 22 sites wide: its island was 2.96 um,
with MP in three fingers and MKP in an outer strip, and its router took one more site in the right gap. The figures
come from the folding search of ``make layout``, the cell's GDS and ``signoff run`` (ipso_ebufn_fs_4.area_um2).
