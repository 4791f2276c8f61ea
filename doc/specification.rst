Specification
=============

A bus cell of ipso-rail must behave like a kit cell while its block is powered, and draw almost nothing from the
bus while the block's VDD is at 0 V or floating. The rows below hold the library to the second half of that. Each
row is a ``[[spec]]`` entry that ``signoff run signoff/ipso.toml`` judges on the extracted netlists of the layouts,
at every corner of the specification (tt 1.20 V, ss 1.08 V and ff 1.32 V) and, for the power-down rows, at -40, 25
and 125 C at each corner, because leakage is worst where the kit ships no Liberty (ff at 125 C).

The limits of the first five rows are locked in signoff/ipso.limits.toml. The project adds the rows after them in
signoff/ipso.toml. A row that the design does not meet yet stays in signoff/pending with its measured values.

Rows
----

.. list-table::
   :header-rows: 1
   :widths: 14 24 10 16 36

   * - Row
     - Bench and figure
     - Limit
     - Corners
     - Reason
   * - pd_leak_typ
     - powerdown.pin_leak_na
     - 5 nA
     - tt, 25 C
     - A dead 32-bit bus at 5 nA a pin draws 160 nA, the standby leakage of about 600 powered sg13g2_ebufn_2
       cells and six orders below what one sg13g2_ebufn_2 pin draws in the same bench.
   * - pd_leak_max
     - powerdown.pin_leak_na
     - 2000 nA
     - all, -40 to 125 C
     - Leaves room for the fast hot corner, where the off current of the output PMOS MP dominates.
   * - float_vdd
     - floatpulse.vdd_rise_mv
     - 100 mV
     - all, -40 to 125 C
     - A dead block must stay dead, so a bus that toggles may not lift its rail to where its gates start to
       conduct.
   * - float_out
     - floatpulse.out_rise_mv
     - 100 mV
     - all, -40 to 125 C
     - Another output of the dead block must not disturb its own bus bit. This row catches a missing gate keeper.
   * - bias_block
     - wellbias.vdd_leak_na
     - 100 nA
     - all, -40 to 125 C
     - ipso_wellbias_1 must isolate VBIAS from a dead VDD. A cell without its keeper MK draws 20 to 300 uA here.
   * - pd_leak_mc
     - powerdown.pin_leak_na
     - 5 nA
     - tt, 25 C, each of 30 mismatch samples
     - pd_leak_typ must hold on every die, not only on the nominal one. The pin current is set by MP's off
       current, which moves with its threshold, and the study's driver had 9 of 30 samples above 5 nA.
   * - bias_live
     - wellbias.bias_live_mv
     - 10 mV
     - all, -40 to 125 C
     - Every p+ source in the island that sits at VDD (MP's source PS while MPS is on, and the NAND
       pull-ups) is forward-biased into the well when VBIAS sags below a live VDD. 10 mV keeps them off and
       shows that MB is on, because a bias cell whose detector never trips leaves VBIAS further below VDD at
       eight of the nine points. The power-up case holds a cold detector to the same limit 1 us after the
       ramp.
   * - bias_quiescent_typ
     - wellbias.bias_quiescent_na
     - 10 nA
     - tt, 25 C
     - One bias cell serves a bus column, so its standby may be no more than about that of 30 kit three-state
       buffers, one column's worth.
   * - bias_quiescent
     - wellbias.bias_quiescent_na
     - 2000 nA
     - all, -40 to 125 C
     - The same, with the room of pd_leak_max.
   * - backfeed_typ
     - backfeed.pin_na
     - 10 nA
     - tt, 25 C
     - A rail between 0 V and VDD must cost the bus little more than a rail at 0 V, so that a block whose supply
       decays or drifts is not back-powered.
   * - backfeed
     - backfeed.pin_na
     - 2000 nA
     - all, -40 to 125 C
     - The same, with the room of pd_leak_max.
   * - float_hold
     - floathold.float_hold_mv
     - 100 mV
     - all, -40 to 125 C
     - A floating rail that starts at 0 V must stay near 0 V with the bus held high, however long it is left.
   * - float_removal
     - floatremoval.removal_mv
     - 100 mV
     - all, -40 to 125 C
     - A rail whose supply is removed must fall as it would with the bus low, so the bus must not hold it up.

The backfeed rows limit the pin current, not the current into the rail, because the K generator of the driver can
draw current from the bus to VSS at mid-rail that never reaches the rail but still loads the live driver.

Benches
-------

Every bench is a plain ngspice deck in benches/. signoff supplies the models of the corner, the temperature,
``vdd`` and the extracted cells, including the kit's sg13g2_ebufn_2 and sg13g2_inv_1. The decks that sweep write
their curves with ``wrdata``, and ``benchpost`` (crates/benchpost), run by signoff after the deck, picks the
figures from them. It exits with an error, and so prints no figure, when a file is missing or garbled, a sweep has
no crossing or a transient has not settled. A figure that is honestly below 1 in its row's unit (nA or mV) is
printed in that unit, and its bench lists it in ``as_printed`` so that signoff does not take it for a value that
lost its unit prefix.

