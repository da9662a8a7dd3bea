Design review
=============

The plan was read against the specification before any design work, with hand calculation and no simulation, and the findings R1 to R12 came from that reading. A second reading added the cases S1 and S2. The first cut on transistors was then read as netlists and waveforms, which gave F1 to F11. The plan for the matched, fast-stopping cell (in the design notes) was read by a reviewer who had no part in it and got only the specification, the plan, the netlists and the kit's device data; that reading gave H1 to H5. The cell as built was read the same way, which gave B1 to B5. The drawn cell was read as netlists, sign-off figures and runs of the reader's own, which gave G1 to G8, and the plan for its changes, read by a reviewer who had no part in it, gave P1 to P4. The on-level shunts, read by a reviewer who had no part in them with runs of its own, gave W1.

Each table gives the failing case, its severity, the fix taken, and the test or run that covers it. A row of the sign-off configuration is named by its key; "open" means that the test is not built yet and the finding is listed in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - fast_hot, 100 nA: a long lv NMOS carries more at zero V_GS than a unit's share, so the I_ch diode leaves saturation and the copies run 2 to 5 times high
     - high
     - PMOS DAC units of W/L 0.2 and PR of W/L 4.4; NMOS copies are stacks of 0.13 um segments in 0.5 um fingers
     - rows copy_ratio and zero_input at fast_hot and slow_hot; delay_100n at every corner
   * - R2
     - fast_hot, 100 nA, code 2: off trim switches leak 10 to 30 nA each
     - medium
     - unused units are switched off at the gate, with the gate at VDD and the drain left on the output
     - rows dac_steps and dac_match at fast_hot
   * - R3
     - slow_cold, 20 uA: the comparator trips in about 0.9 ns, so delay_20u nears 4 ns before extraction
     - high
     - 16 uA tail, mirror load and inverters at 0.13 um, enables taken from cmp directly; still too slow (design notes, delay at 20 uA)
     - row comparator_trip at slow_cold and slow_hot (comparator bench, both directions at 120 and 5 mV/ns); delay_20u
   * - R4
     - ss with wcs R and C: even the top code leaves the trimmed delay long
     - high
     - C_r set after the comparator was simulated
     - trim bench at every corner prints its code
   * - R5
     - the ramp starts where the last trip froze it, so both trips' noise enters each delay
     - high
     - both trips counted; 2 pF bypass on each tap
     - known-answer test of the two-trip sum; jitter row at every corner
   * - R6
     - 0.75 % systematic plus 3 times 0.75 % sits on the 3 % limit
     - medium
     - larger matched units (F1, F9); systematic error cut by the dumps and the narrow top segment
     - rise_fall row, 30 samples; the 300-sample record (design notes, records outside CI)
   * - R7
     - typical, 1 uA: DAC B near the edge of saturation while DAC A is not
     - medium
     - DAC B feeds N0 through copies of both conducting steering devices, so both DACs sit at pc and N0 at dn
     - row charge_discharge at typical
   * - R8
     - the ramp-side input device loads the ramp only while it conducts
     - medium
     - pair kept at 2 um by 0.3 um; the charge taken by each traverse was measured equal in both directions at typical (design notes)
     - row slopes at every corner
   * - R9
     - slow_cold: discharge stack and comparator input window do not fit 1.14 V
     - medium
     - taps moved to about 0.28 V and 0.46 V, dn held at vd, pc at vt, pair n-well on its common source
     - rows headroom_20u and tail_headroom at slow_cold and fast_hot; the tail misses its margin at slow_cold (unmet)
   * - R10
     - ss, -30 C, 1.14 V with bcs R and C: worst discharge headroom
     - medium
     - as R9
     - the crossing records (design notes, records outside CI): dc, comparator and edges benches at ss with bcs R and C, -30 C, 1.14 V and at the two other crossings, and the sweep at that crossing; the comparison with the model is open because the model is not built
   * - R11
     - fast_hot, IN held high: leakage takes the parked ramp across the other tap and the cell oscillates
     - high
     - q is a C-element of IN and the comparator output
     - row hold at every corner (1 uA); rows hold_forced, hold_forced_after_high, hold_forced_after_low and hold_forced_second_after_low at fast_hot and slow_hot, 100 nA and 20 uA, 1 nA forced into and out of the ramp
   * - R12
     - typical, 100 nA, 10 MHz: input levels shorter than the delay make the cell divide
     - medium
     - the mode is stated in the datasheet
     - row divide at every corner
   * - S1
     - fast_hot, 20 uA: no block makes the steering pairs' low-swing gate levels
     - high
     - replicas of XNR and XPR at their density with sources on the divider taps vd and vt
     - rows level_pc_db, level_dn_n0d and level_saturation at fast_hot and slow_cold (DC, 100 nA to 20 uA, both states, ramp at each tap); headroom_20u and copy_ratio
   * - S2
     - after power-up or a long hold the ramp may sit near a rail, and a first level that is only longer than the delay leaves an output pulse out
     - medium
     - port rule in the datasheet
     - rows first_edge, first_edge_vss and first_edge_vdd at typical, slow_cold and fast_hot (ramp started at each rail)

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - typical, 1 uA, 30 samples: rise-to-fall sigma 7.0 %; DAC units of 0.26 um2
     - high
     - PMOS DAC units of 20 um2 (500 um2 used at code 7), N0 and Nc of 1500 um2 each, one instance a unit
     - rise_fall row; the 300-sample record
   * - F2
     - typical, 20 uA: 1.9 ns from tap crossing to ramp stop
     - high
     - enables from cmp, faster comparator; three attempts recorded, still about 1 ns
     - rows stop_20u at every corner, comparator_trip, delay_20u
   * - F3
     - typical, 1 uA: charge and discharge slopes 8 % apart
     - high
     - V_DS-matched mirrors, dumps near the ends of each traverse, narrow top segment on dn
     - row slopes at every corner
   * - F4
     - typical, 20 uA, 10 MHz: 145.5 uA against 150
     - medium
     - ICH and IHY as current outputs; unused units off at the gate; the comparator rests at its tail current
     - supply row; branch table in the design notes
   * - F5
     - the trim law leaves out t_int, so fast_hot landed at 38.2 ns
     - medium
     - not changed; the trim procedure with t_int goes with the model
     - trimmed_delay_1u row; the model's trim tests are open
   * - F6
     - the supply cannot pay for a faster stop path as first proposed
     - high
     - branch table before sizing; 119 uA simulated at typical
     - supply row
   * - F7
     - each turn-on takes about 25 fC from a 0.5 pF on-level, and every mV on dn is charge
     - high
     - 3 pF on each on-level, dumps that leave dn where the ramp side holds it, small dn capacitance; the sensitivity was measured as -1.7 % of rise-to-fall error per 50 fF on dn
     - row slopes; row charge_dn_pc at every corner
   * - F8
     - slow_cold: a pair wide enough for headroom loads the ramp with its overlap only while discharging
     - high
     - pair kept small; charge per traverse measured equal in both directions at typical
     - row slopes at every corner; comparator_trip shows the headroom cost
   * - F9
     - a sigma of 0.7 % leaves no room for systematic error
     - medium
     - areas sized for 0.44 % by calculation
     - rise_fall row; the 300-sample record
   * - F10
     - a diode at a fifth of its zero-bias current leaves saturation when hot
     - medium
     - PR at 23 nA a square at fast_hot and 100 nA; NMOS stacks in 0.5 um fingers
     - row copy_ratio at fast_hot and slow_hot
   * - F11
     - slow_cold: a line of four cells finds no operating point
     - medium
     - not fixed; a loaded cell needs 100 GOhm on every node and a 10 fA current tolerance (design notes)
     - the line-of-eight record (design notes, records outside CI): converges at fast_hot with and without the options, fails at slow_cold

