gantry-delay datasheet
======================

gantry-delay is a current-controlled delay cell for the delay line of a DLL on IHP SG13G2. A copy of the charge current I_ch charges a MIM ramp capacitor while IN is high, and another copy discharges it while IN is low. A PMOS-input comparator compares the ramp with one of two taps of an rppd divider fed by a copy of I_hy, and the cell's state q, a Muller C-element of IN and the comparator output, selects the tap. The comparator output also stops the ramp directly. The delay is the ramp time between the taps plus the comparator and gating delay:

    delay = C_r * m_h * I_hy * R_2 / (k * I_ch) + t_int

A 4-bit trim sets k = (18 + code) / 22 for both ramp currents together. The charge current comes from a PMOS DAC of 2 um by 10 um units, and the discharge current from a second, interleaved DAC through a 1:1 mirror of large 0.13 um NMOS stacks. The steering pairs take their gate levels von_p and von_n from replicas on the divider taps, and a shunt on each rail, driven by four times the difference between its replica's drain current and PR units, takes the steering gates' charge, so the levels hold under a continuous input. The whole-cell figures below come from ngspice on the drawn core's reduced extraction, with ``ramp_bias`` and ``out_buffer`` on their schematics, and the comparator and DC rows simulate single blocks on their schematics. The run that made each figure is named beside it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Notes
   * - IN
     - input
     - CMOS levels
     - each level held longer than the delay; the first three levels after power-up and the first two after a hold must each last at least 6.5 delays
   * - OUT
     - output
     - CMOS levels
     - follows IN, delayed
   * - ICH
     - current output
     - 100 nA to 20 uA drawn out of the pin to VSS
     - the pin is the gate and drain of a PMOS diode at about VDD - 0.15 V to VDD - 0.72 V
   * - IHY
     - current output
     - 2 uA drawn out of the pin to VSS
     - the pin is the gate and drain of a PMOS diode
   * - TRIM3..TRIM0
     - input
     - static CMOS levels
     - k = (18 + code) / 22
   * - VDD, VSS
     - supply
     - 1.14 V to 1.26 V
     -

Port order: ``gantry_delay IN OUT ICH IHY TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS``.

Operation
---------

Charge runs while IN is high, q is low and the ramp is below the selected tap; discharge runs while IN is low, q is high and the ramp is above it. When the ramp crosses the tap, the comparator output stops the ramp, q follows IN, and the tap select moves to the other tap. The ramp is never reset to a tap, so the comparator's offset moves both trip points alike and drops out of the delay. While neither pair steers, each pair's current flows into a dump held near the level where its traverse ends (vl for the discharge pair, vh for the charge pair), so the node above each pair stays where the next traverse needs it.

A held input leaves the ramp on leakage alone. q cannot move against IN, so a hold produces no output edge, but leakage or an outside current can carry the parked ramp to a rail or past the tap it waits for. The first delay after a hold then lies between the logic delay alone (0.6 ns to 1.2 ns in run 0e1d0b5, extracted core of the earlier circuit) and (VDD - vl) / (vh - vl) normal delays after a high hold (at most 6.0) or vh / (vh - vl) after a low hold (at most 2.8). When the ramp left a low hold above vh, OUT follows at once and the second delay, which starts from near VDD, takes up to 6.0 delays. At power-up the ramp can start anywhere between the rails, and with I_hy at 2 uA the first delay is at most 3 delays for a rising edge from VSS and 6.5 delays for a falling edge from VDD. The first three levels of IN after power-up and the first two after a hold must therefore each last at least 6.5 delays, or an OUT edge can be lost. Power-up needs the third level because q can start low with IN low and the ramp above vh, in which case the first level moves nothing, the first rising edge passes at once and the long fall from near VDD comes in the third level, whereas after a hold q agrees with IN. At fast_hot and 1 uA the net current off the held ramp is 0.072 % of the ramp current (run ceed530, extracted core), so a cell parked for three delays comes back about 0.2 % off, by calculation. After a park of 32 delays at 1 uA, however, the falling delay comes back 3.2 % longer than the rising one at fast_hot, because the ramp parked high creeps upwards (row park_1u, unmet).

