Design notes
============

Plan for matched stacks, a two-stage comparator and the stop-path floorplan
---------------------------------------------------------------------------

The architecture stands: one ramp, one comparator, two taps, a C-element. The review of the drawn cell (design review, G1 to G8) changes the discharge mirror, the steering devices, the comparator and the floorplan. The plan below was written before these changes were built and was reviewed as it stands.

Discharge mirror. N0 and Nc become eight parallel columns each, every column a stack of 0.13 um segments of one width, so that each device averages over about 500 instances and 2000 um2. There is no narrow top segment. The columns of N0 and Nc are interleaved in the drawing (ABBA along the row, common centroid), and a column is one subcircuit, repeated as instances. The density stays near W/L 14, so V_GS is at least 0.14 V at fast_hot and 100 nA and the stack fits at 28 uA and slow_cold with the ramp at vl less 50 mV.

Steering devices. XNR, XND and their copy XMN become stacks of four 0.13 um segments. The halo threshold of short segments cuts the leakage of XNR with its gate at VSS from about 8.6 nA to well under 1 nA at fast_hot, so the net current onto the parked ramp is about 0.1 nA at 125 C. The stack's intrinsic gain also rises several times over a 0.3 um device, so dn moves less than 1 mV over a traverse although it now carries the full drain of Nc (about 150 fF). The charge side is unchanged in kind (XPR, XPD and XMR stay single PMOS devices, whose leakage with the gate at VDD is small), but their length is raised where the charge at pc calls for it. Every conducting steering device and every column keeps 30 mV above V_DSsat at fast_hot and slow_cold, from 100 nA to 20 uA.

Comparator. The first stage is the PMOS pair with its tail from four copies of HP0 (8 uA), its n-well on the common source, 0.5 um long for a lower threshold than at 0.3 um, loaded by NMOS diodes, so its gain is a few and its output nodes are fast. The second stage copies both diode currents (NMOS copies, one of them folded through a PMOS mirror) into a push-pull output node, which swings rail to rail and drives one inverter, so the logic has no standing current beyond its bleed. The stage currents are copies of the pair's branches, so the whole comparator is biased from I_hy and rests at about 16 uA, as before. The pair is sized for 30 mV of tail headroom at slow_cold with the ramp at vh plus 0.1 V of overshoot, the overshoot that a 0.8 ns stop at 120 mV/ns leaves. The target is 0.5 ns a trip at 120 mV/ns at the slow corners.

Stop path. The enables and pair drivers stay as they are in the switch stage. The floorplan moves the comparator beside the switch stage's logic, places the ramp capacitor between the steering pairs and the comparator's input, and moves the two 45 um on-level capacitors out of the switch stage to the core's edge, so that every stop-path net carries 3 fF of wiring or less and pc and dn 10 fF or less.

