gantry-delay datasheet
======================

gantry-delay is a current-controlled delay cell for the delay line of a DLL on IHP SG13G2. A copy of the charge current I_ch charges a MIM ramp capacitor while IN is high, and another copy discharges it while IN is low. A PMOS-input comparator compares the ramp with one of two taps of an rppd divider fed by a copy of I_hy, and the cell's state q, a Muller C-element of IN and the comparator output, selects the tap. The comparator output also stops the ramp directly. The delay is the ramp time between the taps plus the comparator and gating delay:

    delay = C_r * m_h * I_hy * R_2 / (k * I_ch) + t_int

A 4-bit trim sets k = (18 + code) / 22 for both ramp currents together. The charge current comes from a PMOS DAC of 2 um by 10 um units, and the discharge current from a second, interleaved DAC through a 1:1 mirror of large 0.13 um NMOS stacks. The whole-cell figures below come from ngspice on the schematic with estimated wire loads on the stop-path nets, pc and dn, and the comparator and DC rows simulate single blocks on their schematics. The core was drawn and extracted for an earlier version of the circuit. The drawing predates the pin clamps, the discharge mirror in columns and the 0.13 um discharge steering devices, so it no longer matches the schematic and is not simulated in the cell's rows until it is drawn again (see Layout and extraction). The run that made each figure is named beside it.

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
     - each level held longer than the delay; the first two levels after power-up or after a hold must each last at least 6.5 delays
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

A held input leaves the ramp on leakage alone. q cannot move against IN, so a hold produces no output edge, but leakage or an outside current can carry the parked ramp to a rail or past the tap it waits for. The first delay after a hold then lies between the logic delay alone (0.6 ns to 1.2 ns in run 0e1d0b5, extracted core) and (VDD - vl) / (vh - vl) normal delays after a high hold (at most 6.0) or vh / (vh - vl) after a low hold (at most 2.8). When the ramp left a low hold above vh, OUT follows at once and the second delay, which starts from near VDD, takes up to 6.0 delays. At power-up the ramp can start anywhere between the rails, and with I_hy at 2 uA the first delay is at most 3 delays for a rising edge from VSS and 6.5 delays for a falling edge from VDD. The first two levels of IN after power-up or a hold must therefore each last at least 6.5 delays, or an OUT edge can be lost. At fast_hot and 1 uA the net current onto the held ramp is 0.75 % of the ramp current (run 0e1d0b5, extracted core), so a cell parked for three delays comes back about 2 % off, by calculation.

At power-up the gate line of N0 and Nc (about 40 pF) is charged from 0 V by DAC B alone, which takes about 15 us at 1 uA and about ten times as long at 100 nA, so the cell delays correctly only after that time (function bench from a supply ramp, edges judged after 24 us). After a step of I_ch the two gate lines settle as in the table below, and the NMOS line of N0 and Nc, the slower one, sets the bandwidth of the delay control. The figures come from the settling record (``make settle``, extracted core, IN held low, a step of +10 % of I_ch, settled to within 1 % of the step, on the sources of commit 0e1d0b5).

.. list-table:: Settling of the gate lines after a 10 % step of I_ch (us), extracted core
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

A level of IN shorter than the delay leaves the ramp part-way, and it parks there until IN returns. The level is swallowed without an OUT edge and shortens the next delay of the same sense by its width, within 3 % of the delay (row short_pulse, which fast_hot misses). A clock whose half period is shorter than the delay is therefore divided rather than delayed. The division is not regular yet (see Open items). A DLL built from the cell must therefore acquire from the 20 uA end and keep the delay below half its input period.

Trim
----

The production trim runs once per part at 1.2 V and 27 C. It measures one mean delay (rising and falling averaged) at 1 uA and code 7, and picks the code from the delay's 1 / (18 + code) law, rounded to the nearest code. A pick outside 0 to 15 is clamped and reported. The law leaves out t_int, which the model will carry. The trim is implemented in ``gantry/trim.py`` and runs first in every command bench, at each corner's process.

Results
-------