Review of the plan for the matched cell
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - tt, 1 uA: the planned 125 fF of C_r gives a ramp term of 22 ns at code 7 and 31 ns at code 0, so the trim cannot reach 37.6 ns
     - high
     - C_r sized after the comparator (MIM 10 um by 10 um)
     - trim bench and trimmed_delay_1u row at every corner
   * - H2
     - a 0.3 V follower shift puts the low tap below VSS; at tt the low trip never fires, at slow_cold the follower carries 0.08 uA of its 4 uA
     - high
     - followers dropped; the pair is driven from the ramp and the taps directly
     - function row at every corner
   * - H3
     - fast_hot: a mirror-load output rises no higher than the tail node (0.63 V at vl), so a plain first inverter draws 30 uA and may not switch
     - high
     - first inverter skewed low (weak PMOS); no rail-to-rail stage
     - function row at fast_hot; rows crowbar_rest and crowbar_swing at fast_hot
   * - H4
     - the dumped DAC units cost 14.5 uA at code 7; an off drain switch leaks 6.5 % to 11 % into pc at fast_hot and 100 nA
     - medium
     - unused units switched off at the gate
     - supply row; dac_steps and dac_match at fast_hot
   * - H5
     - fast_hot, 90 nA: 145 um wide single fingers lose the halo threshold (V_GS 0.08 V, Nc/N0 1.15)
     - low
     - segments drawn as 0.5 um fingers
     - copy_ratio and delay_100n at fast_hot