Benches. Each bench draws exactly its stated control currents: an ideal sink and 50 fF on each pin, nothing else. A record of the rise-to-fall sigma by block (mismatch on one block at a time through the kit's mm_ok instance parameter) is taken before and after the change, and a bench prints the five intervals of the 20 uA delay at every corner.

Operating point. The drawn cell's line of cells found no operating point at slow_cold (G8). The new stacks change the gate line, so the line bench is rerun after the change before any fix to it is planned.

Changes after the review. The review of this plan (design review, P1 to P4) changed four points before anything was built. The steering devices stay single devices, because stacked switches refill their inner nodes from the ramp after turn-off (P1), and their leakage is cut by a more negative off V_GS. The top of each discharge stack stays a narrow device with a W/L well above the columns', a saturated self-cascode, so that dn keeps a small capacitance and the offset of XNR against XND moves little charge (P2). dn and the discharge dump move up in the divider string, so that the columns and XND keep their saturation margin (P4). The comparator's branches are bled, so that no diode node recovers from cutoff, and the stop budget books the whole stop time again as the return from the overshoot (P3).

Budgets. Rise-to-fall sigma 0.7 % or less on 300 samples (DACs 0.24 %, stacks 0.3 %, steering devices 0.2 %, comparator 0.2 %). Delay at 20 uA at slow_cold, extracted: 1.8 ns of ramp, 0.3 ns to ramp start, 0.5 ns crossing to cmp, 0.3 ns cmp to ramp stop, 0.3 ns cmp to q, 0.2 ns q to OUT, and 0.2 ns of overshoot traverse, 3.6 ns in all against 4 ns. Supply at 20 uA, 10 MHz, typical: 135 uA or less.

Plan for the matched, fast-stopping cell
----------------------------------------

The architecture stands. The review of the first cut changes the mirrors, the stop path, the on-levels and the supply. The plan below is the one built; the first version of it was reviewed as it stood, and the changes made after that review are listed at its end.

Pins. ICH and IHY are current outputs: the user draws I_ch and I_hy out of the pins to VSS, and each pin is the gate and drain of a PMOS diode (PR for I_ch, HP0 for I_hy). This removes the NMOS input diodes and their PMOS copies, 22 uA at 20 uA.

Mirrors. The ramp currents come from long PMOS units and from large stacks of 0.13 um NMOS segments drawn as 0.5 um fingers.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - PR (in ramp_bias)
     - 22 fingers of 2 um by 10 um, W/L 4.4
     - fast_hot, 100 nA: 23 nA a square, V_SG about 0.15 V, leakage 4.4 nA (1/23 of I_ch); slow_cold, 20 uA: V_SG about 0.72 V
   * - DAC A, DAC B units
     - PMOS 2 um by 10 um, one instance a unit, 18 fixed and 1, 2, 4, 8 switched at the gate
     - same density as PR, 500 um2 of used units at code 7; an unused unit has its gate at VDD and its drain on the output (0.2 nA at ff and 125 C)
   * - N0 (diode), Nc (discharge copy)
     - stacks of 79 segments 145 um wide and one top segment 9 um wide, all 0.13 um long in 0.5 um fingers, W/L 14, 1500 um2 each
     - fast_hot, 100 nA: V_GS about 0.16 V; the narrow top segment keeps dn's capacitance small and the stack's inner node still
   * - copies of the conducting steering devices
     - XMR (as XPR, gate von_p), XMN (as XNR, gate von_n)
     - DAC B feeds N0 through both, so DAC B's drain sits at pc like DAC A's, and N0's drain at dn like Nc's

The rise-to-fall sigma at 1 uA is estimated by calculation at 0.28 % from the DAC pair and 0.34 % from N0 and Nc, 0.44 % together. The 300-sample record (below) measures 2.65 %.

Gate areas are 440 um2 for PR, 20 um2 a DAC unit (660 um2 a DAC, 500 um2 of it used at code 7), 1500 um2 each for N0 and Nc, and 32 um2 for HP0 and for each of its twelve copies (eight in the comparator tail, four feeding the divider). After a 10 % step of I_ch at 100 nA, with IN held, the PMOS gate line settles to 1 % in 7.0 us at typical and 9.2 us at fast_hot, and the NMOS line of N0 and Nc in 19.1 us and 39.5 us (settling record, extracted core; the datasheet gives 1 uA and 20 uA).

Switch stage. Both steering pairs stay in saturation on low-swing gate levels set by replicas of XNR and XPR at their own density, whose sources sit on divider taps: vd (five R_1 units above VSS) for dn and vt (the top of the string, 11 R_3 units above vh) for pc. The replicas carry two and three PR units' current. The dump side of the discharge pair drains from a follower one V_GS below vh, near vl, and the dump side of the charge pair drains into a follower near vh, so each pair's dump holds dn and pc where the ramp side will hold them at the end of a traverse.

Stop path. The enables take the comparator output directly: charge is IN and not q and not cmp, discharge is not IN and q and cmp, each a 3-input NAND ahead of the pair drivers. The comparator has a 16 uA tail (eight copies of HP0), a PMOS pair of 2 um by 0.3 um with its n-well on the common source, an NMOS mirror load of 2 um by 0.5 um whose output is the only high-impedance node, and two 0.13 um inverters, the first skewed low because the load's output rises no higher than the common source. The tap switches are 4 um wide.

Supply at 20 uA, 10 MHz, typical, by branch. The branch figures are design values at code 7 (k = 1.14); the DAC branches run at the trimmed code, and the logic and replicas' share was not split out of the simulated total.

.. list-table::
   :header-rows: 1

   * - Branch
     - uA
   * - I_ch through PR
     - 20.0
   * - DAC A, DAC B into N0, Nc (Nc's dump current comes from VDD through its follower)
     - 68.2
   * - I_hy through HP0, divider and comparator tail
     - 26.6
   * - on-level replicas (eight PR units)
     - 7.3
   * - total, simulated (schematic, 10 MHz, typical, the trimmed code 6, run b646bf5)
     - 116.3

Changes after the review of the first version. The ramp and tap followers of the first version were dropped, because a 0.3 V shift leaves no room below vl (review finding H2). The pair's output drives a skewed inverter rather than a rail-to-rail stage (H3 stays open for fast_hot). Unused DAC units are switched off at the gate (H4). The NMOS segments are drawn as 0.5 um fingers (H5). C_r was sized after the comparator (H1). The on-level followers were replaced by the divider-tap replicas and the dump followers, the taps moved up (vl about 0.28 V, vh about 0.46 V), the divider gained R_3 and the tap vd, and the NMOS stacks gained their narrow top segment.

Failures met on the reviewed plan
---------------------------------

Each entry is a failure met while building the reviewed plan above, with its cause and the fix or the attempts made. The figures come from single benches run through ``signoff sim`` at one corner on the schematic with the core's estimated wire loads, or from ngspice runs of one block, made outside CI; those runs are not kept. The figures of the CI run are in the datasheet.

Benches drawing more than their stated current
    Every bench had 100 MOhm from ICH and IHY to VSS beside its sink (design review, G4). The resistors are gone and ``tests/test_control_pins.py`` reads every deck. At fast_hot the dc bench then gave a copy-ratio change of 11.7 % and 4.8 nA with no I_ch, so the resistors were not the cause of the copy-ratio miss.

Two-stage comparator
    Three attempts were made at the comparator trip at 120 mV/ns (limit 0.5 ns at the slow corners), each at slow_cold on the comparator bench.

    1. The single-stage pair widened from 2 um to 8 um and 16 um: 1.50 ns and 1.83 ns against 1.45 ns, with the tail margin up from -67 mV to -7 mV and +16 mV.
    2. The reviewed topology, NMOS diode loads with 2 uA bleeds, d1 copied down and d2 folded up through a PMOS mirror into a push-pull node, 16 uA tail: 1.31 ns to 1.35 ns rising with a 4 um or a 24 um pair (24 um in 4 um fingers gives V_SG 0.46 V at 8 uA and +38 mV of tail margin).
    3. The direct path taken on the rising trip (d2 pulls the gain node down, d1 is folded up), gain 2, with 3 fF of estimated wiring on every comparator node: 1.09 ns rising and 1.15 ns falling, tail margin +38 mV, first inverter at rest 0.29 uA at fast_hot. A 24 uA tail with a 32 um pair reached 0.86 ns to 1.08 ns.

    On the whole cell the third attempt cut the crossing interval at 20 uA and slow_cold from 1.79 ns to 1.34 ns (overshoot 272 mV to 222 mV), but it broke two rows. The supply at 20 uA and 10 MHz rose to 148.4 uA at typical against the 135 uA target, and to 141.5 uA with the fold copy quartered, which slowed the trip to 1.33 ns. The wide pair's gate loads the ramp differently in each direction, because the ramp-side device conducts while the ramp rises towards vh and is off while it falls towards vl. The slope ratio became 12.2 % at typical, and the ramp took 193 fF rising and 213 fF falling. The single-stage comparator was restored with its estimated wiring, so the trip at slow_cold is now 1.79 ns rising and 1.02 ns falling. The remaining levers are a pair whose gate capacitance does not depend on the direction (for example a second ramp-side device working in antiphase) and less overshoot, because every ns of trip adds the overshoot's return as well. The tail cannot be made to follow I_ch without leaving the specification's comparator.

Operating point and the shunt
    The sign-off options put 10 GOhm on every node until the pin clamps below came in, and ngspice puts it on the internal nodes of every PSP instance as well. At slow_cold and 100 nA the 58 DAC unit gates then draw about 4.4 nA from the I_ch diode (105.6 nA through PR for 100 nA drawn, against 100.03 nA with 1 TOhm), and the discharge copy loses about 15 nA of its 139 nA. Without the shunt, or with 1 TOhm, one cell at slow_cold finds no operating point at 100 nA, and with 100 TOhm at none of 100 nA, 1 uA and 20 uA, each failing at the ICH node. A line of four cells at 20 uA (row line_four) finds none even with 10 GOhm: the divider of the last cell goes beyond the resistors' range during gmin stepping and every node ends as NaN.

    Nothing stops an ideal sink from pulling ICH or IHY below VSS while the solver searches, so the copies of PR and HP0 can carry very large currents and drive the divider's rppd units beyond their range. Each pin now carries the drain junction of a 1 um by 0.13 um NMOS (drain, gate and source on the pin, body at VSS), which leaks 1.6 pA at 1.26 V, ff and 125 C and takes 2 uA at -0.6 V. Channel clamps were rejected: an NMOS with its gate at VSS leaked 2 nA to 18 nA at fast_hot and a PMOS diode 1.5 nA to 14 nA. With the clamps, one cell at slow_cold converges at 100 nA, 1 uA and 20 uA with 1 TOhm and with no shunt. Without a shunt the held ramp with IN low sits at 0.717 V at slow_cold, above vh, where q is held by the keeper alone, and before the clamps one case converged through the transient operating point into a state above VDD. The line of four at 20 uA still finds no operating point with any shunt (attempts: the sign-off options, 1 TOhm and no shunt before the clamps; the sign-off options after them). With the clamps in place the sign-off options carry a 1 TOhm shunt, which adds at most about 1 pA to a node.

Discharge mirror in columns and short discharge steering devices
    The plan's eight columns a device were built as three, each a narrow 8 um top over 66 segments of 0.13 um in 0.5 um fingers (W/L 62 at the top against 6.7 for the column), because three columns of separate instances already average over about 200 instances a device and keep the gate line's capacitance near the old stack's. The discharge steering devices XNR and XND and their replica went to 0.13 um in 0.5 um fingers, vd went from five to eight R_1 units above VSS with one replica unit's current returned from vd to VSS, and the trim DAC's gate-switch PMOS became 1 um long, because at 0.13 um the off one of each bit leaked about 1.6 nA from VDD into pb at fast_hot. One variant went back to 0.3 um steering devices with two-instance tops and vd seven units up; it doubled dn's capacitance to 64 fF and raised the current with no I_ch to 7.9 nA at fast_hot, and was dropped.

    Single benches through ``signoff sim`` on the schematic with estimated wire loads and the sign-off options (shunt 1 TOhm), before and after the change, at fast_hot: held-ramp leakage 0.685 % to 0.073 % (limit 0.3 %), copy-ratio change 15.7 % to 5.9 % (2 %), current with no I_ch 4.77 nA to 3.64 nA (5 nA), DAC step error 4.30 % to 3.06 % (2 %), DAC match 2.76 % to 0.87 % (1 %), charge against discharge current 0.95 % to 0.43 % (0.2 %), pc against DAC B's drain 5.49 mV to 3.92 mV (3.5 mV), slope ratio 0.80 % to 0.17 % (0.3 %), short-pulse error 2.52 % after the change (3 %). Three rows moved the wrong way: dn against N0's drain 39.8 mV to 48.0 mV (0.8 mV), the smallest saturation margin -106.8 mV to -97.7 mV (30 mV, a small gain), and the charge moved at dn or pc over a traverse 0.68 fC to 0.88 fC (0.1 fC). The rise-to-fall error after a long park at 1 uA went from +14.7 % to -6.6 % (limit 1 %) and at 100 nA from +44.7 % to -14.8 % (3 %): with XNR no longer leaking, the parked-high ramp now creeps upwards, and the sign of the error turned. At slow_cold after the change the trim picked a delay of 41.25 ns at 1 uA, the sweep gave 5.88 ns at 20 uA (6.39 ns before) and 324 ns at 100 nA, and the divide bench found its operating point and counted a division of 15 against the 7 to 9 it derives from the ramp's steps; at typical the function bench passed.

Failures met on the matched cell
--------------------------------

Each entry below is a failure met while building the plan above, with its cause and the fix. The figures come from ngspice runs of the schematic made outside the sign-off, with the sign-off's corner models and options, at the corner named (typical unless said) and at 1 uA and the code named; those runs are not kept. The figures of the sign-off run are in the datasheet.

Stack segments with the wrong body
    The first transient with the new mirrors gave a rise-to-fall error of -30 %, although the DC currents onto a held ramp agreed within 0.2 %. Each segment of the NMOS stacks had its body on its own source, so the upper segments ran with a forward body bias. The stacks now take the body as a port, tied to VSS.

N0 at another drain voltage than Nc
    With N0 as a plain diode at 0.33 V and Nc at dn (0.12 V to 0.15 V), Nc carried 3 % less than N0. N0's diode now runs through copies of both conducting steering devices (XMR and XMN), so its drain sits at dn like Nc's. The DC currents then agree within 0.2 % at typical.

Dump side at VDD
    With the dump device of the discharge pair draining from VDD, dn sat 24 mV higher while dumping than while discharging, and every traverse began by moving that charge. The dump devices now drain from followers (XDF, XPF), and the rise-to-fall error went from -30 % to -15 %.

Wide drain on dn
    Nc's top segment was 145 um wide, so dn carried about 150 fF and the 16 mV that dn drifted over a traverse took about 8 % of the charge. The top segment of each stack is now 9 um wide. It holds the inner node still, dn carries a few tens of fF, and the error fell to about -2 %.

Replica sink starved at fast_hot
    At fast_hot and 100 nA, pc rose to 1.24 V and both DACs left saturation. The charge replica's sink was a copy of N0's gate line, which collapses once DAC B leaves saturation, so the state held itself. The replicas are now fed by PR units, and the charge replica has its own sink mirror. The off pull-ups of the charge pair drivers leaked 12 nA into von_p at 0.13 um, more than the replica's 14 nA, so they are 0.26 um long.

Replica current lifting the taps
    With three PR units into vd, the taps rose by 0.1 V at 20 uA, pc followed vt to 0.98 V at slow_cold and the charge current fell 15 %. The discharge replica now takes two units (35 mV at 20 uA) and the charge replica is sunk to VSS.

Dump level of the discharge pair
    With dn's dump one V_GS below vt, near the top of the ramp, dn moved about 9 mV a traverse. Adding 50 fF to dn moved the rise-to-fall error by -1.7 %, 50 fF on pc by +0.6 %. The follower's gate is now vh, so the dump sits near vl, where the discharge ends, and the error at typical is -0.1 %. Replica followers that put the dumps exactly at vl and vh made it worse (-1.0 % at typical): the follower and its replica work at drain voltages 0.6 V apart, and their V_GS differ by 70 mV.

Ramp load in each direction
    With 0 V probes at the ramp side of XPR and XNR, the charge that each traverse takes, over the voltage it moves, came to 155.9 fF charging and 155.9 fF discharging at 1 uA and code 7. The comparator's direction-dependent load is below what this measurement resolves, so the remaining rise-to-fall error comes from dn and from timing, not from the ramp's capacitance.

Kick cancellers
    The charge pair's gate swing kicks the ramp by about 25 mV at each switch, the discharge pair's by about 15 mV. Half-width MOS dummies driven by the other gate of each pair were tried. They added a load that depends on the state and moved the error from -3.5 % to -4.0 %, and were removed. Every traverse takes one start kick and one stop kick of each pair, so the kicks lengthen the rising and the falling delay alike.

Regenerative comparator load
    A weak NMOS across the comparator's diode load, driven by its output, was tried for speed. It added 100 mV of hysteresis at 5 mV/ns and held the comparator in one state at 120 mV/ns, and was removed.

Operating point of a loaded cell
    At slow_cold and 100 nA a cell driving the next one found no operating point with 1 TOhm on every node, and with 10 GOhm it found one with the ramp at -0.09 V and the charge pair off. Transients at slow_cold stopped with a time step too small at the I_ch pin. The sign-off options are now 10 GOhm on every node (at most 50 pA onto the ramp, 0.05 % of the ramp current at 100 nA), a current tolerance of 10 fA, a gmin of 10 fS and a charge tolerance of 0.1 aC; with 100 GOhm the sweep at slow_cold still failed its operating point at 2 uA in the CI run of commit 54266f5, and no smaller set of these served in the runs made. Nodesets on the pins' gate lines converged for some values and not for others 10 mV away. The cell itself still needs the shunt, so the requirement that a line of cells converges without options is not met.

Jitter bench on the new comparator
    The jitter bench stopped at fast_hot because q flipped at the DC sweep step where cmp switched, and at slow_cold because the 0.5 mV sweep left the balance a few tens of uV off, with cmp at 0.16 V. The bench now requires q to hold only until cmp crosses, and accepts cmp between 10 % and 90 % of the supply at the balance point; a point off balance lowers the stage's gain, so the estimate can only come out higher. These are bench changes, not circuit fixes.

Start-up of the NMOS gate line
    The function bench from a supply ramp lost every edge after power-up in its 7.3 us window. DAC B alone charges the 40 pF gate line of N0 and Nc from 0 V, which takes about 15 us at 1 uA and ten times as long at 100 nA. The bench now runs for 25.3 us and judges the edges after 24 us, and the datasheet states the start-up time.

Comparator flicker noise
    With a mirror load of 0.5 um by 0.13 um the jitter estimate at fast_hot was 286 ps, the trip at vl carrying 1.14 mV rms. The load is now 2 um by 0.5 um (237 ps at fast_hot), which slowed the vh trip from 0.9 ns to 1.2 ns at 120 mV/ns and typical, and sped the vl trip from 0.8 ns to 0.6 ns.

Delay at 20 uA
    The delay at 20 uA misses its limit of 4 ns at every corner but fast_hot. Three attempts were made, and then the comparator was analysed.

    1. Enables taken from cmp directly, a single-stage comparator with an NMOS mirror load and an 8 uA tail: 4.1 ns to 6.3 ns over the corners, the comparator taking 1.2 ns to 1.4 ns at 120 mV/ns.
    2. Tail raised to 16 uA: 3.8 ns to 4.6 ns, 5.1 ns to 5.3 ns at the slow corners.
    3. Minimum load, mirror and inverter devices, 4 um tap switches: 3.9 ns (fast_hot) to 5.1 ns (slow_cold), the comparator taking 0.8 ns to 1.0 ns at 120 mV/ns. The mirror load then had to grow to 2 um by 0.5 um for the jitter limit (below), and run b646bf5 gives 4.35 ns to 5.87 ns, the comparator taking 1.46 ns to 1.53 ns at the slow corners.

    On the extracted core (run d929a43) the delay at 20 uA is 5.06 ns (fast_hot) to 7.27 ns (slow_cold), the extra wiring on the ramp, dn and pc adding about 0.7 ns to 1.4 ns, and the comparator's tail keeps -68 mV above its saturation voltage with both inputs at vh at slow_cold (row tail_headroom).

    At the vh trip at slow_cold the pair carries its tail with its gates at 0.50 V, so the common source rises to within 0.1 V of VDD and the tail loses its current just when the output must slew. A wider pair makes the output node slower (8 um: 2.8 ns at slow_cold). The first stage needs about sqrt(2 C V / (g_m s)), 0.45 ns at 10 fF and 120 mV/ns, before the logic, so the remaining levers are a preamplifier with a regenerative second stage or a comparator bias that grows with I_ch, which the plan excludes.

Rise-to-fall error
    Three recorded attempts on the matched mirrors, at 1 uA and typical on the schematic: the V_DS-matched mirrors (-30 %, DC currents within 0.2 %), the dump followers and the narrow top segment (-2 % to -3.5 %), and the dump near vl (-0.1 % at typical, -0.05 % at slow_cold, +1.7 % at fast_hot, -3.0 % at slow_hot). The remaining spread over the corners follows how far each dump sits from its tap, which depends on the followers' V_GS at each corner.

Failures met on the drawn core
------------------------------

Unless a CI run is named, the figures in this section come from single benches run by hand through ``signoff sim`` at one corner, or from short ngspice runs of one whole-cell deck, on the extracted core; those runs are not kept.

Core drawn again for the present circuit
    The drawing of run 0e1d0b5 predated the mirror in columns, the 0.13 um discharge steering devices, the return of one unit from vd and the long DAC gate switches, so LVS failed and the extraction was refused. The core is now drawn for the present circuit, and the estimated wire loads were removed from the core's schematic in the same change, since the cell now simulates the extraction. N0 and Nc are six columns side by side in the order N0, Nc, Nc, N0, N0, Nc, each one series run of gates along 115 rows of 0.5 um fingers, with the 8 um top in the upper 16 rows and a substrate tie column between neighbouring columns. XNR and XND are 12 rows of two fingers on shared ramp, dn and dumpn strips. The comparator sits directly above the switch stage's logic and reaches q, qb, cmp and cmpb through short Metal2 risers, the ramp capacitor lies between the steering pairs and the comparator's input, and the on-level capacitors stand at the core's east edge. DRC and LVS are clean, the area is 53,107 um2, and the core bench passes at typical, slow_cold and fast_hot (q delays of 37.56 ns, 46.37 ns and 31.24 ns at 1 uA), all in the core's own sign-off run on commit db03d82, on the extracted core.

    The wiring bench gave these figures in fF from the reduced extraction after each floorplan step, on the extracted core, in the core's own sign-off runs on the commits of the drawing work (5664161, 98ee285, ee54066, 01f0d29, 9b8393d and 57f6f13, column by column). Run ceed530 gave the final column again.

    =======  =======  ===================  ===========  ==========  =============  =====
    net      redrawn  comparator on logic  buses apart  gate buses  tail refolded  final
    =======  =======  ===================  ===========  ==========  =============  =====
    cs       23.28    23.25                23.25        23.25       11.91          11.91
    cmp      15.01    11.63                10.88        10.87       10.87          8.19
    cmpb     11.99    7.60                 7.41         7.41        7.41           6.46
    q        15.99    10.54                9.98         9.97        9.97           8.54
    qb       20.93    14.24                11.62        11.64       11.64          9.35
    nandc    10.15    9.37                 8.04         8.12        8.12           8.13
    nandd    9.71     9.01                 7.63         8.42        8.42           9.20
    chg      9.71     9.11                 7.44         7.23        7.23           7.09
    dis      8.97     8.55                 5.84         6.36        6.36           6.44
    gate_pr  12.64    11.88                9.74         6.18        6.18           6.18
    gate_pd  12.44    11.87                9.93         6.14        6.14           6.14
    gate_nr  11.57    10.85                8.35         7.17        7.17           7.17
    gate_nd  9.88     9.03                 7.34         7.04        7.04           7.06
    d1       1.66     1.65                 1.65         1.65        1.65           1.65
    d2       2.34     2.34                 2.34         2.34        2.22           2.22
    pc       54.26    53.89                53.89        53.92       53.92          53.92
    dn       23.05    21.83                21.74        21.75       21.75          21.07
    =======  =======  ===================  ===========  ==========  =============  =====

    The last column also has IN and its inverse moved under the logic row and dn's line on Metal5. Every stop-path net but d1 and d2 stays over its 3 fF. cs is set by the tail's own 128 um of gate edge beside its drain strips (5.5 fF to IHY and 3.5 fF to VDD), and the switch stage's nets by the Metal3 buses that join its gates; reaching 3 fF needs the drivers placed at the steering pairs' gate bars and the logic joined without buses, which was not tried. pc is set by the DAC array's drain collectors (16.6 fF to VDD, 10.1 fF to VSS, 8.6 fF to ICH) and needs a change to the array. dn crosses three interleaved Nc columns whose drains lie at least 140 um apart.

Substrate ties inside the ramp mirror
    The first routed core passed DRC and LVS but failed the latch-up rule LU.b in the project's rule script: the middle of the ramp mirror lay 43.75 um from the nearest substrate tie, because its poly fingers run through every row and only the ring around the 89.5 um by 210 um array tied the substrate. A single tie column at the VSS strip would still leave 23 um, so each row is now broken at strips 50 and 110 (node t49 of each half) with a 0.3 um ptap column in each gap, and the broken strips are joined on Metal2. The worst distance is 15.66 um, and the core grew from 51,799 um2 to 52,364 um2.

Extracted core too slow to simulate
    Magic extracts the core as 46,094 single fingers and 10,886 capacitors. An edges bench at typical took 484 s against 110 s on the schematic. Merging the parallel fingers back into 282 devices alone left a 300 ns transient at 61 s against 13 s, because the Metal3 links of the mirror cross every strip and couple each stack node to about 160 others, a dense block in the matrix. The couplings between two nodes inside the N0 and Nc stacks are now grounded at both ends (9,564 of them), which moved that transient's delay by 0.06 % (40.277 ns against 40.253 ns) and brought it to 15.7 s. Couplings to every other net are kept.

Jitter bench on the extracted core
    The first CI run on the extracted core (run 71e67ea) stopped the jitter bench at slow_cold: the operating point of the noise run at the vh trip landed with q high, the other state that the C-element holds while IN and cmp disagree, although the run was seeded from a settled transient. The noise runs and the balance sweeps now tie q to its state through 100 Ohm, which carries no current in that state (10 kOhm was not enough, because q's own inverter held out against it at 0.87 V). The balance then also missed by enough to leave cmp at 0.04 V, because the stage's gain at slow_cold is about 1 V/mV against the sweep's 0.5 mV steps, so a second sweep in 2 uV steps over 1 mV either side now finds it.

Sign-off run too long on the extracted core
    The same CI run (run 71e67ea) took 33 minutes, against 30, because every capacitor of the extraction stayed a separate element (20,461 after grounding the stack couplings), which made the whole-cell benches 1.6 to 2 times slower than on the schematic. Parallel capacitors between the same two nets are now summed (1,333 remain), and a 300 ns transient then ran in 14.0 s against 13.1 s on the schematic, with the same delay as before the merge.

Sign-off run too long after the mirror in columns
    CI run 693c542 took 3,512 s, and its spec check alone 2,817 s. The benches' run folders add up to 21,600 s of ngspice time, so the eight cores were busy for almost the whole run: the function bench took 5,229 s over its four corners, the 30 mismatch samples 4,180 s, the divide bench 2,835 s and the sweep 2,459 s. The time step, not the number of runs, set the cost. The function bench at typical took a step of 0.2 ns to 0.4 ns through its whole 25.3 us, and a maximum step of 5 ns in place of 1 ns cut its time points by only 15 %, because the steps were set by the truncation error of the logic nodes against the charge tolerance of 0.1 aC in the sign-off options. With ngspice's default of 10 aC, single runs by hand on the schematic gave the following. The production trim's deck at typical took 3,124 time points against 5,167 and its OUT edges moved by 14 ps or less. The function bench at typical took 49,643 points against 85,949 at the 5 ns step, 564 s against 1,056 s, and its delay moved from 38.373 ns to 38.362 ns. The sweep at slow_cold (``signoff sim``) gave 5.8762 ns at 20 uA against 5.8760 ns in run 693c542, 42.749 ns against 42.769 ns at 1 uA and 324.07 ns against 324.08 ns at 100 nA, each point in 35 s to 56 s against 69 s to 88 s. On the core drawn again, however, the sign-off run of commit 4bbe2a8 with 10 aC stopped many transients with a time step too small at ICH (the function bench at slow_cold at 15.6 us, the hold bench at typical at 0.91 us, the sweep's 100 nA point at slow_cold, the stop_path bench at slow_cold), and the hold bench's deck at typical ran past that point with 0.1 aC. With 1 aC the decks of most of those runs, run again by hand, went to their end with about a third fewer time points than with 0.1 aC (the forced-current hold at fast_hot, the first_edge, divide and stop_path benches and the sweep's 100 nA point at slow_cold, the hold bench at fast_hot), but the hold bench at typical stopped at 201 us with a time step too small at the supply of the testbench's load, and ran to its end with 0.1 aC (184 s). The charge tolerance therefore stays at 0.1 aC, and the sign-off run takes longer than the 30 minutes that CI aims at (see the README for the time of the last CI run). The benches that trim and then run the same deck at 1 uA and the reference code (the trim bench, the mismatch samples and the sweep's 1 uA point at typical) now take the trim run's result instead of running that deck a second time. On the extracted core the trim picks code 5 or 6 at typical, so that reuse seldom applies. The sign-off run of commit ceed530 on the extracted core took 3,459 s for ``make test`` in a clean clone, with 24,070 s of ngspice time: the function bench 6,541 s (its longest run 1,675 s), the mismatch samples 4,387 s, the sweep 2,938 s and the divide bench 2,763 s. The 30 minutes that CI aims at needs about half of that, and no change that keeps the benches' accuracy and convergence has been found yet.