All figures come from the CI run of ``make test`` on commit 0e1d0b5 in a clean clone with an empty HOME (run 0e1d0b5 below). The whole-cell rows (trim, delay, jitter, function, hold, forced-current hold, start from a rail, short pulse, divided mode, slopes, stop time, charge at dn and pc, supply and rise-to-fall) simulate the core's reduced capacitance extraction, and the comparator and DC rows (comparator trip, tail and first inverter, copy ratio, zero input, trim steps, DAC matching, charge against discharge, headroom, steering levels) simulate single blocks on their schematics. The corners are those of the locked limits: typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.14 V, -30 C, wcs R and C), slow_hot (ss, 1.14 V, 125 C, wcs R and C) and fast_hot (ff, 1.26 V, 125 C, bcs R and C). The rows below the jitter row are the design review's own checks; some hold at fewer corners, as named in the limit column, and a figure at another corner is printed by the same bench but not judged.

.. list-table:: Run 0e1d0b5, whole cell on the extracted core, blocks on their schematics
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - Trim code picked
     - 0 to 15
     - 7
     - 12
     - 12
     - 3
   * - Trimmed delay at 1 uA, 1.2 V, 27 C (ns)
     - 37.6 to 42.4
     - 40.54
     - 41.33
     - 41.33
     - 39.52
   * - Delay at 20 uA (ns)
     - 4.0 or less (stretch 2.5)
     - 5.66
     - 7.27
     - 6.97
     - 5.06
   * - Delay at 1 uA, corner's supply and temperature (ns)
     - 
     - 40.54
     - 43.27
     - 42.42
     - 38.47
   * - Delay at 100 nA (ns)
     - 200 or more
     - 304.0
     - 304.8
     - 289.4
     - 317.8
   * - Delay monotonic from 20 uA to 100 nA
     - yes
     - 1
     - 1
     - 1
     - 1
   * - Estimated rms jitter at 1 uA (ps)
     - 250 or less
     - 160.2
     - 134.8
     - 160.3
     - 222.2
   * - Function from a supply ramp (edges_ok)
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Hold, 200 us each way (edges_ok)
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Divided mode at 100 nA, 10 MHz (division_ok)
     - 1
     - 0
     - 0
     - 0
     - 0
   * - Slope ratio at 1 uA (%)
     - -0.3 to 0.3
     - 0.87
     - 0.61
     - 1.27
     - 1.17
   * - Crossing to ramp stop at 20 uA (ns)
     - 0.5 or less
     - 2.22
     - 2.97
     - 2.82
     - 2.20
   * - Comparator, crossing to cmp at 120 mV/ns (ns)
     - 0.5 or less (slow corners)
     - 
     - 1.46
     - 1.53
     - 1.35
   * - Comparator tail above V_DSsat, both inputs at vh, 20 uA (mV)
     - 30 or more (slow_cold, fast_hot)
     - 
     - -68
     - -82
     - 202
   * - Copy ratio change, 1 uA to 100 nA (%)
     - 2 or less (hot corners)
     - 13.4
     - 12.1
     - 14.9
     - 2.9
   * - Ramp current with no I_ch (nA)
     - 5 or less (hot corners)
     - 18.2
     - 19.1
     - 24.8
     - 6.7
   * - Trim step error at 100 nA (%)
     - 2 or less (fast_hot)
     - 3.23
     - 3.72
     - 1.87
     - 1.63
   * - Discharge against charge at 100 nA (%)
     - 1 or less (fast_hot)
     - 6.19
     - 8.40
     - 6.20
     - 5.50
   * - Discharge at vl against charge at vh, 1 uA (%)
     - 0.2 or less (typical)
     - 1.15
     - 1.11
     - 1.11
     - 1.40
   * - Current lost 50 mV past a tap, 20 uA (%)
     - 2 or less (slow_cold, fast_hot)
     - 0.59
     - 0.24
     - 0.65
     - 1.77

