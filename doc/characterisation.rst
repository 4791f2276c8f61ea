Characterisation
================

Every Liberty figure of the library comes from ngspice on the netlist that ``signoff extract`` writes from the
generated GDS, with the kit's PSP models of the corner (``cornerMOSlv.lib``, sections mos_tt, mos_ss and mos_ff).
``make characterise`` runs the extraction, then ``charz`` (crates/charz) for the three corners of the
specification, then ``views`` (crates/views), which writes the Verilog models from the typical Liberty file. The
built files land in build/lib and build/verilog, and ``make update`` copies them with the LEF into lib/, verilog/
and lef/. signoff's rebuilt check holds the committed files to the ones CI builds.

========================== ======= ======= ===========
Library                    Process VDD     Temperature
========================== ======= ======= ===========
ipso_rail_tt_1p20V_25C     tt      1.20 V  25 C
ipso_rail_ss_1p08V_125C    ss      1.08 V  125 C
ipso_rail_ff_1p32V_m40C    ff      1.32 V  -40 C
========================== ======= ======= ===========

``make characterise`` also writes kit_sg13g2_tt_1p20V_25C, which holds the kit's sg13g2_ebufn_4, sg13g2_ebufn_2
and sg13g2_einvn_2 characterised in the same way at tt only, for the comparison under Results. signoff's rebuilt
check holds it to the build as well, but it is no corner file of the library and its liberty check does not read it.

Runs
----

The function of each output is kept by hand in cells/NAME/liberty.toml, in Liberty's syntax, and the pins come
from the schematic's ``.subckt`` line. VDD, VSS and VBIAS are pg_pins (VBIAS with pg_type nwell), held at VDD, 0 V
and VDD in every run. From the function, charz finds every transient that switches one input in one state of the
others and moves an output (combinational), turns it on (three_state_enable) or releases it (three_state_disable).
For ipso_ebufn_fs_4 these are six cases:

========== =========== =================== ==================
Input      Other input Arc                 Liberty table
========== =========== =================== ==================
A rises    TE_B = 0    combinational       cell_rise
A falls    TE_B = 0    combinational       cell_fall
TE_B falls A = 1       three_state_enable  cell_rise (Z to 1)
TE_B falls A = 0       three_state_enable  cell_fall (Z to 0)
TE_B rises A = 0       three_state_disable cell_rise (0 to Z)
TE_B rises A = 1       three_state_disable cell_fall (1 to Z)
========== =========== =================== ==================

One ngspice run covers every case of a cell at one point of the kit's 7 by 7 index (input slew 18.6 ps to
2.507 ns, 1 fF to 300 fF on Z), each case as a transient of its own. One more run per cell and corner measures pin
capacitance and leakage. For the two cells this makes 51 runs per corner, 153 in all, and the three kit cells add
150 runs at tt. Each run is single-threaded in its own folder under build/charz, and ``--jobs`` sets how many run
at once. A run that ngspice voids, or a log that lacks any measure or holds an unparsed one, stops charz before any
file is written. Where several states of the other inputs move an output the same way, the table takes the state
with the greatest delay, and its slew and energy with it.

The kit's cells are characterised by ``charz --kit``, which reads each function from kit/NAME/liberty.toml (kept by
hand as in the kit's Liberty), the pins from the kit's sg13g2_stdcell.spice and the area from the kit's LEF. Their
only pg_pins are VDD and VSS. The decks keep the VBIAS source, which is connected to nothing there and so delivers
no charge. A name that the kit's SPICE does not hold, or a kit cell without a function file, stops charz before any
run.

Definitions
-----------

The input is a straight ramp over the whole swing, in slew / 0.6, so that its 20 to 80% time is the index slew.
Delays run from 50% of the input to 50% of the output, and slews from 20 to 80% of the output. The load index of
an output is the capacitor on it plus the output's own capacitance for the edge of the table: rise_capacitance in the
tables where Z rises (cell_rise, rise_transition, rise_power) and fall_capacitance where it falls, as in the kit's
Liberty. STA adds the driving pin's own capacitance to the capacitance of its net, so a net with 39 fF of wiring and
loads is looked up where the table holds the transient with 39 fF on Z. STA adds the low end of a capacitance range
in a min analysis and the high end in a max analysis, so Z's rise and fall ranges hold the one value that the index
holds.

============================ =======================================================================================
Figure                       How it is taken
============================ =======================================================================================
enable delay and slew        Z is held at the other rail through 1 mS until 40 ps before the input edge, then
                             released.