Extraction before the reduced netlist exists
    The core's configuration names the reduced netlist, and the sign-off command's extraction refuses a configuration whose named netlist does not exist yet. The Makefile extracts through a copy of that configuration without the line (``build/extract.toml``), and the core's own run then checks the reduced netlist against the schematic and Magic's capacitance. The item is listed in the pending list as a tool limitation.

Core bench judged past its last edge
    The first cut of the core bench stopped 20 ns after its last IN edge, so that edge had no q edge and the bench reported a missed edge at typical. The transient now ends 120 ns after the last judged edge.

Extraction refused after the circuit changed
    In the first CI run after the mirror in columns (commit 7f8a32c), ``signoff extract`` refused the drawn core, because the drawing held 214 NMOS against 464 in the schematic, and ``make test`` stopped before either sign-off run. The Makefile now goes on when the extraction is refused, and the core's own sign-off judges the missing extraction (pex, its bench and its wiring rows fail and are listed as pending) until the core is drawn again.

Planted fault lost in the function bench's post
    With the discharge pair's gate drives swapped, the function bench at typical printed ``edges_ok = 0`` and then exited with an error, because the start-up figures need steady delays of both senses. The sign-off counts a crash as no catch. The post now gives the start-up figures only while OUT follows IN, and ``tests/test_function_post.py`` holds a stalled and a one-edge-lost table that give ``edges_ok = 0`` without an error.