At power-up the gate line of N0 and Nc (about 40 pF) is charged from 0 V by DAC B alone, which takes about 15 us at 1 uA and about ten times as long at 100 nA, so the cell delays correctly only after that time (function bench from a supply ramp, edges judged after 24 us). After a step of I_ch the two gate lines settle as in the table below, and the NMOS line of N0 and Nc, the slower one, sets the bandwidth of the delay control. The figures come from the settling record (``make settle``, extracted core, IN held low, a step of +10 % of I_ch, settled to within 1 % of the step, on the sources of commit 0e1d0b5).

.. list-table:: Settling of the gate lines after a 10 % step of I_ch (us), extracted core of the earlier circuit (settling record, sources of commit 0e1d0b5)
   :header-rows: 1

   * - Corner
     - PMOS line, 100 nA
     - NMOS line, 100 nA
     - PMOS line, 1 uA
     - NMOS line, 1 uA
     - PMOS line, 20 uA
     - NMOS line, 20 uA
   * - typical
     - 7.0
     - 19.1
     - 2.06
     - 3.19
     - 0.49
     - 0.56
   * - slow_cold
     - 6.7
     - 13.3
     - 2.15
     - 2.87
     - 0.55
     - 0.59
   * - fast_hot
     - 9.2
     - 39.5
     - 2.22
     - 4.12
     - 0.51
     - 0.62

Under a continuous input each switch of a steering pair leaves its gate charge on von_p or takes it out of von_n, which at levels of 1.5 delays comes to about 0.31 I_ch and 0.13 I_ch (a switch-stage testbench on the schematic at the fast process, design notes). The shunts on the two rails take it, so the on-levels hold within about 20 mV. At the fast process, 1.2 V, 27 C and 1 uA with the trimmed code 2, 30 us of levels of three delays gave 38.14 ns rising and 37.71 ns falling over the last 40 levels, steady from the tenth level on. 30 us of levels of 1.5 delays passed every edge, with 37.76 ns and 37.46 ns over the last 40 levels and von_n and von_p within 18 mV and 22 mV of their levels at the start (rows walk_rise, walk_fall and walk_edges, ``make walk``, single runs on the extracted core of commit 7ee5aeb). At 20 uA a continuous input still lifts the taps, because the charge replica's shortfall of an eighth of the pumped charge comes from the tap vt (design notes).

A level of IN shorter than the delay leaves the ramp part-way, and it parks there until IN returns. The level is swallowed without an OUT edge and shortens the next delay of the same sense by its width, within 3 % of the delay (row short_pulse, 1.44 % at typical, 2.58 % at slow_cold and 2.63 % at fast_hot in run 4ad1bc7, extracted core). A clock whose half period is shorter than the delay is therefore divided rather than delayed. The division is not regular yet (see Open items). A DLL built from the cell must therefore acquire from the 20 uA end and keep the delay below half its input period.

Trim
----

The production trim runs once per part at 1.2 V and 27 C. It measures one mean delay (rising and falling averaged) at 1 uA and code 7, and picks the code from the delay's 1 / (18 + code) law, rounded to the nearest code. A pick outside 0 to 15 is clamped and reported. The law leaves out t_int, which the model will carry. The trim is implemented in ``gantry/trim.py`` and runs first in every command bench, at each corner's process.

Results
-------

