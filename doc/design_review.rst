Design review
=============

The plan was read against the specification before any design work, with hand calculation and no simulation, and the findings R1 to R12 came from that reading. A second reading added the cases S1 and S2. The first cut on transistors was then read as netlists and waveforms, which gave F1 to F11. The plan for the matched, fast-stopping cell (in the design notes) was read by a reviewer who had no part in it and got only the specification, the plan, the netlists and the kit's device data; that reading gave H1 to H5. The cell as built was read the same way, which gave B1 to B5.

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

Findings from the review tests
------------------------------

Building the tests for R11, S1, S2, F7, H3, B3 and B4 brought out the cases below, from single benches run through ``signoff sim`` at one corner on the extracted core (DC and comparator benches on the block schematics). No fix has been tried for any of them.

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
     - none yet; a wider top segment or vd one R_1 unit higher are candidates
     - rows level_dn_n0d and level_saturation (unmet)
   * - T2
     - fast_hot: XNR leaves saturation (V_DS 36 mV to 60 mV below V_DSsat) with the ramp at vl; slow_cold, 20 uA: XND 101 mV below
     - medium
     - none yet
     - row level_saturation (unmet)
   * - T3
     - typical and fast_hot, 5 mV/ns: cmp falls 1.2 ns (typical) to 5.5 ns (fast_hot) before the ramp reaches vl, so the falling trip is early by up to 27 mV
     - medium
     - none yet; the comparator bench's trip_5_ns takes the later direction and does not judge an early trip
     - printed as comparator.trip_fall_5_ns; no row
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
     - none yet; a longer PMOS in the first inverter, or a current-limited inverter
     - row crowbar_rest (unmet)

