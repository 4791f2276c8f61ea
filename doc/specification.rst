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
     - Every p+ source in the island that sits at VDD (MP's source PS while MPS is on, and MTP's ND side
       while A is low) is forward-biased into the well when VBIAS sags below a live VDD. 10 mV keeps them off and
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
    and a 2 us step with Gear at ff, -40 C. Each run is four times longer than the one before, from 100 us up to 25.6 ms, until both rails move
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

The held state of the backfeed sweep at a rail of 0.83 V, just above the detector's trip, where current from the bus
enters the rail, agrees within 1% with an operating point of the same circuit, for the pin current and for the
current into the rail, which the operating point takes as the current in through the pin, TE_B and A less the
current through VSS. The gate current of A is about 1.5% of the 0.23 nA into the rail there, so leaving it out
failed the comparison. The held pin current now peaks at 0 V (2.45 nA on the schematic), and the point at 0.83 V
carries 0.72 nA, so the comparison no longer stands near the peak that the row reports. That stays as a listed miss. ``vdd_rise_mv`` and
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

All figures below are from the signoff run of .ci/run on a clean clone of commit 14a16cb (8 cores, with the lock
check run), read from the run folders under build/signoff/ipso/spec. They hold the drawn cells on their extracted
netlists: the driver with the ND inverter and MP at 2.8 um, and the bias cell with MGP at 0.3 um and the 4 um PB
pull-up (see Cell layout). Currents are in nA and voltages in mV. The first table holds the locked rows.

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
     - 0.462
     - 3.53e7
     - 0.119
     - 0.769
     - 1181
     - 8.34
   * - tt
     - 25
     - 2.93
     - 2.93e7
     - 0.274
     - 1.02
     - 1180
     - 10
   * - tt
     - 125
     - 44.8
     - 3.20e7
     - 5.3
     - 2.05
     - 1176
     - 11.1
   * - ss
     - -40
     - 0.0429
     - 3.52e7
     - 0.0308
     - 0.706
     - 1179
     - 9.63
   * - ss
     - 25
     - 0.167
     - 2.92e7
     - 0.0572
     - 0.806
     - 1177
     - 10.3
   * - ss
     - 125
     - 4.63
     - 3.20e7
     - 0.943
     - 1.27
     - 1174
     - 11.3
   * - ff
     - -40
     - 9.39
     - 6.00e7
     - 0.733
     - 1.08
     - 1305
     - 11
   * - ff
     - 25
     - 51.4
     - 4.60e7
     - 1.98
     - 2.42
     - 1304
     - 11.3
   * - ff
     - 125
     - 392
     - 4.39e7
     - 29.6
     - 6.73
     - 1296
     - 13.1

Every locked row is met at every point. The pin of sg13g2_ebufn_2 draws 29 to 60 mA in the same bench, and the
same dead block built with it is back-powered to within 15 to 26 mV of the pulse level.

The second table holds the back-feed rows. The pin current of each state is given with the rail voltage in mV
where it peaks, and "(down)" marks a peak on the way down of the held sweep. The sg13g2_ebufn_2 column is the
greatest of its three states.

.. list-table::
   :header-rows: 1
   :widths: 7 7 13 13 13 11 10 10 9 10

   * - Corner
     - Temp (C)
     - pin_held_na
     - pin_dead_na
     - pin_enabled_na
     - sg13g2_ebufn_2
     - float_hold_mv
     - rail_high_mv
     - rail_low_mv
     - removal_mv
   * - tt
     - -40
     - 0.39 at 0 (down)
     - 0.462 at 0
     - 0.462 at 0
     - 3.53e7
     - 0.0127
     - 0.0102
     - 1.83
     - 1.82
   * - tt
     - 25
     - 2.42 at 0 (down)
     - 2.93 at 0
     - 2.93 at 0
     - 2.93e7
     - 0.0938
     - 0.0763
     - 0.0733
     - 0.003
   * - tt
     - 125
     - 39.5 at 0 (down)
     - 44.8 at 0
     - 45.6 at 60
     - 3.20e7
     - 1.43
     - 1.24
     - 0.00229
     - 1.24
   * - ss
     - -40
     - 0.0237 at 0 (down)
     - 0.0252 at 0
     - 0.0253 at 100
     - 1.08e7
     - 0.000577
     - 0.00056
     - 9.57
     - 9.57
   * - ss
     - 25
     - 0.1 at 0
     - 0.114 at 0
     - 0.114 at 0
     - 1.26e7
     - 0.00359
     - 0.00307
     - 0.312
     - 0.309
   * - ss
     - 125
     - 3.72 at 0
     - 4.08 at 0
     - 4.23 at 70
     - 2.03e7
     - 0.216
     - 0.193
     - 0.00427
     - 0.189
   * - ff
     - -40
     - 7.62 at 0
     - 9.39 at 0
     - 9.39 at 0
     - 6.00e7
     - 0.215
     - 0.172
     - 0.67
     - 0.498
   * - ff
     - 25
     - 42.3 at 0 (down)
     - 51.4 at 0
     - 51.4 at 0
     - 4.60e7
     - 1.4
     - 1.15
     - 0.0428
     - 1.1
   * - ff
     - 125
     - 340 at 0 (down)
     - 392 at 0
     - 392 at 60
     - 4.39e7
     - 6.75
     - 5.83
     - 0.00222
     - 5.83

