Design review
=============

Before design work the plan was read against the specification, with hand calculation and no simulation, and the findings R1 to R12 came from that reading. A second reading of the plan and the specification added the cases S1 and S2. The table gives each finding with its failing case, its severity, the fix taken in the first cut, and the test or run that covers it. "Exists" means that the test is in the project and runs in CI; "not built" means that the finding stays open and is listed in ``signoff/pending``.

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
     - Mirror and DAC units are stacks of four 0.13 um segments, whose threshold holds up at 125 C (zero-V_GS leakage 0.28 nA at ff and 125 C against a 4.5 nA share)
     - Sweep bench at every corner (exists; delay_100n). DC run of the mirrors at fast_hot and slow_hot (not built)
   * - R2
     - fast_hot, 100 nA, code 2: off trim switches leak 10 to 30 nA each
     - medium
     - Unused units are steered to a dump at VDD, so each off switch has a reverse gate bias
     - DC run of both DACs at fast_hot for codes 0, 2 and 15 (not built)
   * - R3
     - slow_cold, 20 uA: the comparator trips in about 0.9 ns, so delay_20u nears 4 ns before extraction
     - high
     - Push-pull gain stage copying each branch at twice its current, bleed into both load diodes
     - Sweep bench (exists; delay_20u is 4.8 ns to 6.0 ns over the corners in run 615b4f3, unmet). Comparator block transient in each direction (not built)
   * - R4
     - ss with wcs R and C: even the top code leaves the trimmed delay long
     - high
     - k = (18 + code) / 22; C_r was set after the whole cell had been simulated; run 615b4f3 picked codes 7 (typical), 11 (slow corners) and 4 (fast_hot)
     - Trim bench at every corner prints its code (exists)
   * - R5
     - The ramp starts where the last trip froze it, so both trips' noise enters each delay
     - high
     - Both trips counted in the estimate; 2 pF bypass on each tap
     - Known-answer test of the two-trip sum and the jitter bench at every corner (exist)
   * - R6
     - 0.75 % systematic plus 3 times 0.75 % sits on the 3 % limit
     - medium
     - Not yet met: the first cut has a systematic error near -6 % (see the design notes) and small units
     - Mismatch bench, 30 samples (exists, unmet). 300-sample run off CI (not built)
   * - R7
     - typical, 1 uA: DAC B near the edge of saturation while DAC A is not
     - medium
     - P0 is fed through a copy of the conducting discharge steering device
     - DC run comparing charge and discharge current (not built); the first cut still differs by about 9 %
   * - R8
     - The ramp-side input device loads the ramp only while it conducts
     - medium
     - Input pair kept small (2 um by 0.3 um)
     - C_r from the charge slope against the discharge slope (not built)
   * - R9
     - slow_cold: discharge stack and comparator input window do not fit 1.14 V
     - medium
     - Wide steering devices, pair n-well tied to its common source, on-levels from replicas (S1)
     - DC runs at slow_cold and fast_hot (not built)
   * - R10
     - ss, -30 C, 1.14 V with bcs R and C: worst discharge headroom
     - medium
     - Discharge stack to be sized at this crossing
     - DC check and sweep at the crossing, off CI (not built)
   * - R11
     - fast_hot, IN held high: leakage takes the parked ramp across the other tap and the cell oscillates
     - high
     - q is a C-element of IN and the comparator output, with a keeper, so q only moves the way IN asks
     - Hold bench at typical (exists, met in run 615b4f3). fast_hot, slow_hot and 1 nA forced onto the ramp (not built)
   * - R12
     - typical, 100 nA, 10 MHz: input levels shorter than the delay make the cell divide
     - medium
     - The mode is stated in the datasheet
     - Divide bench at typical (exists, unmet in run 615b4f3: the on-levels drift)
   * - S1
     - fast_hot, 20 uA: no block makes the steering pairs' low-swing gate levels, and no fixed level serves 100 nA to 20 uA
     - high
     - ``von_n`` and ``von_p`` come from replicas of the steering devices at a higher current density, fed by a copy of I_ch and decoupled by 0.5 pF each. Their current (about I_ch / 7 each) is counted in the supply bench. Operating points run by hand at typical on the schematic put ``dn`` at 0.17 V at 1 uA and 0.25 V at 20 uA. The replicas do not yet restore the levels fast enough at 100 nA with a 10 MHz input (R12)
     - Supply bench (exists). DC check of ``dn`` and ``pc`` from 100 nA to 20 uA at fast_hot and slow_cold (not built)
   * - S2
     - typical, 1 uA, 10 MHz: after power-up or a long hold the ramp may sit near a rail, and the first level that lasts only longer than the delay leaves one or more output pulses out
     - medium
     - The port rule: the first level after power-up or a hold must outlast a full-rail ramp, C_r times VDD over k I_ch (about 140 ns at 1 uA by calculation)
     - Bench from both rails (not built)