disable delay                Z is held at VDD / 2 through 1 S, and the delay ends where the driver's current into it
                             has fallen to 10% of its value before the edge. The hold makes the figure independent of
                             the load, as in the kit's tables.
disable transition           the time from 80% to 20% of that current
internal energy              charge from VDD and VBIAS over the transient, times VDD, less leakage (the mean of the
                             supply currents at the start and the end) and less C V\ :sup:`2` of the load where Z rises.
                             Enable arcs carry the energy of TE_B, and disable arcs carry none.
pin capacitance              charge over swing of a 100 ps ramp, for both edges and every state of the other inputs.
                             Z is measured with the driver off (TE_B = 1), driven through 10 mS. Each edge's figure is
                             the mean over the states, and an input's range spans them.
leakage                      an operating point in every input state, summing the power that every source delivers.
                             cell_leakage_power is the mean of the states.
max_capacitance              the least last index of the output's tables, 300 fF plus the smaller of Z's rise and
                             fall capacitance, so that STA never reads beyond a table
min_capacitance              the greatest first index, 1 fF plus the larger of the two
============================ =======================================================================================

signoff's arcs check simulates each delay and slew table with the index value itself on Z, so it reads the tables
of Z fast by Z's own capacitance, and its delay and slew items of ipso_ebufn_fs_4 stand open in signoff/pending as a
shortfall of the tool. crates/charz/tests/opensta_dcalc.rs stands in for them. It runs OpenSTA's report_dcalc in a
max and a min analysis on a net that the cell drives with 39 fF of external load and 18.6 ps ramps, and compares
the delay and slew of A to Z and of the TE_B enable, both edges, with transients of the extracted cell at the same
load (tests/cases/charz/dcalc.sp and dcalc_enable.sp), within 5% or 2 ps at tt, ss and ff. With sg13g2_ebufn_4, the
kit's published Liberty and its extraction, the same comparison of the A to Z delays is the control. In the cargo test
run on commit 7ea4063 every figure of ours agreed within 0.1%. The control agreed at tt and ss (0.9 to 4.6% above the
transient) but not at ff (5.2 and 7.1% above), and the kit's slews lay 4.7 to 6.7% above the transients, so both
stay as listed misses. tests/cases/charz/dcalc_external_index.lib holds the typical tables indexed by the capacitor
on Z alone, and the comparison must miss on it.

The disable figures are the only timing that signoff does not simulate at all. crates/charz/tests/second_simulation.rs
compares both at one index point with a deck of its own (tests/cases/charz/disable.sp), which holds Z with an ideal
source, and the 0 to Z and 1 to Z delays differ by 51% there on the schematic (37.1 and 24.6 ps at its index point),
so a swapped edge fails it. The Z capacitance of the state with A low, where GP sits at VDD and MP is off, is compared
with a hand sum of the junction, overlap and fringe charges of the devices on Z and the wiring capacitances to Z
(crates/views/tests/z_capacitance.rs). That state is the least of the states that charz measures. The Liberty gives
only their mean, so the test runs charz's capacitance deck on the extraction itself, and also holds the Liberty's rise
and fall capacitance to the means of the states. With A high, MP is on and joins PS to Z, which raises the mean over
the states (the ``capacitance`` attribute, 27% above the hand figure) and has no hand figure. The comparison with the
mean stays as a listed miss. The test reads those devices, their geometry and the wiring from the extraction of the
current layout (build/extracted/ipso_ebufn_fs_4.spice), so ``make test`` builds the layout and runs ``signoff
extract`` first, and a net on Z without a voltage in tests/cases/charz/z_node.toml stops it.

Verilog
-------