Every back-feed row is met at every point. The held state peaks at 0 V at all nine points, 2.42 nA at tt, 25 C
and 340 nA at ff, 125 C, where the driver's floor (MP's off current into the dead rail) is all that is left. At
0 V the first point of the held sweep up and the last point down are one rail voltage, and "(down)" there only
names the direction the picker took. Above the detector's trip the held sweep still shows the window where current
from the bus enters the rail through MB, but it stays below the floor (0.28 nA into the rail at 0.81 V at tt,
25 C). The dead-core states stay at the powerdown figure, because TE_B at the rail and MENK keep the keeper paths
shut.

With the ND inverter, a dead core whose A is at the rail while TE_B is held high leaves ND low, so GP can sit low
at mid rails. The held state of the bench has A at 0 V. A sweep of our own on the extracted netlists of the same layout,
with A at the rail instead, peaked at the same 0 V value as the bench's held state at all nine points.

float_removal was 432 mV at ss, -40 C in the run on a2544a1. At a cold slow corner every current on PB is a few fA,
and the gate current of MGP was the largest of them. It pulls PB up while PG is high and reverses once PG starts to
fall, so it held the detector tripped and MB on as the rail fell with the bus high, and about 1 nA from the bus
through the Z junction and MB held the rail there. MGP is now at the least width (0.3 um) and the leakage pull-up
of PB is 4 um (MDU and MDL), so their leakage decides the release. On the schematic the detector now releases a
falling VDD with the bus high at 0.74 to 0.87 V, against 0.64 to 0.74 V before, read from the step of the
downward sweeps at the seven points that show one (tt and ff at 125 C show none). In the schematic study a
resistor from PB to VSS that draws about 3 fA (1e14 ohm) left the former cell stuck at 429 mV at ss, -40 C, and the
present cell releases the rail with up to about 30 fA (1e13 ohm) and sticks at about 100 fA (3e12 ohm). The
worst point is now 9.57 mV at ss, -40 C.

.. figure:: backfeed.svg

   Current from the bus pin (solid) and into the rail (dashed) of ipso_ebufn_fs_4 against the rail voltage, at tt
   25 C and ff 125 C, with TE_B held high (left, the way down drawn as a wide pale line under the way up), with the
   dead core disabled (middle) and with the dead core enabled (right). Drawn by ``make curves`` from
   reports/backfeed.csv. The log axis cannot show a current at or below 0 nA, so the lines under the legend
   name each such run of points, with its rail voltages and its lowest value.

The wellbias rows hold at every point. bias_live is given in uV, with the case that sets it.

.. list-table::
   :header-rows: 1
   :widths: 10 10 16 30 16

   * - Corner
     - Temp (C)
     - bias_live (uV)
     - Case that sets it
     - bias_quiescent_na
   * - tt
     - -40
     - 0.0374
     - power-up
     - 0.0262
   * - tt
     - 25
     - 0.0837
     - power-up
     - 0.31
   * - tt
     - 125
     - 3.62
     - power-up
     - 32.7
   * - ss
     - -40
     - 0.0222
     - power-up
     - 0.00491
   * - ss
     - 25
     - 0.0502
     - power-up
     - 0.0286
   * - ss
     - 125
     - 0.961
     - power-up
     - 5.98
   * - ff
     - -40
     - 0.0545
     - power-up
     - 0.197
   * - ff
     - 25
     - 0.255
     - power-up
     - 3.69
   * - ff
     - 125
     - 7.54
     - power-up
     - 224