The bus is driven at 1.2 V in the locked benches. At ff the live block that drives the bus runs at 1.32 V, so the
powerdown ramp, the wellbias bias and the floatpulse pulses go to 1.2 V or to the corner's VDD, whichever is
higher. At tt and ss that is exactly 1.2 V.

powerdown
    VDD is held at 0 V. ipso_wellbias_1 and every bus cell of the library share one VBIAS, with A and TE_B at 0 V.
    Each bus pin is ramped in turn from 0 V in 10 mV steps (a DC sweep) while the others stay at 0 V.
    ``pin_leak_na`` is the greatest pin current over every ramp, and a comment line names the cell and the pin
    voltage where it occurs. sg13g2_ebufn_2 on the same dead rail gets the same ramp and prints
    ``kit_pin_leak_na``. pd_leak_mc runs the same bench on 30 mismatch samples with fixed seeds at tt, 25 C.

wellbias
    With VDD dead, VDD is held at 0 V and VBIAS is forced to 1.2 V. ``vdd_leak_na`` is the current from VBIAS
    into VDD at the operating point.

    With VDD live at the corner's value, ipso_wellbias_1 feeds the island of one ipso_ebufn_fs_4. Four copies of
    the pair are solved in one operating point, one for each state below, and each prints VDD less VBIAS.

    ============================  ==========  =================  ===========
    Figure                        TE_B        A                  Bus pin
    ============================  ==========  =================  ===========
    ``bias_en_low_mv``            0 V         0 V                0 V
    ``bias_en_high_mv``           0 V         VDD                VDD
    ``bias_dis_low_mv``           VDD         0 V                0 V
    ``bias_dis_high_mv``          VDD         0 V                VDD
    ============================  ==========  =================  ===========

    A fifth copy powers up. VDD ramps from 0 V to the corner's VDD in 1 us, with the bus pin and A at 0 V and
    TE_B held at the corner's VDD by an always-on source, and the run lasts 20 us. ``bias_powerup_mv`` is the
    greatest distance between VDD and VBIAS from 1 us after the ramp's end, which benchpost takes as the first
    point where VDD reaches its final value. A comment line gives the time, counted from the ramp's end, at
    which VBIAS last stood more than 10 mV from VDD. ``bias_live_mv`` is the greatest distance of the five
    cases, and a comment line names the case. The power-up case is there because the ramp couples the
    detector's output PB upward, and a cold detector is slow to pull it back, so MB stays off and VBIAS trails
    VDD. A copy of the cell without MC, the capacitor that holds PB low, stood 249 mV below VDD 1 us after the
    ramp at ss, -40 C, and still 184 mV below at the end of the run.

    ``bias_quiescent_na`` is the greatest current out of the bias cell's VSS over the four live states. The cell's
    VSS has a source of its own, so the figure is the cell's own current. The leakage of the driver's island
    comes from VDD through MB as well, but it belongs to the driver and is left out, so the figure does not
    depend on how many drivers share the column.

    ``vdd_leak_na``, ``bias_live_mv`` and ``bias_quiescent_na`` are listed in the bench's ``as_printed``, because
    their honest values lie far below 1 mV or 1 nA. This bench also stands in for the logic and arcs checks of
    ipso_wellbias_1, which has no signal pin.

floatpulse
    The dead block is an open rail that starts at 0 V (``.ic``) with 10 pF and 1,000 sg13g2_inv_1 (inputs at VSS)
    on it. Two ipso_ebufn_fs_4 and one ipso_wellbias_1 sit on the rail. Each driver takes A from an inverter on
    the rail whose input is at VSS and TE_B from one whose input is at the rail, so a dead core drives A high and
    TE_B low as far as the rail allows. This is the case in which only the gate keeper MPK protects the driver. The
    first bus bit gets five pulses (20 ns edges, 1 us high, 1 us low), and the second is held by 100 kOhm to VSS.
    ``vdd_rise_mv`` is the highest rail voltage and ``out_rise_mv`` the largest rise of the second bit over the
    12 us run. The same block built with sg13g2_ebufn_2 prints ``kit_vdd_rise_mv`` and ``kit_out_rise_mv``.
    ``vdd_rise_mv`` can honestly read below 1 mV and is listed in ``as_printed``.

floathold
    The floatpulse block with the first bit held at VDD. The rail is first swept from 0 V to VDD in 1 mV steps, and
    the net current into it (from the cells, less what the rail model draws) is recorded. The rail's first stable
    operating point above 0 V is the first point where that current falls through zero. A transient from 0 V with
    the rail open then confirms it. Its first run lasts C V / I(0) (at least 100 us), the rail's time scale as the
    sweep sees it, and each further run is four times longer, until the rail moves less than 1 mV over the last
    three quarters of a run (at most twelve runs). ``float_hold_mv`` is the crossing, and ``float_hold_tran_mv`` the end of the
    transient. If they lie more than 10 mV apart, the run prints neither. The sweep steps by 1 mV because a node of
    the bias cell (GB) flips partway up the sweep, and a coarser step jumped over a crossing next to it at ff,
    -40 C. ``float_hold_mv`` can honestly read below 1 mV and is listed in ``as_printed``.