The figures of the table come from ``make test`` on commit 4ad1bc7 in a clean clone (run 4ad1bc7). The whole-cell rows simulate the drawn core's reduced extraction, with ``ramp_bias`` and ``out_buffer`` on their schematics, and the comparator and DC rows simulate what their benches state. The sign-off command labels every figure of this configuration as schematic, because the configuration is of the models kind, but its netlists hold the extraction of the core. The corners are those of the locked limits: typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.14 V, -30 C, wcs R and C), slow_hot (ss, 1.14 V, 125 C, wcs R and C) and fast_hot (ff, 1.26 V, 125 C, bcs R and C). A blank cell is a corner at which the row is not judged, or a row with a corner that gave no value, which the sign-off leaves out of its table. That row is jitter, without a value at slow_cold, and its figures at the other corners are given under Open items. Where a bench runs several cases at one corner (forced-current hold, both park times), the cell gives the last case, and every miss is listed in ``signoff/pending`` with its worst figure. The rise-to-fall row gives mean and 3 sigma of 30 mismatch samples, -3.01 % and +7.92 % (mean +2.45 %, sigma 1.82 %). The trimmed delay is measured at 1.2 V and 27 C with each corner's process. The model row is not built.

.. include:: results.rst

The two tables below are records of the earlier circuit (before the pin clamps and the discharge mirror in columns) on its extracted core, from run 0e1d0b5. They show the behaviour around a hold, which the present circuit keeps in kind, and are not yet rerun.

.. list-table:: Run 0e1d0b5, extracted core of the earlier circuit, forced-current hold, 200 us each way, 1 nA into (+) or out of (-) the ramp
   :header-rows: 1

   * - Corner, I_ch, forced current
     - edges_ok
     - First delay after the high hold (delays, 6.0 or less)
     - First delay after the low hold (delays, 2.8 or less)
     - Second delay after the low hold (delays, 6.0 or less)
   * - fast_hot, 100 nA, +1 nA
     - 1
     - 0.002
     - 1.40
     - 0.78
   * - fast_hot, 100 nA, -1 nA
     - 1
     - 0.002
     - 1.63
     - 0.56
   * - fast_hot, 20 uA, +1 nA
     - 1
     - 0.13
     - 0.93
     - 1.02
   * - fast_hot, 20 uA, -1 nA
     - 1
     - 0.13
     - 0.98
     - 1.02
   * - slow_hot, 100 nA, +1 nA
     - 1
     - 3.66
     - 0.003
     - 3.63
   * - slow_hot, 100 nA, -1 nA
     - 1
     - 0.003
     - 1.69
     - 0.96
   * - slow_hot, 20 uA, +1 nA
     - 1
     - 1.30
     - 0.14
     - 1.28
   * - slow_hot, 20 uA, -1 nA
     - 1
     - 0.15
     - 0.98
     - 1.01

A first delay near zero is the logic delay alone: the hold left the ramp past the tap it waited for, so OUT followed IN at once.

.. list-table:: Run 0e1d0b5, extracted core of the earlier circuit, hold bench at 1 uA, 200 us each way
   :header-rows: 1

   * - Corner
     - First delay after the high hold (ns)
     - First delay after the low hold (ns)
     - Ramp drift over the high hold (mV)
     - Ramp drift over the low hold (mV)
   * - typical
     - 16.7
     - 51.8
     - -153.4
     - -75.7
   * - slow_cold
     - 25.6
     - 60.4
     - -144.3
     - -68.9
   * - slow_hot
     - 58.3
     - 1.09
     - +56.0
     - +263.4
   * - fast_hot
     - 0.60
     - 48.1
     - -315.6
     - -1.1

The steady delay at 1 uA was 33.2 ns (fast_hot) to 50.4 ns (slow_cold) in the same runs. A hold of 200 us moves the first delay after it by up to the whole delay, because the parked ramp drifts by up to 0.32 V (fast_hot); a DLL should not take the first edge after a long hold as a measurement.

.. figure:: delay_vs_ich.png

   Delay against I_ch at the trimmed code, each corner, run 4ad1bc7 (extracted core). slow_cold and slow_hot nearly coincide. The dotted lines are the 4 ns and 200 ns limits.

.. figure:: rise_fall_mismatch.png

   Rise-to-fall error of the 30 mismatch samples at typical and 1 uA, each trimmed, run 4ad1bc7 (extracted core). The dotted lines are the 3 % limits.