The 30 mismatch samples of pd_leak_mc lie between 2.51 and 3.28 nA (2.93 nA without mismatch). The fault
detector_stuck, which removes MDH from the bias cell's schematic and layout, leaves PB at VDD and MB off, and
signoff's faults check runs it against bias_live. On the schematic of the present cell it failed bias_live at eight
of the nine points (12.8 to 227 mV) and drew 10 to 33 uA from the live VDD through MD.

Live edges
----------

The rows above hold a dead block. The edges bench holds the live driver at its edges, where the back-feed
circuit adds two things that the kit's sg13g2_ebufn_4 does not have: GP and K float while the driver is disabled,
with GP held at ND through MTP alone, and MP's gate reaches its full drive at the enable edge only through EN and
MTN.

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
     - all, -40 to 125 C
     - A disabled driver may push the bus no further past VDD than sg13g2_ebufn_4 does in the same bench, where
       A toggling while it is disabled couples through its data PMOS.

The bench puts each driver on its own supply and 39 fF, with inputs of 18.6 ps slew (20 to 80 %), and prints
the delays at the 50 % points for both cells: ``a_rise_ps``, ``a_fall_ps``, ``en_rise_ps`` (TE_B falling with A
high), ``en_fall_ps`` (TE_B falling with A low), and ``dis_high_ps`` and ``dis_low_ps``, the time from the TE_B
edge until the current of a copy whose Z is held at VDD/2 has fallen to a tenth. The kit's figures carry
``kit_``. No row judges a delay; the Liberty files carry them. The transient steps by at most 5 ps. On the
extracted netlists at tt every figure agreed within 0.7% with a run at 1 ps, which took three times as long.

``push_mv`` is the highest Z above VDD from the disable edge with A high until the next enable, while A toggles.
``kit_push_mv`` is the same for sg13g2_ebufn_4, and ``push_ratio`` is the first over the second.

For the enable edge with A low, the transient starts from the operating point with TE_B high, which is the
state after an unbounded disabled hold. One copy holds the bus high there and sees it pulled low 1 ns before the
edge, one holds it low, and a third is disabled only 10 ns before the edge, so its GP and K have not moved. Each
bus is released 0.1 ns before the edge. ``glitch_mv`` is the higher bus peak of the two held copies, and
``crowbar_fc`` is the greater supply charge of the two over the edge (21.9 to 25 ns) less that of the clean copy.

Results on the extracted netlists, from the signoff run named under Results above. Each delay and push is given as
ours / sg13g2_ebufn_4's, in ps and mV.

.. list-table::
   :header-rows: 1
   :widths: 8 8 13 13 13 13 10 10 10

   * - Corner
     - Temp (C)
     - a_rise_ps
     - en_rise_ps
     - dis_high_ps
     - push_mv
     - push_ratio
     - glitch_mv
     - crowbar_fc
   * - tt
     - -40
     - 138 / 126
     - 129 / 90.6
     - 28.7 / 22.4
     - 97.5 / 120
     - 0.809
     - 24.6
     - 2.8
   * - tt
     - 25
     - 142 / 129
     - 129 / 93.5
     - 30.2 / 23.6
     - 98.4 / 117
     - 0.838
     - 24
     - 3.42
   * - tt
     - 125
     - 146 / 133
     - 126 / 94.7
     - 31.5 / 24.6
     - 101 / 113
     - 0.887
     - 24.5
     - 5.66
   * - ss
     - -40
     - 222 / 201
     - 229 / 142
     - 41 / 31.4
     - 84 / 107
     - 0.786
     - 23
     - 2.6
   * - ss
     - 25
     - 225 / 203
     - 225 / 145
     - 43.6 / 33.6
     - 84.5 / 104
     - 0.812
     - 22.4
     - 2.71
   * - ss
     - 125
     - 223 / 202
     - 206 / 141
     - 46 / 35.5
     - 85.9 / 99.9
     - 0.86
     - 22.7
     - 5.86
   * - ff
     - -40
     - 94.1 / 86.6
     - 82.5 / 62.2
     - 21 / 16.5
     - 112 / 136
     - 0.828
     - 26.5
     - 3.28
   * - ff
     - 25
     - 97.8 / 90
     - 84 / 64.7
     - 21.9 / 17.4
     - 114 / 133
     - 0.857
     - 26.2
     - 4.55
   * - ff
     - 125
     - 103 / 95
     - 84.2 / 66.4
     - 22.9 / 18.4
     - 111 / 128
     - 0.864
     - 27
     - 6.75