Review of the cell as built
---------------------------

The reviewer ran the netlists in ngspice with the kit's corner libraries, one cell driven through an out_buffer and loaded by a second one. None of the fixes below has been built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - 20 uA: the ramp overshoots each tap by more than the tap difference (0.15 V to 0.77 V at slow_cold against taps at 0.34 V and 0.53 V), so each traverse first recovers the last overshoot; 4.3 ns to 4.4 ns at tt, 4.9 ns to 5.9 ns at slow_cold
     - high
     - none taken. The reviewer proposed holding the ramp at the tap just crossed, but a ramp reset to a tap no longer cancels the comparator's offset between the two trips, which the architecture relies on, so a faster comparator is needed instead
     - delay_20u, stop_20u, comparator_trip (all unmet)
   * - B2
     - slow_cold: while both pairs dump, only leakage sets the ramp, and the operating point fails (node ich); with 1 GOhm from ramp to VSS it converges
     - high
     - sign-off options of 10 GOhm on every node and tightened tolerances (design notes); no DC level is built into the cell
     - every bench at slow_cold; the line-of-eight record
   * - B3
     - fast_hot: XNR, with its gate at VSS, leaks 4.8 nA to 6.5 nA off the held ramp; at 1 uA and a 1 us period the rise-to-fall error is 10 %, and at 100 nA and a 14 us period the fall delay is 172 ns
     - high
     - none taken; the reviewer proposed stacking XNR and XND as three 0.13 um segments (0.40 nA in a single-device run)
     - hold at every corner shows the drift; row hold_leak at fast_hot
   * - B4
     - tt, 1 uA: a 20 ns high pulse is swallowed but leaves the ramp at 0.372 V, so the next rising delay is 19.1 ns instead of 39.0 ns
     - medium
     - none taken; the divided mode is stated in the datasheet
     - divide (unmet); row short_pulse at typical, slow_cold and fast_hot
   * - B5
     - slow_cold, 26.4 uA: Nc at dn of 0.14 V to 0.17 V is out of saturation (20.1 uA at 0.10 V against 24.7 uA at 0.30 V), and at each discharge start XND turns off before gate_nr rises, so dn falls to 0.069 V
     - medium
     - none taken
     - delay_20u; headroom_20u measures the ramp side only; level_saturation includes Nc's top segment

Review of the drawn cell
------------------------