Core bench post without its helper
    In the first core sign-off run on the drawing of the present circuit, the core bench gave no value at any corner, because its post script still imported a helper of the function bench's post that had been removed. Both posts now take their edge count from one function in ``gantry/count.py``, and ``tests/test_core_post.py`` gives the core post a known answer, lost edges and a missing or garbled table.

Planted circuit fault against the extracted core
    Once the cell simulated the extracted core, the planted fault with the discharge pair's gate drives swapped in the switch stage's schematic could no longer run: in the sign-off run of commit 4bbe2a8 the sign-off command refused the extraction as not matching the patched schematic (gate_nr and gate_nd wired differently), so the fault check failed with no item caught. A slip in a block inside the drawn core would have to be drawn as well. The circuit fault now sits in ramp_bias, which stays outside the core and is simulated on its schematic: the I_ch diode PR drawn with 11 units instead of 22, so every DAC unit copies twice its share of I_ch. On a patched copy the trim bench at typical measured 21.1 ns at code 7, clamped the pick to code 0 and gave 27.56 ns, against the 37.6 ns to 42.4 ns of row trimmed_delay_1u (``signoff sim`` on the extracted core, a single run outside CI).

Failures met by the review tests
--------------------------------

The review tests added with commit 0e1d0b5 found the failures below. The figures are from the CI run of that commit (run 0e1d0b5). The circuit changes made since are in the entries on the operating point and on the discharge mirror in columns above, with their single-bench figures; every row still missed stays in the pending list.

Held ramp leaking at fast_hot
    With IN held high at fast_hot and 1 uA the ramp loses 0.75 % of the ramp current (row hold_leak, limit 0.3 %). The cause is XNR, which leaks with its gate at VSS. XNR and XND as single 0.13 um devices in 0.5 um fingers (stacked switches were rejected by the design review, P1) brought the leak to 0.073 % at fast_hot on the schematic, and the short-pulse error to 2.52 %. The same leakage makes the delay depend on the park time before it, so the short-pulse row misses at fast_hot as well (4.49 % against 3 %).

Forced-current hold losing an edge
    At slow_hot and 100 nA with 1 nA forced into the ramp, the first cut of the forced-current bench lost an OUT edge. The low hold left the ramp above vh, OUT followed the next rising IN edge at once, and the falling delay that came after it started from 1.1 V and outlasted a 1.2 us input level. The bench now starts with two settling levels and follows the low hold with two levels, each three times its normal input level, and the datasheet states the port rule that this case needs. The circuit is unchanged.

Steering levels and saturation
    From 100 nA to 20 uA, dn sits up to 55 mV from N0's drain and pc up to 12.8 mV from DAC B's drain (slow_cold). The conducting steering devices and Nc's narrow top segment work about 100 mV below V_DSsat at fast_hot and slow_cold. The top segment is the likely cause of the dn mismatch. An 8 um top (W/L 62) and vd three R_1 units higher were tried with the mirror in columns: dn then sits 48.0 mV from N0's drain at fast_hot and the smallest margin is -97.7 mV, so neither row moved towards its limit. The conducting steering devices still work below V_DSsat, and the next attempt is a steering device wide enough to work in weak inversion at 28 uA.