enable_glitch, enable_crowbar and bus_push are met at every point, bus_push with push_ratio 0.79 to 0.89. Against
sg13g2_ebufn_4 in the same bench the A to Z rise is 8 to 11% longer, the disable with A high 24 to 31% longer, and
the enable with A high 1.27 to 1.61 times as long.

The pull-up pre-driver is an inverter of A, as in sg13g2_ebufn_4, so ND and GP follow A while the driver is
disabled, and MPS, gated by TE_B, turns the pull-up off and on at the edge by itself. Z is then pushed past VDD only
where A falls while the driver is disabled: GP rises, and MP's channel and overlap charge goes into the floating Z
and PS, as the kit's data PMOS does. The push grows with MP's gate area, which is why MP is 2.8 um wide
at L = 0.13 um against the kit's 4.48 um. On the schematic at ss, 125 C, its worst point, push_ratio was 1.5 with
the former MP (4.8 um at L = 0.18 um), 0.93 with 3.2 um and 0.88 with 2.8 um, and the extraction of a layout with
MP at 3.2 um gave 0.94 to 1.03 over the nine points.

The former pre-driver was a NAND of A and EN. It raised GP at every disable edge after MPS had already turned off,
and MTP alone drove it, so MP's gate charge went into the floating Z and PS there, and push_ratio was 1.27 to 1.43 on
the extraction (CI run on a2544a1). The same NAND held the enable with A high back to 3.3 times the kit's delay,
because TE_B passed EN, the NAND and the pass gate before MP turned on.

GP stays where MTP puts it. While the driver is disabled, MTN and MKN are off, and K floats. It settles where the
gate current of MTP balances the off current of MKN and the gate current of MENK, and with the bus high also the off
current of MKP from Z. Operating points of the schematic give the levels below (V, VDD of the corner).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner, temp
     - A low, bus high: K
     - GP
     - A high, bus high: K
     - GP
     - A high, bus low: K
     - GP
   * - tt, 25 C
     - 0.60
     - 1.20
     - 0.57
     - 0.63
     - 0.006
     - 0.006
   * - tt, 125 C
     - 0.91
     - 1.20
     - 0.91
     - 0.79
     - 0.011
     - 0.020
   * - ss, 125 C
     - 0.86
     - 1.08
     - 0.85
     - 0.81
     - 0.35
     - 0.37
   * - ff, -40 C
     - 0.56
     - 1.32
     - 0.48
     - 0.63
     - 0.12
     - 0.16

With A low, MTP passes ND at VDD, so MP stays off and the enable with A low cannot pull the bus up. A bus that
falls just before that edge couples GP down through MP until MTP restores it, which is the case of the held-high
copy. With A high and the bus high, GP settles at 0.63 to 0.81 V, where the weak pull of MTP towards ND at 0 V
balances the leakage from Z through MPK. Z is already high then, so the enable moves nothing. With the bus low GP
sits at 0.37 V or less. At the enable edge PS rises with MPS and couples GP up by about 0.3 V until EN turns MTN on,
which is the part of the enable delay that the kit does not have.

The figures are compared with a second run of the same circuit in crates/benchpost/tests/edges.rs, at tt,
25 C on the schematics. Delays, push, glitch and crowbar charge are read again from the waveforms (within 1 %
for the delays, 2 % for the levels and 5 % for the charge), and each pair of delays differs by more than 2 %, twice the
tolerance, so a swapped edge shows. The enable delays were more than 10 % apart with the NAND pre-driver and are now
8 % apart (113.6 and 123.4 ps), which stays as a listed miss (an ignored test). The push is the gate charge of MP shared between Z and PS, so doubling the load to 78 fF
must take it to between 0.45 and 0.65 of its value. K after a 1 s transient from a fresh disable with the bus
high agrees within 10 mV with the operating point that the bench starts from.
