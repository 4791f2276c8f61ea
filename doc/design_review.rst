Design review
=============

This is the project's own record of the failing cases found by reviewing the plan, each with the fix that the design
takes (or the reason there is none) and the test or run that covers it. Rows 1 to 10 are the findings of the design
review of the first plan, rows P1 to P3 those of the review of the placement change, rows B1 to B5 those of
the review of the back-feed finding, rows S1 to S5 and C1 to C5 those of the review of the back-feed circuit, and row
V1 a case found in the Liberty views.
At this point the layout generator, the layouts of the well-bias cell
ipso_wellbias_1 and the driver ipso_ebufn_fs_4, their Liberty and Verilog views and the power-down benches exist
(see the Specification), and every cell, bench, fault and block run that is not built yet has its own row in
signoff/pending.

Cases from the first review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
   * - 1
     - The locked typical leakage limit of 1 nA was below the concept's 3.85 nA (tt, 25 C, VDD at 0 V, pin at 1.2 V).
       VBIAS settles 0.45 V below the pin, which gives MP forward body bias. A kit-like stack still drew 1.46 nA, and a
       long-channel stack that reached 0.84 nA was 1.6 times slower than sg13g2_ebufn_4 at ss into 300 fF.
     - high
     - The typical limit is 5 nA with a written reason, and the worst-case limit is 2000 nA. The kit figure for
       comparison is corrected to 0.12 to 0.28 nA (the kit Liberty's unit is 1 pW), and the leakage breakdown no longer
       names MB as the main path.
     - powerdown bench, rows pd_leak_typ and pd_leak_max at every corner and temperature, both met (2.74 nA at tt,
       25 C and 309 nA at ff, 125 C, Specification, Results).
   * - 2
     - With VDD floating, subthreshold current through MP charged the rail. On a rail of 1 pF and 1 GOhm a 400 ns pulse
       at ff, 125 C lifted VDD to 253 mV and the second bit to 165 mV. With the bus held high the rail settled at 0.26 V
       (tt, 25 C) and 0.55 V (ff, 125 C).
     - high
     - The dead rail is modelled as 10 pF in parallel with 1,000 kit inverters, the pulse train is stated (20 ns rise, 1
       us high, five pulses), and the float rows run at -40, 25 and 125 C. On that model the concept rail peaked at 4 mV
       (tt, 25 C) and 19 mV (ff, 125 C).
     - floatpulse bench, rows float_vdd and float_out at every corner and temperature, both met (at most 5.3 mV
       and 16.7 mV).
   * - 3
     - The supply of a live block is removed while the bus is high. On the small rail model the rail sagged only to
       0.38 V (tt, 25 C) and 0.55 V (125 C), and the second bit rose to 0.53 V. The planned bench started with VDD at
       0 V and missed the case.
     - high
     - At first none. The plain gate keeper, a reverse-current comparator on MB and MB removed all left the rail at
       0.81 to 0.92 V, because the current flows through MP in weak inversion. The drawn cells now cut the MP branch
       with MPS, gated by TE_B, and block MB with a VDD detector until VDD is near the bus (rows S1 to C5 below).
     - floatremoval bench, row float_removal. Met at all nine points, at most 9.57 mV (ss -40 C).
   * - 4
     - With the pass PMOS gate on Z, a disabled driver left GP one NMOS threshold below VDD while the bus was high. A
       bus at 1.32 V then pushed 15 to 35 uA into a live 1.08 V rail for microseconds, and bus turnaround drew 119 uA
       against 39 uA.
     - high
     - The pass PMOS gate moves to a local node K (an NMOS to VSS and a PMOS from Z, both gated by VDD), so GP reaches
       full VDD while VDD is up. The same case rerun gave 0.2 to 0.55 nA into the lower rail, and power-down leakage
       stayed at 3.7 nA (tt, 25 C).
     - mismatch bench, rows mismatch_supply and turnaround. Not built yet; listed in signoff/pending.
   * - 5
     - The installed OpenROAD does not route VBIAS as a USE POWER pin (DRT-0307 on a signal net, and skipped as a
       special net), and the planned DEF check passed an unrouted VBIAS. The pin at x = 0.72 um sat half a pitch off the
       Metal2 tracks and blocked two of them.
     - high
     - VBIAS is a Metal2 pin at x = 2.40 um over the full cell height. The ipso cells of each port sit in one column, so
       VBIAS joins by abutment. The DEF check fails on any VBIAS pin not joined to its bias cell and is tested on a cut
       column.
     - The generator draws this pin in ipso_wellbias_1, and the LEF test checks the VBIAS pin on the 0.48 um x grid. The
       block run, its routed check and the DEF check with its cut-column test are not built yet; listed in
       signoff/pending.
   * - 6
     - The CI budget on 2 cores added to 61 minutes with no install row. Characterisation needed 1029 runs at 1.3 to 2.5
       s each, and the folding search had no cap on DRC runs.
     - high
     - The folding search makes one kit DRC run per cell over the capped candidates placed side by side, and
       characterisation makes one ngspice run per index point for every arc. The budget has an install row and a target
       of 50 minutes on 2 cores, measured with taskset.
     - .ci/run prints a time stamp per step. The folding search makes one DRC run per cell, and crates/charz makes 51
       ngspice runs per corner for the two cells (see Characterisation), which the characterisation step of CI
       times.
   * - 7
     - Two NW.b1 gaps of 1.8 um, the edge NWell and a one-finger island make every cell with an island at least 13 sites
       wide (47.2 um2), which is 2.9 times sg13g2_einvn_2 and 6.5 times sg13g2_buf_1.
     - medium
     - The floor is stated in the ipso-rail architecture, section "Cell frame", and every report gives area in um2 and
       in site-rows beside width. Cells with several bits sharing one island are a candidate for a later step.
     - reports/area.md sets both cells beside the kit's three-state and multiplexer cells in um2 and site-rows.
   * - 8
     - An undriven bus floats to 0.3 to 1.1 V, and a powered receiver on it draws 0.4 to 21 uA.
     - medium
     - The demonstrator parks the bus with one driver always enabled, and the datasheet states the rule. The row
       idle_bus stays pending until ipso_bushold_fs_1 exists.
     - idlebus bench, row idle_bus. Not built yet; listed in signoff/pending.
   * - 9
     - The no_bias_keeper fault failed float_vdd at only one of three corners (144 mV at ss, 125 C against 31 mV at tt),
       and whether it was caught depended on the floating GB node.
     - medium
     - A wellbias bench forces VBIAS high with VDD at 0 V. The fault draws 20 to 300 uA there and the good cell under
       1 nA, so the fault is named against bias_block.
     - wellbias bench, row bias_block (met, at most 27.4 nA at ff, 125 C), and the no_bias_keeper fault entry.
   * - 10
     - The well_to_vdd fault was named against pd_leak_typ, which the good design could not pass.
     - medium
     - The fault is named against pd_leak_max, which the good design passes with margin and the fault exceeds by orders
       of magnitude.
     - fault entries well_to_vdd_lvs (fails lvs) and well_to_vdd_spec (fails spec:pd_leak_max).

Cases from the second review
----------------------------

The second review worked from the plan and the specification alone. None of its four cases has been simulated yet. The
rule for each is written into its row of signoff/pending until its bench exists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 36 26

   * - No.
     - Case
     - Rule the design now takes
     - Status
   * - 11
     - Port A is unpowered while port B drives the bus high, and A's VDD then returns. If TE_B comes from A's own rail,
       it is low or undefined during the ramp, and an unreset flip-flop may keep it low afterwards. With A low, GN rises
       with VDD and MN pulls against port B, which corrupts traffic and draws contention current. No row ramps VDD up,
       so sign-off misses this.
     - An always-on signal must hold TE_B high from before power-down until VDD is valid. A new row, power_up, ramps VDD
       up with the bus driven high and then low, and limits the pin current and the disturbance on the bus.
     - Not built yet; the rule and the case are in row power_up in signoff/pending.
   * - 12
     - The floatpulse edges are far slower than real bus edges (near 0.1 ns) and than the slowest characterised slew
       (2.5 ns). On a fast rise Z is high before MPK lifts GP, so MP conducts into VDD, and the falling edge returns
       nothing. Each edge adds about 6 fC (0.2 mA for 30 ps), well under a millivolt on the rail model, so the five
       pulses pass. At a 100 MHz bus clock one bit pumps 0.6 uA, more than the 0.1 to 0.3 uA that the dead gates leak,
       and the rail crosses the limit within microseconds.
     - floatpulse gets a second pulse train at a stated bus clock rate, with fast edges from a live ipso_ebufn_fs_4, run
       until the peak rail voltage stops rising. The float_vdd and float_out limits stay at 100 mV.
     - Not built yet; the rule and the case are in row floatpulse_fast in signoff/pending.
   * - 13
     - floatpulse pulses one bit, but every high bit of a bus feeds the same dead rail. At ff, 125 C one high bit leaks
       0.57 uA, nearly all into VDD. Because subthreshold current flattens with voltage, the rail model sinks at most
       about 3 uA at the limit, while 31 high bits of a 32-bit port push about 18 uA. About six high bits push the rail
       past the limit and back-power the dead block, while the one-bit bench passes.
     - The bench pulses those 31 bits together, each with its driver and receiver, and keeps the remaining bit as the
       victim. Both float limits stay as they are.
     - Not built yet; the rule and the case are in row floatpulse_bus in signoff/pending.
   * - 14
     - The powerdown bench ramps one bus pin and does not say which. ipso_ebufn_fs_4 draws 3.9 nA at tt, 25 C and
       passes, but ipso_ebufn_fs_8 has about twice the output PMOS width, scales to 7.0 nA (2 x 3.2 + 0.6) and is never
       ramped. Receiver inputs with their clamps, and the multiplexer and bus-hold pins, escape in the same way.
     - The powerdown bench ramps the bus pin of every cell in turn with the other pins at 0 V, and prints the greatest
       current and the cell it belongs to.
     - The powerdown bench ramps the bus pin of every bus cell in turn and names the cell of the greatest current.
       ipso_ebufn_fs_4 is the only bus cell so far; each new one joins the bench when it is drawn.

Cases from the review of the placement change
---------------------------------------------

The generator as first built placed one device per column and tier and could not place the driver. The placement now
works in strips (see Cell layout), and the review of that change found the three cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
   * - P1
     - A draft rule let the placer put a PMOS with source on VDD in the island or in an edge well, whichever was
       narrower. For the EN inverter PMOS the island won, so the extracted bulk became VBIAS while the hand-written
       schematic says VDD, and a change of W or fingers could flip the choice.
     - high
     - The topology and the schematic give every PMOS its bulk net, and the placer puts the device in the well of that
       net (VBIAS: island, VDD: the right edge well). A PMOS place names only its tier, so the topology cannot choose
       a well either.
     - generator test every_pmos_sits_in_the_well_of_its_bulk_net, on a 17-device driver topology in every
       combination, topology tests wells_follow_the_bulk_net and pmos_place_names_only_a_tier, and signoff's lvs on
       ipso_ebufn_fs_4 in .ci/run.
   * - P2
     - The same rule admitted MP and MB to a VDD well. MP (1.12 um) in a VDD well drew 16.7 mA at tt with VDD at 0 V
       and the pin at 1.2 V, against 3.8 nA in the island.
     - high
     - No p+ diffusion on a net that can follow a bus pin or VBIAS while VDD is lost sits in a VDD well. Those nets
       are the bus pins, VBIAS, and every net that a PMOS gated by VDD joins to one of them (GP through MPK and K
       through the K PMOS in the driver, GB through MK in the bias cell). The topology reader refuses such a device
       with a message that names the device, the net and the rule.
     - topology tests bus_pin_diffusion_in_a_vdd_well_is_refused (MP), keeper_node_in_a_vdd_well_is_refused (MTP)
       and vbias_diffusion_in_a_vdd_well_is_refused (MB), the powerdown and wellbias benches, and the well_to_vdd
       fault entries.
   * - P3
     - The VBIAS pin at x = 2.30 to 2.50 um must lie over the island, so the left gap holds at most 1.30 um of active.
       A two-finger NMOS strip in the left column moved the island past the pin.
     - medium
     - The left column holds one vertical-gate finger per tier or a stack of horizontal-gate fingers, and the search
       refuses a wider left strip with the VBIAS message. Everything that widens the cell goes right of the island.
     - generator test wide_left_strip_is_refused_with_the_vbias_message

Cases from the review of the back-feed finding
----------------------------------------------

The powerdown bench holds the rail at exactly 0 V. A DC sweep of the rail with the bus held high found the bus
feeding microamperes into the rail at mid-rail and the floating rail bistable, and the review of that finding gave
the five cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
   * - B1
     - A 1 ms window for float_hold passes a rail that is being back-powered. At tt, -40 C the concept read 15.5 mV
       at 1 ms, crossed 100 mV at 11 ms and stood at 0.246 V at 60 ms.
     - high
     - float_hold is judged by the rail's first stable operating point above 0 V, from the net current into the
       rail against its voltage, and a transient with no fixed window confirms it.
     - floathold bench, row float_hold, met at every point on the drawn cells (5.3 mV at most, ff 125 C).
       crates/benchpost tests the crossing picker and the settling rule.
   * - B2
     - The rule of use hides the gate-keeper fault. With TE_B held high on the TE_B series variant and MPK removed,
       the rail read 3 to 13 mV, against 0.81 to 0.92 V with TE_B at 0 V.
     - high
     - Both drivers of the floatpulse bench take TE_B and A from kit cells on the dead rail (TE_B low, A high), and
       the no_gatekeeper fault is judged there.
     - floatpulse bench and the no_gatekeeper fault entry (fails spec:float_out).
   * - B3
     - The TE_B series device was checked only with TE_B high. With TE_B and A at the rail it does nothing, and the
       weaker keeper that cut the keeper path raised the MP branch from 10.4 to 18.6 uA.
     - high
     - Every candidate is judged in both control states.
     - backfeed bench, held and dead-core sweeps for every bus cell, both met on the drawn cells (2.6 nA held and
       2.7 nA dead-core at tt, 25 C).
   * - B4
     - The back-feed figure left out current from the pin to VSS through the K generator, 6.8 uA at 0.62 V at tt
       while the current into the rail was 22.6 nA.
     - medium
     - The backfeed bench reports the greatest pin current and the greatest current into the rail, and the limit
       applies to the pin current.
     - backfeed bench, figures pin_held_na, pin_dead_na, rail_held_na and rail_dead_na, rows backfeed and
       backfeed_typ on pin_na.
   * - B5
     - Above about Z less a PMOS threshold a core with TE_B low is an enabled driver on a low supply (406 uA into
       the rail at 0.75 V at tt), which no keeper can stop.
     - medium
     - The dead-core sweep runs from 0 V to 0.4 V only. Above that, only the rule of use or a rail-valid detector
       protects the bus.
     - backfeed bench, dead-core sweep from 0 V to 0.4 V.

Cases from the review of the back-feed circuit
----------------------------------------------

A schematic study found a driver (a series PMOS MPS, MP doubled, the pass NMOS and the K pull-down gated by EN) and a
bias cell (a VDD detector, MK and MKN as an inverter from VBIAS, a rail discharge MD) that met every power-down row on
the schematic. Its own runs showed five gaps in the benches (S1 to S5), and a review of it found three faults in the
circuit (C1 to C3). A second study of the bias cell found C4 and C5. The drawn driver is the third study's (with
MENK and MPS in the VDD edge well), with its pull-up pre-driver cut down to an inverter of A and MP at 2.8/0.13 um.
The drawn bias cell is the second study's (thick-oxide MGN, MKN and MC), with MD drawn at 0.3/2 um, MGP at 0.3 um and
a 4 um leakage pull-up on PB (MDU and MDL). The figures in the last column are from the signoff run named in the
Results section of the Specification, on the extracted netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
   * - S1
     - A detector that never tripped passed the back-feed row, because nothing checked that VBIAS follows a live VDD.
     - high
     - Row bias_live: VBIAS within 10 mV of a live VDD with the bus at 0 V and at VDD and the driver enabled and
       disabled, and after a 1 us power-up ramp.
     - wellbias bench, row bias_live, and the fault detector_stuck (MDH removed), which must fail it. Met at every point (at most 7.5 uV, ff 125 C).
   * - S2
     - A bias cell with hysteresis passed the upward back-feed sweep while the removal bench held the rail at 525 to
       688 mV.
     - high
     - The held state is swept from 0 V to VDD and back down in one DC sweep, so the way down starts from the state
       of the way up.
     - backfeed bench, held sweep up and down; the second simulation compares the two directions at 0.1 V and 1.1 V.
       Met. Every held peak lies at 0 V, where the way up and the way down meet.
   * - S3
     - No swept row held the dead core enabled (TE_B at 0 V, A at the rail), the state of floathold and floatpulse.
     - medium
     - A third control state of the backfeed bench, swept from 0 V to 0.4 V, at the same limits.
     - backfeed bench, figure pin_enabled_na. Met: 2.93 nA at tt 25 C, 392 nA at ff 125 C.
   * - S4
     - Figures below 1 in their unit (float_hold 0.79 mV) read as "not measured".
     - medium
     - Such figures are listed in the bench's as_printed.
     - as_printed of the wellbias, floatpulse, floathold, backfeed and floatremoval benches in signoff/ipso.toml.
   * - S5
     - The floatremoval transient set no maximum step, so a rail that snapped down stopped 3 of 9 runs.
     - medium
     - Gear integration with a step of at most 1 us (2 us still stopped runs at ff 25 C and ff -40 C).
     - floatremoval bench, all nine runs complete.
   * - C1
     - The study's bias cell drew 24.5 nA from a live VDD at tt 25 C and 3,092 nA at ff 125 C through the PG
       inverter, because PB only falls to the diode level.
     - high
     - MGN and MKN are thick-oxide NMOS, which stay off at the diode level, judged together with the held sweep.
     - rows bias_quiescent_typ and bias_quiescent with the backfeed rows. Both met: 0.310 nA at tt 25 C and 224 nA at ff 125 C, with the held back-feed peak at 2.42 nA and 340 nA.
   * - C2
     - Under mismatch the study's driver drew up to 5.29 nA in the powerdown bench, 9 of 30 samples above 5 nA.
     - high
     - MPS with bulk VDD in the edge well, and MP at 2.8 um, whose off current under the pin sets the figure. MP at
       L = 0.18 um met the row too, but its gate charge failed bus_push.
     - row pd_leak_mc, 30 samples at tt 25 C. Met: 2.51 to 3.28 nA.
   * - C3
     - At ss -40 C a 1 us power-up ramp coupled PB high and kept MB off for about 400 us.
     - high
     - MC, a thick-oxide capacitor, holds PB near VSS during the ramp.
     - the power-up case of bias_live. Met: at every point VBIAS is within 10 mV of VDD 0.07 to 0.70 us before the ramp ends.
   * - C4
     - With the dead core enabled the driver drew 402 nA at tt 25 C and 5,629 nA at ff 125 C through the keeper
       paths.
     - high
     - MENK pulls EN to VSS while K sits at Z, so MTN and MKN stay off in a dead core.
     - backfeed bench, enabled dead-core state. Met: 2.93 nA at tt 25 C, 392 nA at ff 125 C.
   * - C5
     - At ss -40 C the rail with the bus low was still falling after 1.6 s, so a transient cannot decide
       float_removal there.
     - medium
     - float_removal compares the highest stable zeros of the downward net-current sweeps with the bus high and low,
       and the transient confirms them where it settles.
     - floatremoval bench. Met at all nine points. At ss -40 C the transients had not settled after 25.6 ms (455 and
       443 mV, both still falling), so the sweeps decide there (9.57 mV). The former bias cell held that rail at
       432 mV, because MGP's gate current kept its cold detector tripped. MGP at 0.3 um and a 4 um PB pull-up fixed it.

Cases from the views
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
   * - V1
     - OpenSTA read ipso_ebufn_fs_4 6 to 14% slow, because it adds Z's own capacitance to an index that held only the
       external load.
     - high
     - The index adds Z's own capacitance of each edge, as the kit's.
     - charz test opensta_dcalc