First comparator inverter at fast_hot
    With vh selected and the ramp 50 mV above it, d2 rises only to near the tail node at fast_hot, and the skewed first inverter's PMOS, at 0.3 um by 0.13 um, rested at 7.19 uA against a budget of 2.66 uA (row crowbar_rest). At 0.15 um by 0.35 um the PMOS rests at 1.49 uA. At 0.3 um wide, lengths of 0.4 um and 0.5 um rested at 2.40 uA and 2.02 uA, but their gates loaded d2 and the rising trip at 120 mV/ns and slow_cold went from 1.785 ns to 1.877 ns and 1.910 ns. At 0.15 um wide, lengths of 0.26 um, 0.3 um and 0.35 um gave 1.98 uA, 1.72 uA and 1.49 uA with rising trips of 1.773 ns, 1.779 ns and 1.787 ns, and only the longest also meets early_trip at fast_hot (-27.0 mV before, -6.9 mV and -5.1 mV for the two shorter ones, -3.3 mV). A current-limited inverter was not tried, because a pull-up limited to about I_hy would charge cmpb too slowly on the falling trip. The weaker pull-up slows the falling trip at slow_cold from 1.02 ns to 1.31 ns at 120 mV/ns and from 1.91 ns to 2.85 ns at 5 mV/ns. The rising trip stays the slower one, so the comparator's row does not move, but the whole cell's delay at 20 uA and slow_cold rose from 5.88 ns to 6.15 ns (sweep bench), and the 0.3 um by 0.13 um PMOS was restored, because delay_20u is the binding row. A pull-up that is weak at rest and strong in the falling trip, such as a second PMOS switched on by cmp, is the next candidate. The figures come from the comparator and sweep benches on the schematic with estimated wire loads, single runs outside CI that were not kept.

Charge at dn and pc
    Over a traverse at 1 uA, pc moves 0.73 fC (slow_cold) to 1.05 fC (fast_hot) and dn up to 0.77 fC in run 0e1d0b5, against 0.1 fC, and 0.88 fC at fast_hot after the mirror in columns. The edges bench at fast_hot, with a copy of its deck that saves the inner nodes, shows two parts at dn. The discharge dump follower XDF has about 20 mV of V_GS at fast_hot, so dumpn sits near vh and dn is 11 mV higher while dumping than at the end of the discharge. At the stop of a discharge, gate_nr falls through XNRD at once while XNDD holds gate_nd low until ``dis`` falls, so both steering gates pass about 0.13 V together and Nc pulls dn 15 mV down at the instant the bench takes as the crossing. The charge at pc is von_p rising about 8 mV when gate_pr falls to it at each charge start (about 28 fC onto 3 pF), which the replica restores over about 1 us. Three attempts were made on the edges bench at fast_hot, on the schematic with estimated wire loads, in single runs outside CI.

    1. XNRD at 0.3 um by 0.26 um and XNDD at 0.3 um wide, so that gate_nd is up before gate_nr falls: dn 0.23 fC, pc 0.66 fC, slope ratio 0.17 % to 0.03 %, stop time at 20 uA unchanged at 1.85 ns, and the function bench passed at typical. The sweep at slow_cold then stopped at 97 ns with a time step too small at the load's supply, so the change was not kept.
    2. The same with an inverter on ``chg`` kicking 20 fF onto von_p at each charge start: pc 0.15 fC, but the kick returns at the stop edge, so von_p sat about 16 mV higher during the discharge and the slope ratio rose to 0.35 %.
    3. The first attempt with a 64 um on-level capacitor on von_p in place of the 45 um one: pc 0.37 fC, slope ratio 0.25 %.

    The charge at pc needs the gate charge kept off von_p, or von_p driven from a rail that does not scale with I_ch. A narrower dump follower was not tried, because at typical it would put the dump below vl.

Divided mode at 100 nA
    The divide bench (100 nA, 10 MHz input, code 7) misses at slow_cold after the mirror in columns because the division is irregular, not because of a counting error. The division is counted in input periods and N in levels of one sense, so a regular division is 2 N - 1. The run gave counts of 7, then seven of 8, then 9, and periods of 14 to 16 (mostly 15). The bench's swing over gain was 7.05 in both directions, so the expected N is 8, which equals the steady count. The taps are 190.5 mV apart, and the ramp moves a net 27.5 mV (rising) to about 30 mV (falling) a period. Each switch of a steering pair kicks the ramp through the gate coupling of XPR (-13.9 mV on, +16.5 mV off) or XNR (+5.5 mV on, -9.1 mV off). With the trip within a few mV of a level boundary, the turn-off kick and the comparator's delay put eight of ten trips into the level of the other sense, and q then waits for the next level of its own sense, so a phase takes 7, 8 or 9 levels depending on where it parked. The on-levels were not pumped: the gain a period of later phases matches the first within 0.2 mV.

    One attempt was made on the divide bench at slow_cold. A MIM from each dump-side gate to the ramp (3.2 fF from gate_pd and 2.1 fF from gate_nd) cut the kicks to 2.7 mV or less, but the first rising trip still came 5.1 ns after IN fell, because the comparator takes about 10 ns at 100 nA. With the top plate on the ramp the operating point at slow_cold failed, and with the plates swapped the transient stopped at 3.48 us with a time step too small at the supply of the testbench's load, so the bench gave no figure. The change was not kept. The figures come from the schematic with estimated wire loads, in single runs outside CI that were not kept.

Operating point under mismatch
    After the mirror in columns, 2 of the 30 samples of the mismatch bench at typical (samples 19 and 27, on the schematic) found no operating point: gmin stepping, source stepping and the transient operating point failed, the last with a time step too small at ICH, and a divider resistor was driven beyond its range during source stepping. The same happened in 1 of 10 samples of the comparator alone in the record by block. The 30 samples of the circuit before the change converged. The cause is not analysed yet. CI run 693c542 gave the same two failures. The 28 samples that converged give a rise-to-fall sigma of 2.06 % (mean -0.22 %, samples from -3.25 % to +4.43 %), against 2.43 % on the 30 samples of the circuit before the change (mean -0.19 %, samples from -4.54 % to +5.10 %), both on the schematic at typical and 1 uA, each sample trimmed.

Start of a traverse at 20 uA
    At slow_cold, in a copy of the stop_path bench's deck that saves the inner nodes, the charge start takes 0.69 ns. nandc falls 124 ps after IN, chg rises at 260 ps, and gate_pr comes within 10 % of von_p only at 506 ps, because the 1 um XGRN drives the gate of the 9 um XPR. While gate_pr falls, XPR's gate pulls the ramp down by about 17 mV, and the recovery and the row's 5 mV take about 150 ps more. The discharge start (0.54 ns) has the same parts, with gate_nr lifting the ramp by about 8 mV. Three attempts were made on the stop_path bench, and none was kept.

    1. XGRN 3 um, XGRP 2 um, the chg inverter doubled, XNRP 3 um, XNRN 2 um, XAC2 and XAD2 2 um: the start went from 0.71 ns to 0.55 ns at slow_cold, but the falling stop grew from 0.30 ns to 0.36 ns.
    2. The same with XGRP and XNRP at 2 um: 0.55 ns, with the rising stop grown from 0.56 ns to 0.58 ns.
    3. XGRN 3 um, XCHN 1 um, XCHP 1.5 um, XAC2 and XAD2 2 um, XNRN 2 um: 0.56 ns and a stop of 0.54 ns at slow_cold. At slow_hot the transient stopped at 30 ns with a time step too small at the supply of the testbench's load, so the bench gave no figure, and a variant without XNRN stopped the same way at slow_cold.

    The logic alone takes about 0.3 ns, and the kick is set by XPR's size, which the saturation margin holds, so sizing does not reach 0.3 ns. The figures come from the schematic with estimated wire loads, in single runs outside CI.

cmp to q at 20 uA
    At slow_cold, qb follows cmp after 194 ps (rising) and 212 ps (falling), and q follows qb after another 190 ps and 270 ps. The C-element's 0.5 um series pair drives about 12 fF on qb, and the q inverter drives the 4 um tap switch, the enables and the output buffer. Three attempts were made on the stop_path bench, and none was kept.

    1. The C-element's IN side at 3 um and 1.5 um, its cmp side doubled (XCP2 2 um, XCN2 1 um), the q inverter at 1 um and 2 um: 0.27 ns at slow_cold against 0.48 ns, with the crossing 14 ps longer.
    2. The IN side and the q inverter alone: 0.32 ns, still missed.
    3. The IN side at 3 um and 1.5 um, the cmp side at 1.5 um and 0.75 um, the q inverter at 1.5 um and 2 um: 0.26 ns at slow_cold and at slow_hot, against 0.48 ns and 0.46 ns, with the crossing 8 ps and 13 ps longer, because cmp carries more gate.

    The third meets the row, but the crossing, which is the larger miss, grew at both slow corners, and the edges bench at fast_hot and the supply bench were not run on it, so it was not kept. The figures come from the schematic with estimated wire loads, in single runs outside CI.

pc against DAC B's drain
    In the dc bench at slow_cold, pc sits 10.1 mV below db at 20 uA in the charge state with the ramp at vl, 5.9 mV below with the ramp at vh, and 1.4 mV below in the discharge state, and the difference falls below 1 mV at 100 nA. XPR then has 0.52 V (vl) or 0.33 V (vh) across it and XPD 0.21 V, while XMR has 0.19 V against a saturation voltage of 0.16 V, because N0's gate sits at 0.68 V. At equal current XPR's V_GS is 10 mV below XMR's. At fast_hot the charge state spans +0.2 mV to -3.9 mV and the discharge state is at +2.7 mV. Three changes were run in the dc bench's own levels deck, and none was kept.

    1. XMR and XPD at 10.2 um: 2.85 mV at slow_cold, with one operating point not converging, but 9.45 mV at fast_hot.
    2. XMR at 12 um by 0.4 um: 8.77 mV at slow_cold and 8.61 mV at fast_hot.
    3. N0 and Nc segments at 69 um: 9.42 mV at slow_cold.

    No width of XMR serves both corners, and the 8.7 mV between XPR at vl and XPD at slow_cold leaves at least 4.4 mV for any common offset. A fix needs XMR's drain nearer the middle of XPR's range, or a steering device with less drain sensitivity. The figures come from the schematic with estimated wire loads, in single runs outside CI.