The cell with its drawn and extracted core (commit cb096c2) was read as netlists, as its sign-off figures and as runs of the reader's own: a mismatch attribution with the kit's mismatch models on one block at a time (typical, 1 uA, code 7, schematic, 10 seeds a block), DC operating points of N0 and Nc and of test stacks under mismatch, the wiring capacitance of the stop-path nets in the reduced extraction, a whole-cell transient at slow_cold and 20 uA on the extracted core, and lines of four cells at three corners.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - typical, 1 uA: with mismatch on one block only, N0 and Nc give a rise-to-fall sigma of 2.96 %, their narrow top segments alone 1.68 %, the steering devices with replicas and dumps 0.59 %, PR and the DACs 0.24 %, the comparator 0.21 %. The kit draws 2 nm of length and 4 nm of width error for each instance, so a one-column stack averages over only 80 draws, and the narrow top segment sets the current of the stack below it
     - high
     - built: N0 and Nc as three parallel columns of 66 segments of 0.13 um under an 8 um top, a saturated self-cascode (P2, P4); design notes, discharge mirror in columns
     - row rise_fall (30 samples, CI); record ``make mismatch-blocks``, rerun after the change with 10 samples a block (N0 and Nc 1.94 %, still the largest; design notes, records outside CI); record ``make mismatch-300``, not rerun after the change
   * - G2
     - the drawing puts 10 to 23 fF of wiring on every stop-path net (cs 23.3 fF, q 16.0, cmp 15.0, gate_pr 12.6) and 54 fF on pc, which adds 0.7 to 1.4 ns to the delay at 20 uA
     - high
     - built in part: the core drawn again with the comparator on the switch stage's logic, the ramp capacitor between the pairs and the comparator's input and the on-level capacitors at the edge; cs went from 23.3 fF to 11.9 fF and qb from 20.9 fF to 9.4 fF, but every stop-path net but d1 and d2 stays over 3 fF, pc at 53.9 fF and dn at 21.1 fF (design notes, core drawn again for the present circuit); open
     - rows wiring_stop, wiring_pc and wiring_dn of the core (wiring bench on the reduced extraction, unmet)
   * - G3
     - slow_cold: the single-stage comparator's tail keeps -68 mV above V_DSsat at the vh trip, and the trip takes 1.46 to 1.53 ns at 120 mV/ns. The specification allows a gain stage after the PMOS pair
     - high
     - three attempts at a second gain stage biased from I_hy (P3), none kept: the best cut the crossing interval at 20 uA from 1.79 ns to 1.34 ns but raised the supply above 135 uA and the slope ratio to 12.2 % (design notes, two-stage comparator); open
     - rows comparator_trip, tail_headroom, stop_20u, delay_20u, supply
   * - G4
     - every bench put 100 MOhm from ICH and IHY to VSS, so "100 nA" was about 110 nA and "1 uA" about 1.008 uA
     - medium
     - every bench draws exactly its stated current, through an ideal sink with 50 fF
     - ``tests/test_control_pins.py`` reads every deck; every row was run again (see the datasheet)
   * - G5
     - fast_hot, 1 uA: XNR leaks about 8.6 nA off the parked ramp, so a line of cells at a 1 MHz clock gives a rise-to-fall error of +15 %, and +38 % at 100 nA and 250 kHz
     - high
     - built: XNR and XND as single 0.13 um devices in 0.5 um fingers (P1): held-ramp leakage 0.073 % and short-pulse error 2.52 % at fast_hot on the schematic; after a long park the parked-high ramp now creeps upwards instead (design notes, discharge mirror in columns)
     - rows hold_leak and short_pulse; rows park_1u and park_100n at fast_hot and slow_hot (unmet)
   * - G6
     - the first delay after an operating point is 58 % (typical) to 85 % (slow_cold) long, because the operating point leaves the ramp below vl
     - low
     - stated in the datasheet with the number of edges to settle
     - the first_edge bench's figures in the datasheet
   * - G7
     - slow_cold, 20 uA, extracted: IN to ramp start 0.71 ns, tap crossing to cmp 2.23 ns, crossing to ramp stop 3.07 ns (0.30 V of overshoot), cmp to q 0.75 ns, q to OUT 0.22 ns, against a ramp of 1.8 ns
     - high
     - budgets of 0.3, 0.5, 0.3, 0.3 and 0.2 ns at the slow corners; three sizing attempts each at the start and at cmp to q, none kept (design notes, start of a traverse at 20 uA; cmp to q at 20 uA)
     - the stop_path bench and its rows at slow_cold and slow_hot, on the extracted core
   * - G8
     - slow_cold, 20 uA: a line of four cells finds no operating point with the sign-off options; the eight-cell record fails at 1 uA and 100 nA too
     - medium
     - built in part: a junction clamp on each control pin (design notes, operating point and the shunt), after which one cell converges at slow_cold at every current; the line of four still finds no operating point. On the extracted core the parked ramp's level is set by leakage alone, and benches hold it at VSS in the operating point (design notes, operating point on the extracted core); open
     - the line record at slow_cold and fast_hot (``make line``); row line_four (unmet)

Review of the plan for matched stacks and a two-stage comparator
----------------------------------------------------------------

The plan for the changes above (in the design notes) was read by a reviewer who had no part in it and got only the specification, the plan and the netlists. The reviewer ran its own ngspice decks: the present cell with the plan's changes applied, a two-stage comparator of the plan's topology, a 200-sample mismatch run of the stacked steering devices and DC sweeps of Nc at its in-circuit levels.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - typical, 1 uA, 400 ns period: with XNR and XND as stacks of four 0.13 um segments the rise-to-fall error is 7.1 % (12 um wide) to 11.2 % (20.8 um), and depends on the input period. The stack's inner nodes are pulled down when XNR turns off and refill from the ramp, so the off device passes 9.9 nA falling to 5.6 nA over 150 ns, although its DC leakage is 72 pA
     - high
     - the steering devices stay single devices; their leakage is cut by the off V_GS (dn higher above VSS) rather than by stacking
     - row hold_leak at fast_hot; the mismatch and edges benches
   * - P2
     - typical, 1 uA: without a narrow device at dn, dn carries Nc's whole drain, and a 2.36 mV offset of XND against XNR (their sigma at 12 um) shifts the fall by 0.59 ns (1.2 %), against 0.17 ns with the narrow top kept. With N0 against Nc at 0.54 % and the DACs at 0.30 %, the root sum is about 1.35 %, 4.0 % at 3 sigma. W/L 14 at 2000 um2 needs 736 segments, not about 500
     - high
     - dn's capacitance kept small by a narrow, saturated self-cascode at the top of each stack, and the column count set from the kit's per-instance terms
     - record ``make mismatch-blocks``; row rise_fall
   * - P3
     - slow_cold, 120 mV/ns, ref at vh: the plan's two-stage comparator (8 uA tail, 0.5 um pair, diode loads, folded push-pull output) takes 2.50 to 3.15 ns for the rising trip, against 1.47 ns for the present comparator. An ideal first stage needs about 0.82 ns, because the branch current grows at about 17 uA/ns and must move 10 fF by 0.57 V. The budget also books 0.2 ns for the return from the overshoot where a 0.8 ns stop needs 0.8 ns
     - high
     - both branches bled so that no diode node recovers from cutoff, and the tail kept a multiple of I_hy; the budget books the whole stop time as the overshoot's return. Built in the two-stage attempts and not kept (G3)
     - rows comparator_trip, stop_20u and delay_20u at every corner; the stop_path bench
   * - P4
     - slow_cold, 28 uA: Nc loses 1 % of its current at V_DS 0.193 V and 3 % at 0.160 V, while dn sits at 0.137 V to 0.150 V; the discharge dump leaves XND 38 mV, in triode, so dn moves 14 mV each fall (about 2 fC, hand estimate)
     - medium
     - dn's level vd raised from five to eight R_1 units within the divider string (vl and vh unchanged); the saturation margin is still about -98 mV at fast_hot (T1)
     - rows level_saturation, level_dn_n0d and charge_dn_pc