The jitter figures are estimates from .noise at fixed operating points, because ngspice has no periodic noise analysis and its devices are silent in transient. The cell is trimmed at the corner's process, 1.2 V and 27 C, and a transient at the corner's own supply and temperature gives each ramp's slope and duration. With the ramp node held at mid-swing by a source, .noise reads the ramp current, once with the charge path conducting and once with the discharge path, and the density is weighted by the ramp's own integration window. With the ramp held where the comparator balances, at each tap in turn, .noise at the comparator's gain node gives the noise of the taps and the comparator, referred to the ramp by the stage's low-frequency gain. Everything is integrated from 10 kHz, since the DLL tracks slower wander. Each delay carries its ramp noise and the noise of both trips, counted as independent, so the estimate errs high.

Layout and extraction
---------------------

.. figure:: core_layout.png

   The drawn core, from ``build/layout/core.gds`` (``make gds``, then ``scripts/plot_layout.py``). N0 and Nc lie along the bottom with the on-level capacitors at the east edge, the DAC pair above them, the divider at the top, and the switch stage on the right with the comparator above its logic and the ramp capacitor between them.

The core (the ramp capacitor, the switch stage, both DACs with N0 and Nc, the comparator and the divider) is drawn by ``scripts/draw_core.py`` with the kit's PCells. N0 and Nc are six columns side by side in the order N0, Nc, Nc, N0, N0, Nc, each one series run of 0.13 um gates in 0.5 um fingers under its 8 um top, with a substrate tie column between neighbouring columns. The two DACs are interleaved common-centroid with a ring of dummies, the divider's rppd units sit in one row with dummy ends, and every block has a substrate tie ring. The comparator sits directly above the switch stage's logic, the ramp capacitor between the steering pairs and the comparator's input, and the two 45 um on-level capacitors at the core's east edge. ``ramp_bias`` and ``out_buffer`` stay outside the core and are simulated from their schematics.

CI draws the core, measures the kit's rules LU.b and wide-metal spacing on it with ``scripts/rule_check.py``, extracts it with the sign-off command's Magic flow, and runs the sign-off command on the core's own configuration (``signoff/core.toml``): DRC, LVS, the extraction check, area, a short bench of the drawn core alone at every corner (``benches/core.sp``, one q edge for every IN edge at 1 uA), the wiring bench (``benches/wiring.py``, the wiring capacitance of the stop-path nets, pc and dn in the reduced extraction) and a planted fault, a via left out of the von_p route in the drawing, which LVS catches. Every whole-cell row of the cell's configuration simulates the reduced extraction of the core with ``ramp_bias`` and ``out_buffer`` on their schematics. A second planted fault runs there: the I_ch diode PR with 11 units instead of 22 in ``ramp_bias``, which doubles both ramp currents, so that row trimmed_delay_1u misses.

Magic extracts the core as single fingers with their capacitors. ``scripts/reduce_extracted.py`` merges the parallel fingers into 559 multi-finger devices with summed areas and perimeters and sums the capacitors that join the same two nets, which leaves 3,873. It also grounds couplings between two nodes inside the N0 and Nc stacks, by net name. The present drawing's inner column nodes carry Magic's generated names, so no coupling is grounded, and each inner node couples only to its two neighbours. The sign-off command's extraction check accepts the reduced netlist as matching the schematic and holding at least half of Magic's capacitance.