Operating point on the extracted core
    With the core drawn again, the sweep at slow_cold on the extracted core found no operating point for its first run (the production trim, ss at 27 C): gmin stepping, source stepping and the transient operating point failed, the last with a time step too small at ICH. An ``op`` of the same deck converged only through its transient operating point, with the parked ramp at 1.31 V, above VDD. With IN low and q low both steering pairs dump, so the parked ramp has no DC level of its own, only the balance of leakages onto it. Removing the drain and source areas of XNR alone, whose junction sits on the ramp, made gmin stepping converge, and the schematic, which carries no areas for XNR, had found the ramp at 0.09 V at typical where the extraction found 0.60 V. Benches that start from an operating point with IN low now hold the ramp at VSS in it (``.ic``, released when the transient starts), as after power-up, which made the same run converge by gmin stepping. The first_edge bench already did so. The line benches do not, because their rows test the operating point that a user gets. In the sign-off run of commit ceed530 every one of the 30 mismatch samples found its operating point, but at slow_cold the edges bench's capacitance probe of dn and pc (an AC analysis, whose operating point the ``.ic`` does not reach) and the jitter bench's DC sweep of the held ramp towards the vh trip still found none, so those rows have no value there. The cell still gives the parked ramp no level of its own, which is the review's operating-point fault.

Failures met under a continuous input
-------------------------------------