backfeed
    One bus pin is held at VDD while the dead rail is swept in 10 mV steps, for every bus cell in turn, with
    ipso_wellbias_1 on the same rail, in three control states.

    .. list-table::
       :header-rows: 1
       :widths: 14 30 14 42

       * - State
         - TE_B
         - A
         - Rail
       * - held
         - VDD, from an always-on source
         - 0 V
         - 0 V up to VDD and back down to 0 V
       * - dead
         - the rail (a dead core, disabled)
         - the rail
         - 0 V up to 0.4 V
       * - enabled
         - 0 V (a dead core, enabled)
         - the rail
         - 0 V up to 0.4 V

    The dead-core sweeps stop at 0.4 V, because above about Z less a PMOS threshold such a core is an enabled
    driver on a low supply, which only the rule of use can prevent. The enabled state is the one that floathold
    and floatpulse drive, and the one in which the gate keeper MPK fights the pass gate if EN is not pulled low.

    The held state is swept back down so that a bias cell with hysteresis shows. In ngspice every point of a DC
    sweep starts its Newton iteration from the solution of the point before, but each dc command starts from a
    fresh operating point, so a second sweep from VDD down to 0 V would not carry the state of the first. The
    bench therefore sweeps one source (vfold) from 0 V to twice VDD in a single dc command, and a behavioural source
    folds it onto the rail as VDD - \|vfold - VDD\|. For example, at tt the point at vfold = 1.30 V is the rail
    at 1.10 V on the way down, solved from the point at 1.11 V before it. Where a point does not converge from its
    neighbour, ngspice falls back to a full operating point, and that point alone may lose the state. The bench
    resolves currents to 1 fA (abstol), because the default of 1 pA is 2% of the held rail current at 1.1 V at tt,
    25 C, and the two directions then differ by as much.

    For each state the bench prints the greatest pin current (``pin_held_na``, ``pin_dead_na``,
    ``pin_enabled_na``) and the greatest current into the rail (``rail_held_na``, ``rail_dead_na``,
    ``rail_enabled_na``), each followed by a comment line with the rail voltage and the direction of the sweep
    where it occurs, and ``pin_na``, the greatest of the three pin currents. A greatest value on the last point of
    a sweep (VDD on the way up, 0 V on the way down, 0.4 V in the dead-core states) is named on its comment line
    as a lower bound, because the curve may still rise past the end of the sweep. sg13g2_ebufn_2 gets the same
    sweeps (``kit_`` figures). The curves of the library's cells go to backfeed.csv in the run folder, a row per
    point with its state and direction, and ``make curves`` gathers the runs of the last signoff run into
    reports/backfeed.csv and draws the figure below, with the sweep down as a wide pale line under the sweep up.
    ``pin_na`` can honestly read below 1 nA and is listed in ``as_printed``.

floatremoval
    Two copies of the floatpulse block have TE_B of both drivers held at VDD by an always-on source and A from an
    inverter on the rail. In one copy the first bit is held at VDD, in the other at 0 V. Each rail is first driven
    through 1 mOhm and swept from VDD down to -20 mV in 1 mV steps, and the net current into it (from the cells,
    less what the rail model draws) is recorded. Where a rail settles after its supply is removed is the highest
    stable zero of that current, the highest voltage at which it falls through zero as the rail rises.
    ``rail_high_mv`` and ``rail_low_mv`` are these zeros and ``removal_mv`` is their difference. The sweep runs
    downwards, the way the rail decays, and ends 20 mV below VSS because a rail with the bus high can settle a few
    microvolts below it. A current that is still positive at VDD, or that never falls through zero, prints no
    figure.

    A transient then starts both rails at VDD with the sources opened, which is a supply removed at time 0. It
    uses Gear integration with a time step of at most 1 us, because a rail that snaps down within one long step
    stopped the run with "timestep too small". A 2 us step with the trapezoidal rule still stopped at ff, 25 C,
    and a 2 us step with Gear at ff, -40 C. Each run is four times longer than the one before, from 100 us up to 102 ms, until both rails move
    less than 1 mV over the last three quarters of a run. ``tran_high_mv`` and ``tran_low_mv`` are where the rails
    ended, and ``tran_high_settled`` and ``tran_low_settled`` are 1 for a rail that settled and 0 for one that did
    not, with a comment line for each. A settled rail confirms its zero, and one more than 10 mV from it voids the
    run. An unsettled rail confirms nothing and voids nothing, because a rail that decays through pA of leakage
    can take seconds to settle (the bus-low rail at ss, -40 C was still falling after 1.6 s in the schematic
    study). ``removal_mv`` can honestly read below 1 mV and is listed in ``as_printed``.