``views`` writes verilog/NAME.v with the function as a continuous assignment (``assign Z = (TE_B) ? 1'bz : (A);``)
and a specify block. Each path delay is the cell_rise or cell_fall table of the typical library at input slew
18.6 ps and 39 fF of external load, read at 39 fF plus the output's own capacitance of that edge. A three-state path
gives six delays in the order 01, 10, 0z, z1, 1z, z0, where z1 and z0 are the enable tables, 0z and 1z the disable
tables, and 01 and 10 repeat the enable tables.

Results
-------

The figures below are at tt, input slew 18.6 ps and 39 fF of external load, from the Liberty files that the CI run
of .ci/run on a clean clone of commit 7ea4063 built, whose rebuilt check found them equal to the committed ones. Our
cell is read from lib/ipso_rail_tt_1p20V_25C.lib and the kit's cells from lib/kit_sg13g2_tt_1p20V_25C.lib. Both come
from the same decks and definitions on the netlists that ``signoff extract`` writes, so the charz columns stand on
the same footing. The kit's published sg13g2_stdcell_typ_1p20V_25C.lib comes from another characteriser and is kept
as a further column. Every column is read as STA reads it, at an index of 39 fF plus the output's own capacitance of
that edge, interpolated linearly between the two nearest index points. For the published sg13g2_ebufn_4 that is
47.8 fF where Z rises and 53.5 fF where it falls.

============================== ================ ================ =================
Figure                         ipso_ebufn_fs_4, sg13g2_ebufn_4,  sg13g2_ebufn_4,
                               charz            charz            published
============================== ================ ================ =================
A to Z, Z rising               143.1 ps         129.2 ps         133.0 ps
A to Z, Z falling              136.0 ps         125.8 ps         131.5 ps
A to Z, rise plus fall energy  43.7 fJ          36.1 fJ          35.5 fJ
TE_B to Z enable, Z rising     126.7 ps         86.7 ps          91.2 ps
TE_B to Z enable, Z falling    136.6 ps         110.0 ps         147.5 ps
TE_B to Z disable, 0 to Z      41.3 ps          48.0 ps          53.1 ps
TE_B to Z disable, 1 to Z      30.2 ps          23.6 ps          28.8 ps
Z pin capacitance              7.90 fF          10.5 fF          11.7 fF
leakage, mean of the states    386 pW           346 pW           376 pW
============================== ================ ================ =================

The drawn driver pays for closing the back-feed windows with a little delay. On the same footing its A to Z rise is
11% and its fall 8% longer than sg13g2_ebufn_4's, and its A to Z energy is 21% higher. Its pull-up is MPS in series
with MP, 2.8 um against the kit's 4.48 um data PMOS, which bus_push limits (see the Specification, section Live
edges). The enable with Z rising is 1.46 times the kit's. MPS turns on with TE_B itself, and PS then rises at once
and couples MP's gate up by about 0.3 V, because while the driver is disabled only MTP, whose gate K floats, holds GP
at ND. MP regains its full drive once EN has risen and MTN turns on (charz deck at 39 fF, tt). The 0 to Z disable is 14%
shorter and the 1 to Z disable 28% longer than the kit's. The published disable figures follow the other
characteriser's own definition, which its Liberty file does not state. The published Z capacitance is the mean
of 8.8 fF rising and 14.5 fF falling, where charz finds 10.5 fF on both edges with the driver off.

sg13g2_ebufn_2, which the power-down benches set beside ours, and sg13g2_einvn_2, the kit cell that ipso_einvn_fs_2
will be compared with, are compared in the same way.

============================== ================ ================ ================ ================
Figure                         sg13g2_ebufn_2,  sg13g2_ebufn_2,  sg13g2_einvn_2,  sg13g2_einvn_2,
                               charz            published        charz            published
============================== ================ ================ ================ ================
A to Z, Z rising               170.8 ps         177.5 ps         136.9 ps         142.0 ps
A to Z, Z falling              143.1 ps         152.9 ps         100.0 ps         106.2 ps
A to Z, rise plus fall energy  19.7 fJ          19.2 fJ          7.1 fJ           7.4 fJ
TE_B to Z enable, Z rising     140.3 ps         145.0 ps         136.9 ps         143.4 ps
TE_B to Z enable, Z falling    133.5 ps         200.5 ps         140.6 ps         not published
TE_B to Z disable, 0 to Z      40.9 ps          46.1 ps          47.3 ps          50.3 ps
TE_B to Z disable, 1 to Z      22.2 ps          27.6 ps          22.6 ps          not published
Z pin capacitance              5.19 fF          5.95 fF          5.34 fF          6.00 fF
leakage, mean of the states    217 pW           236 pW           147 pW           240 pW
============================== ================ ================ ================ ================

The published sg13g2_einvn_2 has only the tables where Z rises for its enable and disable arcs
(three_state_enable_rise and three_state_disable_rise), and gives leakage only in the two enabled states. The charz
mean of those two states is 219 pW. Its charz fall_power from A is slightly negative (-0.67 fJ), because over that
transient VDD takes back 0.56 fC more than it delivers. The row gives the sum of both edges.

Input passive power (the energy of an input edge that moves no output) is not written yet, and neither is the
energy of the disable arcs.