.. list-table:: Run 0e1d0b5, the design review's tests
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - Start from a rail, 1 uA (edges_ok)
     - 1 (typical, slow_cold, fast_hot)
     - 1
     - 1
     - 
     - 1
   * - First rising delay from VSS (delays)
     - 3.0 or less (typical, slow_cold, fast_hot)
     - 2.02
     - 1.87
     - 
     - 2.06
   * - First falling delay from VDD (delays)
     - 6.5 or less (typical, slow_cold, fast_hot)
     - 3.62
     - 3.04
     - 
     - 4.32
   * - Delay after a swallowed pulse of half the delay, error (%)
     - 3 or less (typical, slow_cold, fast_hot)
     - 1.33
     - 1.58
     - 
     - 4.49
   * - Net current onto the held ramp over the ramp current, 1 uA (%)
     - 0.3 or less (fast_hot)
     - 0.017
     - 0.015
     - 0.039
     - 0.754
   * - Charge moved at dn or pc over a traverse, 1 uA (fC)
     - 0.1 or less
     - 0.89
     - 0.73
     - 0.81
     - 1.05
   * - pc against DAC B's drain, 100 nA to 20 uA (mV)
     - 3.5 or less (slow_cold, fast_hot)
     - 
     - 12.8
     - 
     - 5.2
   * - dn against N0's drain, 100 nA to 20 uA (mV)
     - 0.8 or less (slow_cold, fast_hot)
     - 
     - 55.1
     - 
     - 37.3
   * - Smallest saturation margin, steering devices, DAC units and Nc (mV)
     - 30 or more (slow_cold, fast_hot)
     - 
     - -101
     - 
     - -103
   * - First comparator inverter at rest (uA)
     - 2.66 or less (fast_hot)
     - 
     - 
     - 
     - 7.09
   * - First comparator inverter's gap from its rail (% of VDD)
     - 10 or less (fast_hot)
     - 
     - 
     - 
     - 2.30

.. list-table:: Run 0e1d0b5, extracted core, forced-current hold, 200 us each way, 1 nA into (+) or out of (-) the ramp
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

.. list-table:: Run 0e1d0b5, extracted core, typical only
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Supply current, 20 uA, 10 MHz, control currents included (uA)
     - 150 or less
     - 118.6
   * - Rise-to-fall error at 1 uA, 30 trimmed mismatch samples (%)
     - -3 to 3 as mean plus and minus 3 sigma
     - mean -0.04, sigma 1.59, mean and 3 sigma from -4.82 to 4.74, samples from -2.30 to 2.96 (unmet)

.. list-table:: Run 0e1d0b5, extracted core, hold bench at 1 uA, 200 us each way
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

The steady delay at 1 uA is 33.2 ns (fast_hot) to 50.4 ns (slow_cold) in the same runs. A hold of 200 us moves the first delay after it by up to the whole delay, because the parked ramp drifts by up to 0.32 V (fast_hot); a DLL should not take the first edge after a long hold as a measurement.

.. figure:: delay_vs_ich.png

   Delay against I_ch at the trimmed code, each corner, run 0e1d0b5 (extracted core). The dotted lines are the 4 ns and 200 ns limits.

.. figure:: rise_fall_mismatch.png

   Rise-to-fall error of 30 mismatch samples at typical and 1 uA, each trimmed, run 0e1d0b5 (extracted core).


The jitter figures are estimates from .noise at fixed operating points, because ngspice has no periodic noise analysis and its devices are silent in transient. The cell is trimmed at the corner's process, 1.2 V and 27 C, and a transient at the corner's own supply and temperature gives each ramp's slope and duration. With the ramp node held at mid-swing by a source, .noise reads the ramp current, once with the charge path conducting and once with the discharge path, and the density is weighted by the ramp's own integration window. With the ramp held where the comparator balances, at each tap in turn, .noise at the comparator's gain node gives the noise of the taps and the comparator, referred to the ramp by the stage's low-frequency gain. Everything is integrated from 10 kHz, since the DLL tracks slower wander. Each delay carries its ramp noise and the noise of both trips, counted as independent, so the estimate errs high.

Layout and extraction
---------------------

.. figure:: core_layout.png

   The drawn core, from ``build/layout/core.gds`` (``make gds``, then ``scripts/plot_layout.py``). The ramp mirror lies along the bottom, the DAC pair above it, the divider and comparator at the top and the switch stage under its two 3 pF MIMs on the right.

The core (the ramp capacitor, the switch stage, both DACs with N0 and Nc, the comparator and the divider) is drawn by ``scripts/draw_core.py`` with the kit's PCells. The two DACs are interleaved common-centroid with a ring of dummies, the divider's rppd units sit in one row with dummy ends, and every block has a substrate tie ring. The ramp mirror's rows are broken twice for substrate tie columns, so that no N+ area lies more than 20 um from a tie. ``ramp_bias`` and ``out_buffer`` stay outside the core and are simulated from their schematics.