On-levels walking under a continuous input
    Every whole-cell bench ran a few input periods of eight delays or more from an operating point, where von_n and von_p sit at their DC levels, so none saw the on-levels move. The walk benches (``benches/walk.py``) drive the whole cell at 1 uA, at the trim's 1.2 V and 27 C and with the code that the production trim picks, with three opening levels of seven delays and then 30 us of levels of 1.5 or three delays. On the extraction of the core as drawn at commit 4fdebf6, at the fast process (code 2, a single ``signoff sim`` run of the walk bench with levels of three delays and a largest step of 0.25 ns), von_n fell from 0.504 V to 0.341 V and von_p rose from 0.314 V to 0.572 V over the 30 us, and the rising and falling delays averaged 37.10 ns and 36.02 ns over the last 40 levels, against 37.6 ns to 42.4 ns.

    Each fall of gate_pr or gate_pd to von_p leaves its gate charge there, and each rise of gate_nr or gate_nd to von_n takes charge out. A testbench of the switch stage alone on the schematic (steer with ``ramp_bias`` and the divider, IN and cmp from sources, pc and dn fed by current sources, fast process at 27 C and 1 uA, von_n and von_p held by sources at their DC levels) measured 0.31 uA into von_p and 0.13 uA out of von_n at levels of 1.5 delays, 0.15 uA and 0.064 uA at three delays, and 0.46 uA into von_p at levels of one delay. The replicas hold von_p with 3/22 I_ch and von_n with 2/22 I_ch, about 136 nA and 91 nA, and the pumped current scales with I_ch like them, because the shortest level does. Four circuits were tried and taken back out before the present one, which is described after them.

    1. XBP's drain on a high-impedance node of its own, read by an inverting stage and a mirror onto von_p, so that the loop gain holds von_p: the loop ran in a relaxation oscillation, with the node swinging from 0 V to 0.65 V and von_p about 80 mV below its DC level on average, because the node's pole lay below the crossover and the sink can only pull down.
    2. A copy of each replica read in a current-mode node against a reference, with the shortfall mirrored 1:30 onto the rail: stable, but the copy of XBN, with its drain on a PMOS diode, read 1.75 times XBN's current at the fast process and 27 C and 0.73 times at slow_cold and 20 uA, so with 2.6 units of reference the von_n boost stood on at rest at slow_cold and lifted vd by 31 mV and von_n by 56 mV.
    3. The same with the copy of XBP at a third of its size and its vt draw replaced by fixed PR units: von_p sat 51 mV low at rest at slow_cold and 20 uA, and vt 29 mV high where the copy's current fell short of the units.

    4. The circuit that went furthest (commits 92d8ce4 and cc52515, drawn in 6611be5 and 4d90d8e) has a long NMOS cascode on the von_n copy, which holds its drain near von_n, a dead zone on each side (the von_p copy read 1.15 times against three units, 1.4 units of reference against the von_n copy's two), boost mirrors of 1:10, and mirrors that return each copy's current to vt or take it out of vd. On the same testbench it gave these rest levels and changes at levels of 1.5 delays, against the circuit of commit 4fdebf6:

    ===================  =================  =============  ==============  ===============  ===============
    condition            von_n rest (V)     von_n change   von_p rest (V)  von_p change     4fdebf6 change 
    ===================  =================  =============  ==============  ===============  ===============
    fast, 27 C, 1 uA     0.5112             -12 mV         0.2964          +22 mV           -103, +282 mV
    typical, 1 uA        0.5942             -8 mV          0.3216          +20 mV           -94, +249 mV
    slow_cold, 20 uA     0.8666             -7 mV          0.2282          +29 mV           -34, +173 mV
    fast, 27 C, 20 uA    0.6765             -8 mV          0.2067          +49 mV           -43, +136 mV
    fast_hot, 20 uA      0.6188             -10 mV         0.2661          +72 mV           -54, +161 mV
    fast_hot, 100 nA     0.3116             -20 mV         0.5040          +23 mV           -148, +423 mV
    ===================  =================  =============  ==============  ===============  ===============

    The figures are the change of the mean over the last 10 % of a 6 us run (1 us at 20 uA, 60 us at 100 nA); the circuit of commit 4fdebf6, still walking at the end of each run, ran 0.2 us at the fast process and 20 uA. At the fast process, 27 C and 1 uA, levels of about one delay (42 ns) give -17 mV and +29 mV, and levels of three delays -6 mV and +15 mV. At fast_hot and 100 nA the rest level of von_p was 65 mV lower than in the circuit of commit 4fdebf6, because the pull-ups' leakage into von_p (about 14 nA) leaves XBP with 2 nA of its 16 nA, and the boost sank that leakage. The testbench was a script outside the project and was not kept.

    With boost mirrors of 1:30 (XPBO four segments of 9 um, XNBO 4.5 um by 4 um) the changes were smaller (+14 mV and -6 mV at the fast process, 27 C and 1 uA, +50 mV and -3 mV at fast_hot and 20 uA), but the dc bench at fast_hot on the schematic gave a ramp current of 10.95 nA with no I_ch against 5 nA (row zero_input), where the circuit of commit 4fdebf6 gives 3.57 nA. With no I_ch the replicas starve, von_p floats up on the pull-ups' leakage and XPR leaves the DAC's leakage at pc; the boost mirrors' own leakage at zero V_GS held the on-levels instead, which the 1:10 mirrors avoided. Runs with either mirror made minimal put 4.5 nA of that on XPBO and 2.6 nA on XNBO. At 1:10, with XPBO in eight segments and XNBO 8 um long, the bench gave 4.63 nA at fast_hot and 3.92 nA at slow_hot, and the copy ratio at slow_hot stayed at 1.81 % against 2 %. These dc runs were single ``signoff sim`` runs on the schematic, not kept.

    A reviewer who had no part in the change read the circuit with 1:30 mirrors (commit 92d8ce4) on a testbench of the switch stage of its own, on the schematic, and found five faults:

    1. The boost holds the copy of XBP at 1/1.15 of three units, so XBP carries about 13 % less under a continuous input and the shortfall of the PR units feeding vt lands on vt. At fast_hot and 20 uA with levels of two delays, vt rose 33.5 mV and vh - vl 5.6 % (7.7 % at levels of one delay), so the delay at 20 uA grows with the input rate.
    2. The dead zones are thinner than the copies' mismatch. The copy of XBN and XBN are each 0.5 um by 0.13 um, so their pair has a sigma of 21.6 mV, and a copy reading 3 sigma low turned the von_n boost on at rest: at slow_cold and 20 uA von_n rose 130 mV and vh 63 mV. The copy of XBN already read below the threshold at slow_cold and 20 uA with no mismatch (0.672 against 0.70).
    3. Copies reading 3 sigma high leave the pumped change at -63 mV on von_n and +30 mV on von_p (fast, 27 C, 1 uA).
    4. Both loops ring with a damping ratio of about 0.15 after a step of the pumped current (von_n at 20 uA, both on-levels at slow_cold and 100 nA to 1 uA). No sustained oscillation was seen.
    5. At fast_hot the boost is not fully off at rest: with psense at 0.105 V at 100 nA, pboost cannot fall below 47 mV, and at 20 uA the return mirror of the von_p copy (drain at 0.83 V against 0.36 V for its diode) puts more into vt than the copy takes.

    The reviewer's runs used the 1:30 mirrors, and the circuit with 1:10 mirrors was not reread. The fixes the reviewer named are copies that are large, matched and drawn as several instances with a dead zone set by a mirror ratio, or regulation on the replicas' own currents, and a small standing bias in the boost diodes.

    On the extraction of that circuit's drawing, ``make walk`` met the rows walk_rise and walk_fall at the fast process (code 2): at levels of three delays the rising and falling delays averaged 38.21 ns and 37.78 ns over the last 40 levels, with von_n moving from 0.505 V to 0.501 V and von_p from 0.306 V to 0.313 V over the 30 us. Its run at levels of 1.5 delays had not finished when the change was taken out. The sign-off run of ``.ci/run`` on commit 8d51925, in a clean clone and sharing the machine with that ``make walk``, failed: the function bench had not finished after 30 minutes at any corner, the sweep at slow_cold stopped at 48 ps of its 2 uA point with a time step too small at the trim pin's source, and the jitter bench at slow_hot found both steering devices off at its hold point (0.19 pA and 1.5 pA against 0.62 nA). Those three failures were not analysed, and with the reviewer's faults open the change was taken back out, so that the circuit kept every row it met. The rows that ran in that run (extracted core) moved little: the rise-to-fall error's mean and 3 sigma reached 6.42 % against 7.99 %, the supply current at 20 uA was 126.9 uA against 114.8 uA, and zero_input at fast_hot 4.68 nA against 3.60 nA.

    The present circuit keeps each replica at its size and current, but its gate no longer sits on its drain. XBP's drain current flows into a stack diode (XRD), which is copied twice out of pg against seven PR units, and the unit left over flows in the diode XPGD. XPSH, four times XPGD, sinks from von_p against four PR units (XPUS) into it. XBN's drain current flows through a cascode from vt (XNC) into a PMOS diode (XNDD), which is copied twice into nq against five units out of it (XNSK), and XNSH, four times the diode XNGD, feeds von_n against four units out of it (XNDK). A pumped current then moves the replica's own current by an eighth of the pumped current, where before it took the whole of it from the replica. Each rail's 45 um capacitor sets the loop's dominant pole. The steady figures below come from single runs of the dc bench's deck outside the project, on the schematic, with the logic held in the charge state and code 7, and with DC currents in place of the pumping (0.3 I_ch into von_p and 0.13 I_ch out of von_n, as at levels of 1.5 delays). No change overshot its final value.

    ===================  ===============  ===============  ============  ==============
    condition            von_p change     von_n change     vt change     old circuit
    ===================  ===============  ===============  ============  ==============
    fast, 27 C, 1 uA     +16.2 mV         -9.6 mV          +2.8 mV       +528, -166 mV
    fast_hot, 100 nA     +16.2 mV         -15.8 mV         +0.3 mV
    slow_cold, 100 nA    +9.4 mV          -5.3 mV          +0.3 mV
    fast_hot, 20 uA      +98.4 mV         -14.0 mV         +54.8 mV
    slow_cold, 20 uA     +93.6 mV         -13.6 mV         +56.1 mV
    ===================  ===============  ===============  ============  ==============

    At 20 uA XBP works near the edge of saturation and its shortfall of an eighth of the pumped current comes from the three PR units that feed vt, so vt and the taps rise with the input rate (vh - vl by 16 mV in the last two rows). With XNSH and XNGD at eight and two squares, XNSH's leakage held von_n at 0.27 V with no I_ch at fast_hot, and the dc bench's zero_input rose from 3.6 nA to 8.2 nA. At 1.3 and 0.33 squares it gave 3.60 nA, against 3.57 nA for the old circuit (single dc runs on the schematic).

    The testbench's load steer, with its pb pin at VDD and its on-levels floating, stopped the schematic walk runs with the new circuit at 4.5 us and 11 us with a time step too small at its supply. With its on-levels tied to the rails instead, the trim's reference run at the slow process stopped at 176 ns on the extracted core in the same way. The load now has a ``ramp_bias`` of its own at 1 uA on its pb pin, so its loops hold its on-levels as in a biased cell, and that reference run passes. The operating point of the extracted cell then found no solution at typical in the sweep's 200 nA point and in the jitter bench's settling run, even with gmin and source stepping, and both found it once the deck gave von_n and von_p a starting guess (0.55 V and 0.4 V), which every whole-cell deck now carries. Moving the on-level capacitors' bottom plates (XCBN to VSS, XCBP to VDD), so that each loop would start from the side where its shunt is strongest, stopped the schematic function bench at typical at 10.9 us with a time step too small at the load's supply (the load then had its on-levels tied to the rails), and was taken back. The rails settle after power-up at the shunts' standing current, about 12 us at 1 uA by calculation, within the 15 us that N0's gate line takes.

    A reviewer who had no part in the change read it against the specification and the architecture on the schematic, with runs of its own (switch stage with both DACs, the mirror and the divider, DC pumping currents, AC loop gain by series voltage injection at the shunts' gates with 5 fF on each inner node, 30 mismatch samples at typical). Both loops showed a phase margin of 77 to 104 degrees and a gain margin of at least 15.3 dB at typical, slow_cold and fast_hot from 100 nA to 20 uA, at rest and under the pumping of levels of one delay, with unity-gain frequencies from 32 kHz (fast_hot, 100 nA) to 5.6 MHz. von_p holds up to 0.9 I_ch of pumping and von_n up to 0.35 I_ch. The reviewer reported these faults, and none of them is fixed:

    1. At 20 uA the taps move with the input rate, because XBP's shortfall lands on vt (vh - vl +5 % at typical with the pumping of levels of three delays, +14.6 % at fast_hot with that of levels of one delay). A copy of XBP's current feeding vt in place of the three PR units would remove it.
    2. At levels of one delay the rails move more than 10 mV (von_p +27 mV at typical and 1 uA, pc - vt from +3.9 mV to +22.4 mV). A loop factor near 20 would hold them.
    3. At fast_hot and 100 nA XNDD (four squares, about 4 nA of leakage against a 9 nA share) reads with 57 mV of V_SG, and XNDM copies it 19 % high, so dn sits 21 mV below vd against 15 mV at 1 uA.
    4. At slow_cold and 20 uA XBP works 42 mV above its saturation voltage, and XNSH and XBPS lose their margin under the pumping of levels of one delay.
    5. The spread of von_n over mismatch at typical and 1 uA is 18.0 mV against 11.1 mV, and that of dn - vd 14.2 mV against 9.8 mV, because XNSK against XSD sets XBN's current. Larger stacks of several instances would reduce it.
    6. The architecture states that the cell has no feedback amplifier, and the stability of the two loops is shown only by these runs outside CI.

    On the extraction of the drawing of commit 7ee5aeb, ``make walk``'s two benches met all three walk rows at the fast process with code 2 (single ``signoff sim`` runs with the testbench load's on-levels tied to the rails, the step before the load got its own ``ramp_bias``; on the schematic the levels-of-1.5 bench gave the same figures with either load). At levels of three delays the rising and falling delays averaged 38.14 ns and 37.71 ns over the last 40 levels, against 38.31 ns and 37.83 ns at the start of the run, and they were steady from the tenth level on, with von_n moving from 0.509 V to 0.502 V and von_p from 0.292 V to 0.302 V. At levels of 1.5 delays every one of the 489 OUT edges followed its IN edge, the delays averaged 37.76 ns and 37.46 ns over the last 40 levels, and von_n moved to 0.492 V and von_p to 0.314 V.

    The sign-off run of ``.ci/run`` on commit 4ad1bc7, in a clean clone with an empty HOME and with the extraction of that drawing, ended SIGNOFF OPEN on both configurations. Every row met before was met again, the supply current at 20 uA and 10 MHz was 134.4 uA against 114.8 uA, zero_input 4.01 nA at slow_hot and 3.67 nA at fast_hot, and the trimmed delay 37.91 ns to 40.12 ns. The first_edge rows and short_pulse, which had no value at slow_cold, were met there with the biased load, and so was line_four, whose line of four cells had lost edges at slow_cold and 20 uA. Its first run, on commit f69076c without the starting guess, was stopped after the sweep at typical and the jitter bench at typical and slow_cold had found no operating point.

Records outside CI
------------------

The make targets ``mismatch-300``, ``line``, ``crossings`` and ``settle`` run benches that are too long for CI through ``signoff sim`` (``records/records.toml`` adds the crossing corners and the line and settling benches to the sign-off configuration). The mismatch, line, settling and edges benches and the sweep simulate the whole cell on the extracted core, and the dc and comparator benches simulate single blocks on their schematics. The figures below come from those runs on the sources of commit 0e1d0b5, whose circuit and drawn core are those of run d929a43, and every miss is kept.

Mismatch by block after the mirror in columns
    ``make mismatch-blocks SAMPLES=10`` on the schematic of commit ab87a2d (the mirror in columns, before the notes that follow it), typical, 1 uA, each sample trimmed, mismatch on one block at a time, gave these rise-to-fall sigmas: ramp_mirror (N0 and Nc) 1.94 %, steer 1.10 %, comparator 1.04 % over the 9 samples that converged (the tenth found no operating point), trim_dac 0.23 %, ramp_bias 0.016 %, out_buffer 0.016 %, divider 0.005 % and ramp_cap 0.001 %. The root sum is 2.47 %. N0 and Nc still set the spread, although each device is now three columns, and the steering devices and the comparator come next at about half of it. The design review measured 2.96 % for N0 and Nc in one column, 0.59 % for the steering devices and 0.21 % for the comparator on the circuit before the clamps and the change.

300 mismatch samples
    At typical and 1 uA, each sample trimmed, the rise-to-fall error has a mean of +0.30 % and a sigma of 2.65 %, so mean and 3 sigma reach -7.66 % and +8.26 % against the specification's 3 %. The samples lie between -7.32 % and +9.06 %, and 73 of the 300 fall beyond 3 %. The trim picked code 7 in 192 samples, 8 in 104 and 6 in 4. The first 30 samples are the CI row's own (sample 1 gives 0.4285 % in both), and their sigma of 1.59 % understated the spread. With this mean the row needs a sigma of about 0.9 %, three times less than measured.

Line of eight cells
    Eight cells at code 7, each with its own I_ch and I_hy sources, each OUT driving the next IN, the first IN held low through an out_buffer and the last OUT loaded by a steer block and 5 fF. The operating point was run with the sign-off options, without the 10 GOhm shunt, and with the kit's defaults for all four convergence options (shunt, abstol, gmin and chgtol). At fast_hot it converged in all six cases, with every cell at defined levels and every ramp at 0.17 V (1 uA) or 0.19 V (100 nA), below vl. At slow_cold it failed with the sign-off options at both currents: gmin stepping, source stepping and ngspice's pseudo-transient operating point all failed, the last with a time step too small at the inner node of the input driver. Without the shunt, and with the kit's defaults, the operating point at 1 uA failed the same way after about 50 minutes of CPU time each. Without the shunt it failed at 100 nA too, and with the kit's defaults the run at 100 nA had not finished when the record's limit of 120 minutes stopped it, so it gives no figure. The requirement that a user's line converges without simulator options is therefore not met at slow_cold.

Crossings
    The dc, comparator and edges benches ran at the three crossings that the sign-off corners leave out, and the sweep ran at the crossing of R10 (ss with bcs R and C, -30 C, 1.14 V). Every block worked at every crossing. The crossing of R10 picked code 6 rather than the 3 the review expected, and its sweep gave 6.49 ns at 20 uA, 40.65 ns at 1 uA and 294.4 ns at 100 nA, monotonic. The rows that miss at the crossings also miss at a sign-off corner, except dac_steps at ss with bcs R and C (3.72 % against 2 %, judged at fast_hot only), which is listed in the pending list.

    .. list-table::
       :header-rows: 1

       * - Figure
         - ff, 1.14 V, 125 C, bcs
         - ss, 1.14 V, -30 C, bcs
         - ff, 1.26 V, 125 C, wcs
       * - trim code
         - 3
         - 6
         - 9
       * - slope ratio at 1 uA (%)
         - 1.60
         - -0.16
         - 1.12
       * - crossing to ramp stop at 20 uA (ns)
         - 2.22
         - 2.51
         - 2.11
       * - comparator trip at 120 mV/ns (ns)
         - 1.31
         - 1.28
         - 1.35
       * - comparator tail above V_DSsat (mV)
         - 86
         - -20
         - 117
       * - copy ratio change (%)
         - 4.02
         - 11.06
         - 2.14
       * - ramp current with no I_ch (nA)
         - 5.99
         - 14.30
         - 7.86
       * - trim step error at 100 nA (%)
         - 1.60
         - 3.72
         - 1.26
       * - discharge against charge at 100 nA (%)
         - 5.36
         - 8.52
         - 3.65
       * - discharge at vl against charge at vh, 1 uA (%)
         - 1.39
         - 1.40
         - 0.80
       * - current lost 50 mV past a tap, 20 uA (%)
         - 1.84
         - 0.58
         - 0.61
       * - pc against db (mV)
         - 5.2
         - 35.1
         - 3.2
       * - dn against N0's drain (mV)
         - 37.6
         - 83.5
         - 41.0
       * - smallest saturation margin (mV)
         - -104
         - -125
         - -96
       * - first comparator inverter at rest (uA)
         - 2.64
         - 0.0006
         - 4.35
       * - charge moved at dn or pc (fC)
         - 0.92
         - 0.92
         - 0.91

Gate-line settling
    The settling bench holds IN low, steps I_ch by 10 % and times both gate lines to within 1 % of their step at 100 nA, 1 uA and 20 uA. The figures are in the datasheet.

Failures met on the first cut
-----------------------------

Each entry is a failure met while designing the first cut, with its cause and the fix. Unless a CI run is named, the figures come from ngspice runs made by hand on the schematic, of the whole cell or of one block, at the typical corner (tt, 1.2 V, 27 C); those runs are not kept.

Discharge dump tied to ground by a net name
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first transient showed the ramp stuck at the bottom and no output edge. The gate net of the dump-side discharge device was called ``gnd``, which ngspice takes as the global ground even inside a subcircuit, so that device never conducted. The gate nets of the steering pairs are now ``gate_nr``, ``gate_nd``, ``gate_pr`` and ``gate_pd``.

Zero-current state of the discharge on-level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The operating point at 1 uA came out with ``von_n``, ``dn`` and ``da`` at 0 V and ``pb`` at 1.10 V. The replica that makes ``von_n`` was fed from P0's mirror, and P0 only conducts once ``von_n`` has turned on the copy of the steering device in its branch, so both stayed off. The replica is now fed from a PMOS copy of the charge-side replica, which the I_ch diode feeds directly.

I_ch diode and DAC units of different width
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the I_ch diode drawn as one 11 um wide stack, the DAC delivered 0.30 uA instead of 1.14 uA at 1 uA and code 7. The threshold of these short devices depends on width, and the 0.5 um units sat well above the 11 um diode. The diode is now 22 fingers of the unit's width (``ng=22``), and the DAC output came to 0.98 uA at the same point. The rest of the shortfall is the units' drain conductance (below) and is absorbed by the trim.

Delay 25 % long at the middle code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 170 fF of MIM the first whole-cell run gave 50.4 ns rising and 53.3 ns falling at 1 uA and code 7, which left the trim no room at the slow corners. The MIM was cut to 119 fF and then 106 fF once the comparator's delay was known, and run 615b4f3 picked code 7 at typical, 11 at the slow corners and 4 at fast_hot.

Divider current 25 % high
~~~~~~~~~~~~~~~~~~~~~~~~~

The taps came out at 0.564 V and 0.313 V against 0.45 V and 0.25 V. The I_hy mirror (2 um NMOS pair, 2 um PMOS copies) carried 10 uA into the string instead of 8 uA, because its copy works at 0.69 V of drain voltage against 0.27 V at the diode. The NMOS pair is now 8 um long and the PMOS copies 4 um. The string current is 8.7 uA (taps 0.495 V and 0.275 V), and the trim takes up the rest.

Charge pair drive stuck above its rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 20 uA the charge copy Pc was left with 0.16 V across it and the ramp slope fell from 0.175 V/ns to 0.13 V/ns. The gate of the ramp-side PMOS was pulled to ``von_p`` through a PMOS switch with its gate at 0 V, which cannot pass a level below its own threshold (0.53 V here), while ``von_p`` sits near 0.08 V at 20 uA. The four pair drivers are now inverters whose low-swing rail is reached through a transmission gate.

Steering devices at 0.13 um
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 0.13 um steering devices the rising delay at 1 uA was 50.4 ns and the falling 53.3 ns. ``dn`` moved by 30 mV between the dump side conducting (drain at VDD) and the ramp side conducting (drain at the ramp), because of the drain-induced threshold shift, and the DAC units' own drain conductance turned that into current. The steering devices are now 0.3 um long. The difference remains at about 7 % (rising faster), so the rise-to-fall row is unmet. The charge-side DAC sees the drain voltage of a steering copy whose drain is at ``pb`` (about 0.8 V), the discharge-side DAC that of a device whose drain is the ramp (0.24 V to 0.5 V), and the stacked short units have a drain conductance of about 0.5 % per 10 mV. The fix needs the two DAC drains held equal, and is left for the rise-to-fall work.

Comparator too slow at 20 uA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The delay at 20 uA was 5.77 ns against the limit of 4 ns. The comparator took 1.45 ns from the ramp crossing the tap to ``cmp``, and the ramp ran on for 0.24 V past each tap before the steering stopped it, so the next ramp had that much further to go. Two attempts were made and the first stage was then analysed; the row stays unmet.

1. Transmission-gate pair drivers (above), a ramp-side discharge device of W/L 40 and a push-pull gain stage copying each branch at twice its current: 5.14 ns.
2. A 1 uA bleed into each load diode of the first stage, so that neither gate collapses while the pair is switched hard: 5.1 ns, with the comparator still at 1.2 ns per trip.
3. Analysis of the first stage: the pair works in weak inversion, needs about 100 mV of overdrive to switch fully, and the ramp moves 0.14 V/ns, so the first stage alone takes about 0.7 ns. Meeting 4 ns needs a faster way to stop the ramp (a clamp just past each tap, or a tail current that grows with I_ch) and is left for the comparator work.

On-levels pumped by the pair drivers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The divide bench (100 nA, 10 MHz input) gave two OUT edges and then none. Each edge of the pair drivers moves a steering gate between its rail and ``von_p`` or ``von_n``, and that gate charge goes into ``von_p`` and out of ``von_n``. At 100 nA the replicas restored them with I_ch / 7 only, about 14 nA, against several tens of nA pumped at 10 MHz. ``von_p`` rose from 0.78 V to 1.06 V within 4 us, Pc left saturation and the ramp stalled. The replica currents were doubled to about I_ch / 3.7. The sweep's runs at 100 nA (two and a half input periods from an operating point) still work, but no longer run at 100 nA has been made, and the divided mode still fails. With this and the comparator's doubled gain stage, the supply current at 20 uA is 145.5 uA in run 615b4f3. The on-level shunts (on-levels walking under a continuous input) now take that charge.

Operating point at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first whole run stopped at slow_cold: the operating point at -30 C failed after gmin and source stepping, with every node at NaN, in the sweep and the jitter bench. The run converged without the next cell's load, or with the trapezoidal method, so the failure was marginal rather than a wrong circuit. A 1 TOhm shunt on every node (``rshunt=1e12`` in the sign-off options) fixed it, and adds at most about 1 pA to any node.

Time step at 100 nA
~~~~~~~~~~~~~~~~~~~

At slow_cold and 100 nA the sweep's transient stopped at 5.9 us with a time step too small at the I_ch pin. With ``trtol=1`` in the whole-cell testbench it runs, and at typical it moved the delay at 1 uA by 0.04 ns and at 20 uA by less than 0.01 ns against the default.