The reviewer found no fault in the supply budget (116 uA at typical, 20 uA and 10 MHz on the present cell), the comparator's resting current, the DC leakage of a stacked XNR (0.83 nA at fast_hot), the tail headroom with ref at vh, and the sum of the 20 uA budget.

Review of the on-level shunts
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - at 20 uA XBP's shortfall lands on vt, so vh - vl grows 5 % with levels of three delays; von_n spreads 1.6 times as far over mismatch
     - medium
     - none yet
     - open: no bench runs a continuous input at 20 uA; rise_fall shows the spread

Findings from the review tests
------------------------------

Building the tests for R11, S1, S2, F7, H3, B3 and B4 brought out the cases below, from single benches run through ``signoff sim`` at one corner on the extracted core (DC and comparator benches on the block schematics). The fix column says what was tried since.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - fast_hot, slow_cold, 100 nA to 20 uA: the narrow top segments of N0 and Nc work below V_DSsat, so Nc's current moves about 0.1 % per mV of dn, and dn sits 15 mV to 56 mV above vd and up to 55 mV from N0's drain (slow_cold, 20 uA, charge state)
     - high
     - tried: 8 um tops (W/L 62) and vd three R_1 units higher; dn 48.0 mV from N0's drain at fast_hot on the schematic, no better
     - rows level_dn_n0d and level_saturation (unmet)
   * - T2
     - fast_hot: XNR leaves saturation (V_DS 36 mV to 60 mV below V_DSsat) with the ramp at vl; slow_cold, 20 uA: XND 101 mV below
     - medium
     - none yet
     - row level_saturation (unmet)
   * - T3
     - typical and fast_hot, 5 mV/ns: cmp falls 1.2 ns (typical) to 5.5 ns (fast_hot) before the ramp reaches vl, so the falling trip is early by up to 27 mV
     - medium
     - the weaker pull-up of the first inverter tried for T6 moved the early trip at fast_hot from -27.0 mV to -3.3 mV on the schematic, but was not kept; the comparator bench's trip_5_ns takes the later direction, and a row of its own judges the early trip
     - row early_trip
   * - T4
     - typical, 1 uA: after a start with the ramp at VDD the next two delays are 4 % to 5 % longer than after a start at VSS (9 % at fast_hot)
     - low
     - none yet, cause not analysed
     - printed by the first_edge bench; no row
   * - T5
     - the hold bench's levels after the low hold are 160 ns; a hold that leaves the ramp above vh at 1 uA would need a longer level than that, as the forced-current bench showed at slow_hot and 100 nA
     - low
     - the forced-current bench settles with levels of three delays; the hold bench is unchanged because its holds have not left the ramp above vh
     - rows hold and hold_forced
   * - T6
     - fast_hot: the first comparator inverter rests at 7.1 uA with vh selected and the ramp 50 mV above it, against a budget of 2.66 uA (a tenth of the I_hy branch)
     - medium
     - tried: the first inverter's PMOS at 0.15 um by 0.26 um to 0.35 um, down to 1.49 uA at fast_hot on the schematic, not kept because the slower falling trip raised the delay at 20 uA and slow_cold from 5.88 ns to 6.15 ns (design notes, first comparator inverter at fast_hot)
     - row crowbar_rest (unmet)