The figures that signoff does not judge against a second simulation of its own are compared in
crates/benchpost/tests/second_simulation.rs, at tt and 25 C on the schematics. The powerdown figure agrees with an
operating point of the same circuit with the pin at 1.2 V, the backfeed dead-core sweep at a rail of 0 V agrees with
the powerdown ramp at 1.2 V, the floathold crossing agrees with the end of its transient, and the floatremoval rail
with the bus high settles within 2 mV of a stable zero of the net current of the same block with its rail swept,
whose highest stable zero is ``rail_high_mv``.

The held backfeed sweep down agrees within 1% with the sweep up at rails of 0.1 V and 1.1 V, outside the window
where the bias cell could show hysteresis, for the pin current and for the current into the rail. A broken copy of
the bench, whose held bus pin hangs on vfold instead of VDD, fails that comparison.

The held state of the backfeed sweep at a rail of 0.67 V, near its peak, agrees within 1% with an operating point of
the same circuit, for the pin current and for the current into the rail, which the operating point takes as the
current in through the pin and TE_B less the current through VSS. The gate current from TE_B is about 1% of the
rail current there, so leaving it out failed the comparison. ``vdd_rise_mv`` and
``out_rise_mv`` of floatpulse agree within 5% with the peaks of the same block run alone at a 0.5 ns step and read
from its waveforms. For that comparison the bench starts the second bit 10 mV below VSS, so that a lost start
subtraction shows. This is a second run of the same circuit, not an independent model of it. A quasi-static check
does not hold here, because the rise of the second bit is displacement current from the VBIAS edge through the
capacitance of Z to the island, and the rail peaks at 2.8 mV against its 28.9 mV level with the bus held high. At
the bench's 1 ns step the second bit's peak reads about 4% lower than at 0.5 ns on the schematic at tt 25 C, and
the former 2 ns step read it 8% lower.

The wellbias figures are compared in crates/benchpost/tests/wellbias_second.rs, also at tt and 25 C on the
schematics, and each comparison also runs a broken copy that must disagree by more than 1%.

- ``vdd_leak_na`` agrees within 1% with the sum of the currents into VDD of every device of ipso_wellbias_1
  with a terminal on VDD (MB, MGP, MDU, MDH and MD), each simulated alone with VDD at 0 V, VBIAS at 1.2 V, GB at
  VBIAS, PG at 18.8 mV (where the gate current of MK holds it) and PB and GS at 0 V. The gate current of MD
  carries about 71% of it, MB 27% and MGP the rest. The broken copy is the sum without MD. The test also
  checks that the deck holds every such device of the cell's schematic, with its model and sizes.
- ``bias_quiescent_na`` agrees within 1% with an operating point of the bias cell alone, with VDD at 1.2 V
  and VBIAS open. The broken copy reads the bias cell's VSS current with its sign turned.
- The four operating-point parts of ``bias_live_mv`` agree within 1% with operating points of one bias cell
  and one driver, altered through the four states, and ``bias_live_mv`` with the greatest of them. The broken
  copy takes VBIAS less VDD. The power-up part is not compared with an operating point, because 20 us after
  the start it still differs from the operating point of the same state by about a third (27 nV against
  40 nV at tt, 25 C), and the test requires it to stay below the operating-point parts.

Results
-------

All figures below are from the signoff run of .ci/run on a clean clone of commit acb6268 (2026-12-20), read from the run folders
under build/signoff/ipso/spec. Currents are in nA and voltages in mV. The first table holds the locked rows.

.. list-table::
   :header-rows: 1
   :widths: 12 12 14 12 12 12 14 12

   * - Corner
     - Temp (C)
     - pin_leak_na
     - sg13g2_ebufn_2
     - vdd_leak_na
     - vdd_rise_mv
     - sg13g2_ebufn_2
     - out_rise_mv
   * - tt
     - -40
     - 0.221
     - 3.53e7
     - 0.0064
     - 1.27
     - 1182
     - 7.01
   * - tt
     - 25
     - 2.36
     - 2.93e7
     - 0.080
     - 3.13
     - 1180
     - 8.78
   * - tt
     - 125
     - 45.0
     - 3.20e7
     - 4.92
     - 5.31
     - 1176
     - 11.0
   * - ss
     - -40
     - 0.0078
     - 3.52e7
     - 0.0016
     - 0.93
     - 1179
     - 6.41
   * - ss
     - 25
     - 0.070
     - 2.92e7
     - 0.0068
     - 1.19
     - 1177
     - 9.37
   * - ss
     - 125
     - 4.78
     - 3.20e7
     - 0.845
     - 3.30
     - 1174
     - 11.4
   * - ff
     - -40
     - 6.51
     - 6.00e7
     - 0.053
     - 6.28
     - 1305
     - 10.1
   * - ff
     - 25
     - 46.9
     - 4.60e7
     - 0.802
     - 20.4
     - 1304
     - 11.2
   * - ff
     - 125
     - 388
     - 4.39e7
     - 27.4
     - 12.7
     - 1296
     - 12.4