CI draws the core, measures the kit's rules LU.b and wide-metal spacing on it with ``scripts/rule_check.py``, and runs the sign-off command on the core's own configuration (``signoff/core.toml``): DRC, LVS, extraction, area and a short bench of the drawn core alone at every corner (``benches/core.sp``, one q edge for every IN edge at 1 uA). A planted fault runs there, a Via1 left out of the von_p route in the drawing, which LVS should catch. Since the drawing no longer matches the schematic, LVS fails without the fault as well, and both items are open. A second planted fault runs in the cell's configuration: the switch stage's discharge pair with swapped gate drives in its schematic, which the row function_typical catches, because OUT stops following IN.

Magic's capacitance extraction of the core holds 46,094 single fingers and 10,897 capacitors (run 0e1d0b5). ``scripts/reduce_extracted.py`` merges the parallel fingers into 282 multi-finger devices with summed areas and perimeters, grounds the couplings between two nodes inside the N0 and Nc stacks at both ends, and sums the capacitors that join the same two nets, which leaves 1,333. The stack couplings formed a dense block that made every time step about six times slower, and the separate capacitors made the whole-cell benches 1.6 to 2 times slower than the schematic (run 71e67ea). In a 300 ns transient at typical on the core as first routed, made by hand and not kept, grounding the stack couplings moved the delay from 40.277 ns to 40.253 ns, and summing the capacitors changed nothing. Couplings to every other net are kept. The sign-off command's extraction check accepts the reduced netlist as matching the schematic and holding at least half of Magic's capacitance, and every whole-cell bench simulates it.

The core measures 277.0 um by 189.0 um, 52,364 um2 (figure core.area_um2 of the core's sign-off run in run 0e1d0b5). The blocks' bounding boxes are:

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
   * - DAC pair, 66 units common-centroid with a ring of dummies
     - 176.0 by 38.9
     - 6846
   * - N0 and Nc, with two substrate tie columns
     - 91.6 by 210.4
     - 19269
   * - switch stage, under its two 3 pF MIMs
     - 94.9 by 49.4
     - 4689
   * - comparator
     - 35.1 by 31.3
     - 1096
   * - divider
     - 76.3 by 39.7
     - 3030
   * - ramp capacitor
     - 11.3 by 13.2
     - 149

Open items
----------

These are unmet or not built, and each is listed in ``signoff/pending``. The figures are from run 0e1d0b5.

* Delay at 20 uA: 5.06 ns (fast_hot) to 7.27 ns (slow_cold) on the extracted core against 4 ns, up from 4.35 ns to 5.87 ns on the schematic with estimated wire loads (run b646bf5). The comparator takes 1.35 ns to 1.53 ns a trip at 120 mV/ns, its tail falls out of saturation with both inputs at vh at the slow corners (-68 mV and -82 mV against the 30 mV margin the design review asks), and the ramp runs past each tap for 2.2 ns to 3.0 ns before it stops (design notes, delay at 20 uA).
* Rise-to-fall error: mean -0.04 % and sigma 1.59 % over the 30 samples of the row, so mean and 3 sigma reach -4.82 % and +4.74 % against 3 %. The 300-sample record on the same circuit gives mean +0.30 % and sigma 2.65 %, mean and 3 sigma from -7.66 % to +8.26 % (design notes). The sigma is about five times the mirrors' estimate and is not yet analysed.
* Slopes: the rising ramp is 0.61 % to 1.27 % faster than the falling one on the extracted core against 0.3 %, up from 0.26 % to 0.78 % on the schematic.
* Divided mode at 100 nA and 10 MHz: OUT divides IN by 14.6 to 17.6 at three corners, and at slow_cold the cell stops toggling after 5 OUT edges.
* The design review's DC checks on copy ratio, zero-input current, DAC matching and charge against discharge.
* The design review's tests that miss: the held ramp loses 0.75 % of the ramp current at fast_hot, a swallowed pulse moves the next delay 4.5 % off its rule at fast_hot, dn and pc move 0.73 fC to 1.05 fC over a traverse, dn and pc differ from their matched nodes by up to 55 mV and 12.8 mV, the steering devices and Nc's top segment work about 100 mV below saturation, and the first comparator inverter rests at 7.1 uA at fast_hot.
* A line of eight cells finds no operating point at slow_cold with the sign-off options (design notes, records outside CI).
* The findings T3 and T4 of the design review have no row.
* The Python model and its planted fault.
