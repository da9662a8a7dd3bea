gantry-delay datasheet
======================

gantry-delay is a current-controlled delay cell for the delay line of a DLL on IHP SG13G2. A copy of the charge current I_ch charges a MIM ramp capacitor while IN is high, and another copy discharges it while IN is low. A PMOS-input comparator compares the ramp with one of two taps of an rppd divider fed by a copy of I_hy, and the cell's state q, a Muller C-element of IN and the comparator output, selects the tap. The delay is the ramp time between the taps plus the comparator and gating delay:

    delay = C_r * m_h * I_hy * R_2 / (k * I_ch) + t_int

A 4-bit trim sets k = (18 + code) / 22 for both ramp currents together. Every figure below comes from ngspice on the schematic with estimated wire loads; no layout has been drawn or extracted yet. The run that made each figure is named beside it.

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
     - each level held longer than the delay; the first level after power-up or after a hold must outlast a full-rail ramp, C_r VDD / (k I_ch), about 140 ns at 1 uA by calculation with C_r of 130 fF
   * - OUT
     - output
     - CMOS levels
     - follows IN, delayed
   * - ICH
     - current input
     - 100 nA to 20 uA into the pin
     - sets the ramp current
   * - IHY
     - current input
     - 2 uA into the pin
     - sets the thresholds and the comparator bias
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

Charge runs while IN is high and q is low, discharge while IN is low and q is high. When the ramp crosses the selected tap, the comparator output flips, q follows IN, the ramp stops just past the tap and the tap select moves to the other tap. A held input leaves the ramp on leakage alone, and q cannot move against IN, so a hold produces no output edge.

A level of IN shorter than the delay leaves the ramp part-way, and it parks there until IN returns, so a clock whose half period is shorter than the delay is divided rather than delayed. When N high levels are needed to cross the taps, OUT toggles within the N-th level, so one OUT period spans 2 N - 1 input periods. A DLL built from the cell must therefore acquire from the 20 uA end and keep the delay below half its input period. In the first cut the divided mode is not yet reliable at 100 nA (see Open items).

The control gate lines settle after a step of I_ch with a time constant set by I_ch, so the delay's control bandwidth falls with I_ch. It has not been measured yet.

Trim
----

The production trim runs once per part at 1.2 V and 27 C. It measures one mean delay (rising and falling averaged) at 1 uA and code 7, and picks the code from the delay's 1 / (18 + code) law, rounded to the nearest code. A pick outside 0 to 15 is clamped and reported. The trim is implemented in ``gantry/trim.py`` and runs first in every command bench, at each corner's process.

Results
-------

All figures are from the schematic with estimated wire loads, made by one run of ``signoff run signoff/gantry_delay.toml`` on commit 615b4f3 in a clean clone (called run 615b4f3 below). No layout has been drawn, so no figure is from an extracted netlist yet, although the specification states four rows on the extracted core. The corners are those of the locked limits: typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.14 V, -30 C, wcs R and C), slow_hot (ss, 1.14 V, 125 C, wcs R and C) and fast_hot (ff, 1.26 V, 125 C, bcs R and C).

.. list-table:: Run 615b4f3, schematic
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
     - 11
     - 11
     - 4
   * - Trimmed delay at 1 uA, 1.2 V, 27 C (ns)
     - 37.6 to 42.4
     - 40.45
     - 41.60
     - 41.60
     - 38.20
   * - Delay at 20 uA (ns)
     - 4.0 or less (stretch 2.5)
     - 5.02
     - 6.02
     - 5.88
     - 4.84
   * - Delay at 1 uA, corner's supply and temperature (ns)
     -
     - 40.45
     - 42.60
     - 41.26
     - 36.83
   * - Delay at 100 nA (ns)
     - 200 or more
     - 308.9
     - 325.7
     - 298.9
     - 290.4
   * - Delay monotonic from 20 uA to 100 nA
     - yes
     - yes
     - yes
     - yes
     - yes
   * - Estimated rms jitter at 1 uA (ps)
     - 250 or less
     - 156.7
     - 154.6
     - 159.8
     - 160.7
   * - Function from a supply ramp (edges_ok)
     - 1
     - 1
     - 1
     - 1
     - 1

.. list-table:: Run 615b4f3, schematic, typical only
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Supply current, 20 uA, 10 MHz, control currents included (uA)
     - 150 or less
     - 145.5
   * - Rise-to-fall error at 1 uA, 30 trimmed mismatch samples (%)
     - -3 to 3 as mean plus and minus 3 sigma
     - mean -5.7, sigma 7.0, range -26.7 to 15.3 (unmet)
   * - Hold: one OUT edge per IN edge over 200 us high and 200 us low
     - 1
     - 1; first delay after the high hold 40.2 ns, after the low hold 38.6 ns; ramp drift -11.1 mV and +2.4 mV
   * - Division at 100 nA with a 10 MHz input
     - 1
     - 0 (unmet: two OUT edges, then the ramp stalls)

.. figure:: delay_vs_ich.png

   Delay against I_ch at the trimmed code, each corner, run 615b4f3 (schematic). The dotted lines are the 4 ns and 200 ns limits.

.. figure:: rise_fall_mismatch.png

   Rise-to-fall error of 30 mismatch samples at typical and 1 uA, each trimmed, run 615b4f3 (schematic).

The jitter figures are estimates from .noise at fixed operating points (ngspice has no periodic noise analysis): the ramp current noise integrated over the ramp, and the tap and comparator noise at both trips, each from 10 kHz. Both trips are counted as independent, so the estimate errs high.

The delay at 100 nA is about 7.6 times the delay at 1 uA rather than 10 times, so t_int and the ramp currents do not follow I_ch exactly at the low end. The model, once built, is to account for this.

Open items
----------

These are unmet or not built, and each is listed in ``signoff/pending``:

* Delay at 20 uA: 4.8 ns to 6.0 ns against 4 ns. The comparator takes about 1.2 ns per trip, and the ramp runs about 0.2 V past each tap before it stops.
* Rise-to-fall error: the first cut has a systematic error of about -6 % (the rising delay is the shorter) and DAC units too small for matching. In run 615b4f3 the jitter bench, which divides each ramp's DC current by its slope, found the apparent ramp capacitance 5 % to 7 % larger while discharging than while charging at every corner (133 fF against 140 fF at typical). Either the ramp's load depends on its direction, or the discharge current sags during the ramp as the pair drivers draw charge from ``von_n``; the runs do not separate the two.
* Divided mode at 100 nA: each switching edge of the pair drivers pumps gate charge into ``von_p`` and out of ``von_n``, and at 100 nA the replicas restore them with about 27 nA only (I_ch / 3.7, by design ratio). With a 10 MHz input the on-levels drift until the ramp stalls.
* The Python model, the drawn and extracted core, the rule scripts, and the tests that the design review names for R1 to R3, R6 to R12 and S1 and S2.