Every locked row is met at every point. The pin of sg13g2_ebufn_2 draws 29 to 60 mA in the same bench, and the
same dead block built with it is back-powered to within 15 to 26 mV of the pulse level.

The second table holds the project's rows. The pin current of each back-feed state is given with the rail voltage
where it peaks.

.. list-table::
   :header-rows: 1
   :widths: 8 8 16 16 14 12 12 14

   * - Corner
     - Temp (C)
     - pin_held_na
     - pin_dead_na
     - sg13g2_ebufn_2
     - float_hold_mv
     - rail_high_mv
     - removal_mv
   * - tt
     - -40
     - 19300 at 670
     - 156 at 280
     - 3.53e7
     - 243
     - 971
     - 970
   * - tt
     - 25
     - 26500 at 670
     - 1320 at 290
     - 2.93e7
     - 28.8
     - 1003
     - 1003
   * - tt
     - 125
     - 41700 at 680
     - 15700 at 350
     - 3.20e7
     - 6.93
     - 968
     - 968
   * - ss
     - -40
     - 2550 at 600
     - 3.48 at 400
     - 1.08e7
     - 50.4
     - 820
     - 817
   * - ss
     - 25
     - 5260 at 600
     - 64.8 at 270
     - 1.26e7
     - 11.7
     - 878
     - 878
   * - ss
     - 125
     - 12700 at 610
     - 3030 at 320
     - 2.03e7
     - 6.11
     - 868
     - 868
   * - ff
     - -40
     - 61800 at 740
     - 3750 at 300
     - 6.00e7
     - 285
     - 1112
     - 1112
   * - ff
     - 25
     - 73400 at 740
     - 11300 at 330
     - 4.60e7
     - 267
     - 1127
     - 1127
   * - ff
     - 125
     - 97100 at 740
     - 49700 at 390
     - 4.39e7
     - 13.9
     - 1074
     - 1074

The sg13g2_ebufn_2 column is the greater of its two states, which differ by less than 1%; its current is flat over
the whole sweep. None of the project's rows is met yet, and all four stand in signoff/pending with these values.

- backfeed and backfeed_typ fail everywhere. In the held state the pin draws 2.6 to 97 uA at a rail of 0.60 to
  0.74 V, the window that the architecture gives for the concept at 0.7 V (MP and the keeper path while K has not
  flipped). In the dead-core state the peak lies at 0.27 to 0.40 V, where the architecture puts the Z junction
  and MB. The branch currents of our driver have not been probed, so which path carries the current is not
  shown here. At ss, -40 C the dead-core greatest value (3.5 nA) sits on the last point of the 0.4 V sweep, so it is
  only a lower bound on that curve's peak.
- float_hold fails at tt -40 C, ff -40 C and ff 25 C, the three points at which the concept failed. At ff -40 C
  the rail holds at 285 mV. A sweep of the ff -40 C deck from 0.25 to 0.32 V in 1 mV steps, with GB probed,
  showed GB falling from 0.46 V to 3 mV between 0.286 and 0.289 V, just above the hold point.
- float_removal fails everywhere. The rail with the bus high settles at 0.82 to 1.13 V, and with the bus low at
  3 mV or less, so the floating rail is bistable as the architecture says.

.. figure:: backfeed.svg

   Current from the bus pin (solid) and into the rail (dashed) of ipso_ebufn_fs_4 against the rail voltage, at tt
   25 C and ff 125 C, with TE_B held high (left) and with TE_B and A at the rail (right). Drawn by ``make curves``
   from reports/backfeed.csv. The log axis cannot show a current at or below 0 nA, so the lines under the legend
   name each such run of points, with its rail voltages and its lowest value.

The rows bias_live, bias_quiescent_typ, bias_quiescent and pd_leak_mc have no figures on extracted netlists yet,
because the bias cell and driver that close the back-feed windows are still being drawn. The table below comes
from ``signoff sim signoff/ipso.toml wellbias --corner CORNER --schematic`` at tt, ss and ff on the schematics of
commit 241f4ce, read from run.log and post.log in each run folder. bias_live is given in uV (the bench prints
mV), with the case that sets it, and the power-up column gives how long before the ramp's end VBIAS last stood
more than 10 mV from VDD.