The core measures 279.9 um by 189.8 um, 53,107 um2 (the core's own sign-off run on commit db03d82 of the drawing work). The blocks' bounding boxes, read from the drawing, are:

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
   * - N0 and Nc, six columns with tie columns
     - 221.9 by 85.3
     - 18928
   * - DAC pair, 66 units common-centroid with a ring of dummies
     - 178.9 by 38.9
     - 6958
   * - on-level capacitors
     - 50.4 by 102.0
     - 5145
   * - switch stage
     - 95.0 by 39.3
     - 3735
   * - divider
     - 76.3 by 39.7
     - 3030
   * - comparator
     - 35.1 by 31.3
     - 1096
   * - ramp capacitor
     - 11.3 by 13.2
     - 149

The wiring capacitance of each stop-path net, pc and dn, from the reduced extraction (wiring bench, run db03d82 of the drawing work), against 3 fF for a stop-path net and 10 fF for pc and dn:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - cs
     - 11.9
   * - qb
     - 9.4
   * - nandd
     - 9.2
   * - q
     - 8.5
   * - cmp
     - 8.2
   * - nandc
     - 8.1
   * - gate_nr, chg, gate_nd
     - 7.2, 7.1, 7.1
   * - cmpb, dis, gate_pr, gate_pd
     - 6.5, 6.4, 6.2, 6.1
   * - d2, d1
     - 2.2, 1.7
   * - pc
     - 53.9
   * - dn
     - 21.1

Open items
----------

These are unmet or not built, and each is listed in ``signoff/pending`` with its figure and the attempts made (design notes). The figures are from run ceed530 on the extracted core unless another run is named.

* Delay at 20 uA: 4.44 ns (fast_hot), 4.96 ns (typical), 5.68 ns (slow_cold) and 5.93 ns (slow_hot) against 4 ns (run 4ad1bc7). The tap crossing to cmp alone takes 1.91 ns to 1.97 ns at the slow corners, and the comparator trips in 1.45 ns to 1.53 ns at 120 mV/ns with its tail 65 mV below saturation at slow_cold. Three two-stage comparators were tried and none was kept. The earlier drawing gave 5.06 ns to 7.27 ns (run 0e1d0b5).
* Rise-to-fall error: mean +2.45 % and sigma 1.82 % over 30 samples, so mean and 3 sigma reach +7.92 % against 3 % (run 4ad1bc7). N0 and Nc set most of the spread (1.94 % alone on the schematic).
* Stop path: IN to ramp start 0.77 ns to 0.84 ns, crossing to cmp 1.91 ns to 1.97 ns, cmp to ramp stop 0.62 ns to 0.69 ns and cmp to q 0.59 ns to 0.62 ns at the slow corners, against 0.3 ns, 0.5 ns, 0.3 ns and 0.3 ns. q to OUT meets its 0.2 ns. Every stop-path net but two carries 6 fF to 12 fF of wiring against 3 fF, pc 53.9 fF and dn 21.1 fF against 10 fF.
* Slopes: the rising ramp is 0.79 % slower than the falling one at slow_hot and 0.74 % at fast_hot against 0.3 %, and +0.07 % at typical. The stop time at 20 uA is 1.97 ns to 2.55 ns against 0.5 ns, and the charge moved at dn or pc over a traverse 0.55 fC to 0.81 fC against 0.1 fC. At slow_cold the edges bench, which gives these three rows, finds no operating point for its capacitance probe of dn and pc.
* Jitter: 170.7 ps (typical), 167.9 ps (slow_hot) and 226.4 ps (fast_hot), within 250 ps, but no value at slow_cold, where the bench's settling run finds no operating point (run 4ad1bc7).
* Divided mode at 100 nA and 10 MHz: the division is irregular at every corner.
* Park: after a park of 32 delays at 1 uA the delays differ by 3.2 % at fast_hot against 1 %, and by 14.7 % after 16 delays at 100 nA against 3 %.
* The design review's DC checks on copy ratio (6.2 % at fast_hot), trim steps (3.06 %), charge against discharge (0.39 %), the steering levels and saturation margins, the first comparator inverter's rest current (7.19 uA at fast_hot) and the early falling trip (27.7 mV at fast_hot).
* A line of eight cells found no operating point at slow_cold before the pin clamps, and has not been rerun. A line of four cells at slow_cold and 20 uA passes every edge (run 4ad1bc7). The parked ramp has no DC level of its own, so the benches hold it at VSS in their operating point.
* The Python model, its planted fault and the trim procedure on the model.
* The finding T4 of the design review has no row.
