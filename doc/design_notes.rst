Design notes
============

Each entry is a failure met while designing the first cut, with its cause and the fix. Unless a CI run is named, the figures come from ngspice runs made by hand on the schematic, of the whole cell or of one block, at the typical corner (tt, 1.2 V, 27 C); those runs are not kept.

Discharge dump tied to ground by a net name
-------------------------------------------

The first transient showed the ramp stuck at the bottom and no output edge. The gate net of the dump-side discharge device was called ``gnd``, which ngspice takes as the global ground even inside a subcircuit, so that device never conducted. The gate nets of the steering pairs are now ``gate_nr``, ``gate_nd``, ``gate_pr`` and ``gate_pd``.

Zero-current state of the discharge on-level
--------------------------------------------

The operating point at 1 uA came out with ``von_n``, ``dn`` and ``da`` at 0 V and ``pb`` at 1.10 V. The replica that makes ``von_n`` was fed from P0's mirror, and P0 only conducts once ``von_n`` has turned on the copy of the steering device in its branch, so both stayed off. The replica is now fed from a PMOS copy of the charge-side replica, which the I_ch diode feeds directly.

I_ch diode and DAC units of different width
-------------------------------------------

With the I_ch diode drawn as one 11 um wide stack, the DAC delivered 0.30 uA instead of 1.14 uA at 1 uA and code 7. The threshold of these short devices depends on width, and the 0.5 um units sat well above the 11 um diode. The diode is now 22 fingers of the unit's width (``ng=22``), and the DAC output came to 0.98 uA at the same point. The rest of the shortfall is the units' drain conductance (below) and is absorbed by the trim.

Delay 25 % long at the middle code
----------------------------------

With 170 fF of MIM the first whole-cell run gave 50.4 ns rising and 53.3 ns falling at 1 uA and code 7, which left the trim no room at the slow corners. The MIM was cut to 119 fF and then 106 fF once the comparator's delay was known, and run 615b4f3 picked code 7 at typical, 11 at the slow corners and 4 at fast_hot.

Divider current 25 % high
-------------------------

The taps came out at 0.564 V and 0.313 V against 0.45 V and 0.25 V. The I_hy mirror (2 um NMOS pair, 2 um PMOS copies) carried 10 uA into the string instead of 8 uA, because its copy works at 0.69 V of drain voltage against 0.27 V at the diode. The NMOS pair is now 8 um long and the PMOS copies 4 um. The string current is 8.7 uA (taps 0.495 V and 0.275 V), and the trim takes up the rest.

Charge pair drive stuck above its rail
--------------------------------------

At 20 uA the charge copy Pc was left with 0.16 V across it and the ramp slope fell from 0.175 V/ns to 0.13 V/ns. The gate of the ramp-side PMOS was pulled to ``von_p`` through a PMOS switch with its gate at 0 V, which cannot pass a level below its own threshold (0.53 V here), while ``von_p`` sits near 0.08 V at 20 uA. The four pair drivers are now inverters whose low-swing rail is reached through a transmission gate.

Steering devices at 0.13 um
---------------------------

With 0.13 um steering devices the rising delay at 1 uA was 50.4 ns and the falling 53.3 ns. ``dn`` moved by 30 mV between the dump side conducting (drain at VDD) and the ramp side conducting (drain at the ramp), because of the drain-induced threshold shift, and the DAC units' own drain conductance turned that into current. The steering devices are now 0.3 um long. The difference remains at about 7 % (rising faster), so the rise-to-fall row is unmet. The charge-side DAC sees the drain voltage of a steering copy whose drain is at ``pb`` (about 0.8 V), the discharge-side DAC that of a device whose drain is the ramp (0.24 V to 0.5 V), and the stacked short units have a drain conductance of about 0.5 % per 10 mV. The fix needs the two DAC drains held equal, and is left for the rise-to-fall work.

Comparator too slow at 20 uA
----------------------------

The delay at 20 uA was 5.77 ns against the limit of 4 ns. The comparator took 1.45 ns from the ramp crossing the tap to ``cmp``, and the ramp ran on for 0.24 V past each tap before the steering stopped it, so the next ramp had that much further to go. Two attempts were made and the first stage was then analysed; the row stays unmet.

1. Transmission-gate pair drivers (above), a ramp-side discharge device of W/L 40 and a push-pull gain stage copying each branch at twice its current: 5.14 ns.
2. A 1 uA bleed into each load diode of the first stage, so that neither gate collapses while the pair is switched hard: 5.1 ns, with the comparator still at 1.2 ns per trip.
3. Analysis of the first stage: the pair works in weak inversion, needs about 100 mV of overdrive to switch fully, and the ramp moves 0.14 V/ns, so the first stage alone takes about 0.7 ns. Meeting 4 ns needs a faster way to stop the ramp (a clamp just past each tap, or a tail current that grows with I_ch) and is left for the comparator work.

On-levels pumped by the pair drivers
------------------------------------

The divide bench (100 nA, 10 MHz input) gave two OUT edges and then none. Each edge of the pair drivers moves a steering gate between its rail and ``von_p`` or ``von_n``, and that gate charge goes into ``von_p`` and out of ``von_n``. At 100 nA the replicas restored them with I_ch / 7 only, about 14 nA, against several tens of nA pumped at 10 MHz. ``von_p`` rose from 0.78 V to 1.06 V within 4 us, Pc left saturation and the ramp stalled. The replica currents were doubled to about I_ch / 3.7. The sweep's runs at 100 nA (two and a half input periods from an operating point) still work, but no longer run at 100 nA has been made, and the divided mode still fails. With this and the comparator's doubled gain stage, the supply current at 20 uA is 145.5 uA in run 615b4f3. A fix needs the rails driven by a buffer whose strength does not scale with I_ch, and is left open.

Operating point at slow_cold
----------------------------

The first whole run stopped at slow_cold: the operating point at -30 C failed after gmin and source stepping, with every node at NaN, in the sweep and the jitter bench. The run converged without the next cell's load, or with the trapezoidal method, so the failure was marginal rather than a wrong circuit. A 1 TOhm shunt on every node (``rshunt=1e12`` in the sign-off options) fixed it, and adds at most about 1 pA to any node.

Time step at 100 nA
-------------------

At slow_cold and 100 nA the sweep's transient stopped at 5.9 us with a time step too small at the I_ch pin. With ``trtol=1`` in the whole-cell testbench it runs, and at typical it moved the delay at 1 uA by 0.04 ns and at 20 uA by less than 0.01 ns against the default.