.. list-table::
   :header-rows: 1
   :widths: 10 10 14 18 16 16 16

   * - Corner
     - Temp (C)
     - bias_live (uV)
     - Case
     - Power-up (us before the end)
     - bias_quiescent_na
     - vdd_leak_na
   * - tt
     - -40
     - 0.145
     - power-up
     - 0.43
     - 0.0280
     - 0.120
   * - tt
     - 25
     - 0.0398
     - enabled, bus low
     - 0.535
     - 0.198
     - 0.276
   * - tt
     - 125
     - 2.31
     - power-up
     - 0.771
     - 13.8
     - 5.30
   * - ss
     - -40
     - 0.656
     - power-up
     - 0.23
     - 0.0056
     - 0.0311
   * - ss
     - 25
     - 0.0129
     - power-up
     - 0.353
     - 0.0226
     - 0.0578
   * - ss
     - 125
     - 1.19
     - power-up
     - 0.577
     - 2.70
     - 0.945
   * - ff
     - -40
     - 0.0419
     - enabled, bus low
     - 0.578
     - 0.166
     - 0.738
   * - ff
     - 25
     - 0.265
     - power-up
     - 0.698
     - 1.78
     - 1.99
   * - ff
     - 125
     - 8.09
     - power-up
     - 0.291
     - 84.3
     - 29.7

Every bias row is met at every point on the schematics. At tt -40 C, ss -40 C and ss 25 C the power-up part is
ripple of the transient, of both signs, just after the judged window opens, while the operating points there lie
at 11, 3 and 6 nV. Elsewhere it lies within 10% of the greatest operating point.

``signoff sim signoff/ipso.toml powerdown --corner tt --schematic --samples 30`` gave 2.62 to 3.34 nA over the 30
samples of pd_leak_mc (mean 2.91 nA, standard deviation 0.19 nA), against 2.88 nA without mismatch, so every
sample is met.

A copy of the bias cell without MDH (the planned fault detector_stuck) has nothing to pull PB down, so at the
operating points PB sits at VDD and MB is off. It fails bias_live at eight of the nine points, with 126, 56.3 and
16.0 mV at tt (-40, 25 and 125 C), 157, 75.7 and 180 mV at ss, and 105 and 243 mV at ff -40 C and 25 C. At
ff 125 C it reads 8.53 mV and passes. The same copy draws 10.4 to 33.0 uA from the live VDD through MD, which
fails bias_quiescent at every point.

Live edges
----------

The rows above hold a dead block. The edges bench holds the live driver at its edges, where the back-feed
circuit adds three things that the kit's sg13g2_ebufn_4 does not have: MPS cuts the pull-up at the TE_B edge
itself, GP and K float while the driver is disabled, and the enable path runs through EN, the NAND pre-driver and
the pass gate.

.. list-table::
   :header-rows: 1
   :widths: 14 20 10 16 40

   * - Row
     - Bench and figure
     - Limit
     - Corners
     - Reason
   * - enable_glitch
     - edges.glitch_mv
     - 50 mV
     - all, -40 to 125 C
     - A bus held low must stay low when our driver takes it with A low, however long the driver sat disabled.
       sg13g2_ebufn_4 shows 21 to 29 mV at the same edge from its TE_B coupling, and 50 mV stays an order below
       the switching point of any receiver on the bus.
   * - enable_crowbar
     - edges.crowbar_fc
     - 10 fC
     - all, -40 to 125 C
     - A drifted enable edge may cost at most 10 fC more than a clean one, less than one whole enable edge of
       sg13g2_ebufn_4 (13 to 18 fC of supply charge in the same bench).
   * - bus_push
     - edges.push_ratio
     - 1.0
     - tt, ss, ff
     - A disabled driver may push the bus no further past VDD than sg13g2_ebufn_4 does in the same bench, where
       A toggling while it is disabled couples through its data PMOS.

The bench puts each driver on its own supply and 39 fF, with inputs of 18.6 ps slew (20 to 80 %), and prints
the delays at the 50 % points for both cells: ``a_rise_ps``, ``a_fall_ps``, ``en_rise_ps`` (TE_B falling with A
high), ``en_fall_ps`` (TE_B falling with A low), and ``dis_high_ps`` and ``dis_low_ps``, the time from the TE_B
edge until the current of a copy whose Z is held at VDD/2 has fallen to a tenth. The kit's figures carry
``kit_``. No row judges a delay; the Liberty files carry them.

``push_mv`` is the highest Z above VDD from the disable edge with A high until the next enable, while A toggles.
``kit_push_mv`` is the same for sg13g2_ebufn_4, and ``push_ratio`` is the first over the second.

For the enable edge with A low, the transient starts from the operating point with TE_B high, which is the
state after an unbounded disabled hold. One copy holds the bus high there and sees it pulled low 1 ns before the
edge, one holds it low, and a third is disabled only 10 ns before the edge, so its GP and K have not moved. Each
bus is released 0.1 ns before the edge. ``glitch_mv`` is the higher bus peak of the two held copies, and
``crowbar_fc`` is the greater supply charge of the two over the edge (21.9 to 25 ns) less that of the clean copy.

