gantry-delay datasheet
======================

gantry-delay is a current-controlled delay cell for the delay line of a DLL on IHP SG13G2. A copy of the charge current I_ch charges a MIM ramp capacitor while IN is high, and another copy discharges it while IN is low. A PMOS-input comparator compares the ramp with one of two taps of an rppd divider fed by a copy of I_hy, and the cell's state q, a Muller C-element of IN and the comparator output, selects the tap. The comparator output also stops the ramp directly. The delay is the ramp time between the taps plus the comparator and gating delay:

    delay = C_r * m_h * I_hy * R_2 / (k * I_ch) + t_int

A 4-bit trim sets k = (18 + code) / 22 for both ramp currents together. The charge current comes from a PMOS DAC of 2 um by 10 um units, and the discharge current from a second, interleaved DAC through a 1:1 mirror of large 0.13 um NMOS stacks. Every figure below comes from ngspice on the schematic with estimated wire loads; the core is not drawn as a whole yet, so no figure is from an extracted netlist. The run that made each figure is named beside it.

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
     - each level held longer than the delay; the first level after power-up or after a hold must outlast a full-rail ramp, C_r VDD / (k I_ch), about 170 ns at 1 uA by calculation with C_r of 156 fF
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

A held input leaves the ramp on leakage alone. q cannot move against IN, so a hold produces no output edge, but the first delay after a long hold is off by the ramp's drift. Over 200 us at 1 uA the drift and the first delay after each hold are given in the results below.

At power-up the gate line of N0 and Nc (about 40 pF) is charged from 0 V by DAC B alone, which takes about 15 us at 1 uA and about ten times as long at 100 nA, so the cell delays correctly only after that time (function bench from a supply ramp, edges judged after 24 us). After a step of I_ch the gate lines settle with small-signal time constants of about 8 us (PMOS line) and 16 us (NMOS line) at 100 nA and fast_hot, by calculation from g_m = I / (n U_T); this sets the bandwidth of the delay control. It has not been simulated.

A level of IN shorter than the delay leaves the ramp part-way, and it parks there until IN returns, so a clock whose half period is shorter than the delay is divided rather than delayed. The division is not regular yet (see Open items). A DLL built from the cell must therefore acquire from the 20 uA end and keep the delay below half its input period.

Trim
----

The production trim runs once per part at 1.2 V and 27 C. It measures one mean delay (rising and falling averaged) at 1 uA and code 7, and picks the code from the delay's 1 / (18 + code) law, rounded to the nearest code. A pick outside 0 to 15 is clamped and reported. The law leaves out t_int, which the model will carry. The trim is implemented in ``gantry/trim.py`` and runs first in every command bench, at each corner's process.

Results
-------

RESULTS_TEXT

The jitter figures are estimates from .noise at fixed operating points, because ngspice has no periodic noise analysis and its devices are silent in transient. The cell is trimmed at the corner's process, 1.2 V and 27 C, and a transient at the corner's own supply and temperature gives each ramp's slope and duration. With the ramp node held at mid-swing by a source, .noise reads the ramp current, once with the charge path conducting and once with the discharge path, and the density is weighted by the ramp's own integration window. With the ramp held where the comparator balances, at each tap in turn, .noise at the comparator's gain node gives the noise of the taps and the comparator, referred to the ramp by the stage's low-frequency gain. Everything is integrated from 10 kHz, since the DLL tracks slower wander. Each delay carries its ramp noise and the noise of both trips, counted as independent, so the estimate errs high.

Area
----

The core is not assembled, so its area is not known. The blocks drawn so far with the kit's PCells (``make layout``, DRC and LVS of each block alone through the sign-off command, run outside CI) measure as follows.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
   * - DAC pair, 66 units common-centroid with a ring of dummies
     - 176.0 by 38.9
     - 6846
   * - N0 and Nc
     - 89.6 by 210.4
     - 18840
   * - divider
     - 76.3 by 39.7
     - 3030
   * - ramp capacitor (drawn at 9.3 um; the netlist is now 10 um)
     - 10.6 by 12.5
     - 132

Open items
----------

These are unmet or not built, and each is listed in ``signoff/pending``:

OPEN_ITEMS