GP does not drift. While the driver is disabled, MTN and MKN are off, and K floats. It settles where the gate
current of MTP (whose channel sits at ND = VDD) balances the off current of MKN and the gate current of MENK, and
with the bus high also the off current of MKP from Z. At tt, 25 C that is 0.38 V with the bus low and 0.60 V
with the bus high, reached in about 0.2 ms, and 0.85 to 1.09 V with the bus high at 125 C. MTP stays on throughout
and holds GP at ND. The bus high is the worse case: K sits high, so MTP is weak, and when the bus then falls, Z
couples GP down through MP by 0.2 to 0.3 V (to 0.80 V at ss, 125 C), and MTP takes time to restore it (0.5 ns at tt, 25 C, 0.6 us at ss, 125 C). An enable edge in that window is what the held-high copy sees.

The figures are compared with a second run of the same circuit in crates/benchpost/tests/edges.rs, at tt,
25 C on the schematics. Delays, push, glitch and crowbar charge are read again from the waveforms (within 1 %
for the delays, 2 % for the levels and 5 % for the charge), and the enable delays differ by more than 10 %, so a
swapped edge shows. The push is the gate charge of MP shared between Z and PS, so doubling the load to 78 fF
must take it to between 0.45 and 0.65 of its value (0.58 in the run). K after a 1 s transient from a fresh
disable with the bus high agrees within 10 mV with the operating point that the bench starts from.

Results on the schematics, from ``signoff sim signoff/ipso.toml edges --corner C --schematic`` at each corner,
before (the driver of the third study) and after the sizing below. Delays in ps, levels in mV, charge in fC.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12 12 12

   * - Figure
     - tt before
     - tt after
     - tt kit
     - ss before
     - ss after
     - ss kit
     - ff before
     - ff after
     - ff kit
   * - a_rise_ps
     - 179
     - 130
     - 125
     - 277
     - 197
     - 193
     - 123
     - 89.9
     - 84.8
   * - a_fall_ps
     - 121
     - 123
     - 122
     - 190
     - 193
     - 188
     - 82.4
     - 83.8
     - 84.2
   * - en_rise_ps
     - 236
     - 177
     - 94.4
     - 364
     - 270
     - 141
     - 160
     - 121
     - 63.4
   * - en_fall_ps
     - 132
     - 132
     - 110
     - 204
     - 206
     - 170
     - 88
     - 88.1
     - 76.3
   * - dis_high_ps
     - 25.9
     - 38.7
     - 24.9
     - 38.8
     - 57.5
     - 36.5
     - 18.2
     - 27
     - 18.2
   * - dis_low_ps
     - 38.1
     - 38.1
     - 42.7
     - 56.4
     - 56.1
     - 63
     - 29.2
     - 29.2
     - 32.2
   * - push_mv
     - 231
     - 249
     - 153
     - 194
     - 210
     - 126
     - 271
     - 287
     - 182
   * - push_ratio
     - 1.52
     - 1.63
     - n/a
     - 1.54
     - 1.67
     - n/a
     - 1.49
     - 1.58
     - n/a
   * - glitch_mv
     - 21.3
     - 22.6
     - 24.8
     - 19.8
     - 21.2
     - 21.2
     - 24.4
     - 25.7
     - 28.7
   * - crowbar_fc
     - 3.12
     - 3.44
     - n/a
     - 5.77
     - 5.72
     - n/a
     - 3.11
     - 3.49
     - n/a

The before figures are the same deck run with ngspice on the third study's driver. The after figures are those
of the signoff runs. They meet enable_glitch and enable_crowbar at all nine points (20.5 to 27.9 mV and 3.19 to
6.69 fC, the highest at ff, 125 C). bus_push failed on that driver and is met by the MPS gate change below.

The sizing that won back the delay widens MPS from 4.8 to 9.6 um (8 fingers), the NAND pull-downs MNAN and MNEN
from 1.1 to 2.2 um, the pass NMOS MTN from 1 to 2 um and MENP from 0.8 to 1.6 um. MP keeps its 4.8 um at
L = 0.18 um, because its off current sets pd_leak_typ. On the schematics pd_leak_typ moved from 2.88 to 2.89 nA
and backfeed_typ from 3.35 to 3.79 nA at tt. The A to Z rise now lies within 5 % of sg13g2_ebufn_4 at every
corner. The enable is still 1.9 times the kit's, because it runs through EN, ND and the pass gate before MP
turns on, where the kit only switches its series PMOS. The disable with A high slowed from 26 to 39 ps at tt,
because the wider MPS needs more of the TE_B edge before its current falls to a tenth.

The push past VDD comes from the order of the disable edge. MPS turns off with TE_B itself, while GP still sits at
0 V. GP rises only after EN has fallen and ND has risen, and by then MTN (gated by EN) is already off, so MTP
alone drives it, with K floating and pulled up with it, and GP takes about 0.4 ns at tt. The gate charge of MP
(about 13 fC) then has nowhere to go but Z and PS, which are floating, and the 39 fF bus ends 249 mV above VDD
with PS higher still (1.48 V at tt before the sizing). The kit never swings its data PMOS gate at the disable
edge, so it pushes only 47 mV there, and its 153 mV comes from A falling while it is disabled. A study with MPS
moved between MP and Z, in the island, cut the push to 91 mV at tt (ratio 0.59) at a cost of 17 ps of A to Z
rise and 4.8 um more PMOS in the island. That change is not made.

MPS is now gated by a node G instead of TE_B itself. MGD, an NMOS diode from TE_B (0.3/0.13 um), charges G to
TE_B less a threshold, and MGE, an NMOS gated by ENF (0.5/0.13 um), pulls G to VSS while the driver is enabled.
At the disable edge G reaches only about 0.6 V within the first nanosecond, so MPS stays weakly on and holds PS at
VDD while GP rises, and MP's gate charge goes into the supply instead of the bus. G then creeps up through the
diode's subthreshold current to about 0.2 V below TE_B (1.02 V at tt, 25 C, 1.11 V at ff, 125 C with TE_B at
VDD), so MPS is cut in the held state at every rail voltage, and a live disabled driver does not hold it hard on.
G draws nothing from TE_B but gate leakage, and with a dead rail the two NMOS sit in the PWell with their junctions
reverse-biased, so no path opens from TE_B into the rail.

With G the output current falls with GP instead of with MPS, and with the first sizing ``dis_high_ps`` grew from
39 to 327 ps at tt, 25 C (476 ps at ss, 237 ps at ff), against 25 ps for sg13g2_ebufn_4. GP then waited for three
stages in turn. EN fell slowly through MENN (0.5 um against MNEN, MTN, MKN and MGE), ND rose only after EN through
MNEP alone, and by then MTN and MKN were off, so MTP (0.8 um, in the island) charged MP's gate from about -0.17 V,
where the falling EN and PS had coupled it. We shortened all three without growing the island:

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Device
     - Change
     - Effect at the disable edge
   * - MFP, MFN
     - new inverter from TE_B to ENF, PMOS 1/0.13 um with bulk VDD, NMOS 1.5/0.13 um
     - ENF drives MNEP, MNEN, MNEV and MGE and falls well before EN
   * - MNEV
     - new PMOS from VDD to ND, gate ENF, 1.6/0.13 um, bulk VDD in the edge well
     - ND is no longer charged by the island's MNEP alone
   * - MNT
     - new NMOS from VDD to ND, gate TE_B, 1/0.13 um
     - ND starts rising with TE_B itself, one inverter before ENF
   * - MENN
     - 0.5/0.13 um to 0.3/0.6 um (the same W/L with a finger the generator draws)
     - EN now falls after ND has risen, so MTN and MKN hold the pass gate open and GP follows ND

MNEP, MNEN and MGE keep their sizes and move from EN to ENF. EN keeps MTN, MKN and the MENK clamp. The slow EN
fall is harmless because MTN only passes ND, which is already high, and MKN only holds K at VSS, where it sits
while the driver is live. With a dead rail ND sits at VDD through MNEP and MNEV, MTN and MTP are off, so MNT and
MNEV open no path from the bus, and TE_B sees only gates. The A to Z rise slows from 129 to 133 ps and the enable with A
high from 185 to 207 ps at tt, 25 C, because ND carries the drains of MNEV and MNT. The island is unchanged, and the PWell gaps
gain 2.5 um of NMOS, the edge well 2.6 um of PMOS.

Results on the schematics at 25 C, from the signoff runs of the edges bench with ``--schematic`` (first G sizing
before, the present driver after).

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 12 12 12 12

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - dis_high_ps
     - 327
     - 75.2
     - 476
     - 102
     - 237
     - 58.1
   * - en_rise_ps
     - 185
     - 207
     - 277
     - 313
     - 133
     - 147
   * - push_mv
     - 72.6
     - 87.6
     - 63.1
     - 73.8
     - 83.2
     - 100
   * - push_ratio
     - 0.476
     - 0.574
     - 0.496
     - 0.580
     - 0.460
     - 0.554
   * - glitch_mv
     - 21.8
     - 20.7
     - 19.9
     - 18.6
     - 24.5
     - 23.7
   * - crowbar_fc
     - 5.17
     - 5.01
     - 5.24
     - 5.17
     - 5.79
     - 5.54

Over -40 to 125 C ``dis_high_ps`` lies between 73.6 and 81.3 ps at tt, 99.1 and 109 ps at ss and 56.4 and 63.8 ps
at ff, about three times the kit's (24.9 ps at tt, 25 C). bus_push is met at every corner and temperature (0.538 to 0.588, the highest
at ss, 125 C), enable_glitch lies between 18.6 and 30.3 mV and enable_crowbar between 5.01 and 7.16 fC (both
highest at ff, 125 C).

The power-down rows are unchanged in substance, from the signoff runs of powerdown, backfeed, floathold,
floatpulse and wellbias on the schematics at tt, ss and ff. pd_leak_typ is 2.92 nA at tt (2.89 nA before), the
30 mismatch samples lie between 2.67 and 3.30 nA, the held back-feed sweep peaks at 4.53 nA at tt, 25 C and
1,019 nA at ff, 125 C as before, and float_hold stays at 5.61 mV or less.
