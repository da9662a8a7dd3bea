"""Levels of dn and pc: drain matching, saturation margins and the charge moved over a traverse."""

import cmath
import math


def _finite(*values):
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"not a finite number: {value!r}")


def largest_difference(points, first, second):
    """Largest |FIRST - SECOND| over POINTS, each a mapping of node name to level."""
    if not points:
        raise ValueError("no points")
    worst = None
    for point in points:
        if first not in point or second not in point:
            raise ValueError(f"point lacks {first} or {second}")
        _finite(point[first], point[second])
        difference = abs(point[first] - point[second])
        worst = difference if worst is None else max(worst, difference)
    return worst


def saturation_margin(vds, vdss):
    """V_DS less V_DSsat, both as the device's operating point gives them (positive in saturation)."""
    _finite(vds, vdss)
    if vdss <= 0:
        raise ValueError(f"V_DSsat must be positive, got {vdss!r}")
    return vds - vdss


def smallest_margin(devices):
    """Name and margin of the device nearest to leaving saturation; DEVICES maps name to (V_DS, V_DSsat)."""
    if not devices:
        raise ValueError("no devices")
    margins = {name: saturation_margin(*values) for name, values in devices.items()}
    name = min(margins, key=margins.get)
    return name, margins[name]


def drain_sensitivity_pct_per_mv(low_level, low_current, high_level, high_current):
    """Change of a current with its drain level, in % of the mean current per mV (signed)."""
    _finite(low_level, low_current, high_level, high_current)
    if not high_level > low_level:
        raise ValueError("the high level must lie above the low level")
    if low_current <= 0 or high_current <= 0:
        raise ValueError("currents must be positive")
    mean = (low_current + high_current) / 2
    return 100.0 * (high_current - low_current) / mean / ((high_level - low_level) * 1e3)


def node_capacitance(frequency, real, imag):
    """Capacitance of a node from its AC voltage with 1 A drawn out of it, at FREQUENCY.

    The node's admittance is -1 / V.  The node must be capacitive there, with the
    imaginary part of the admittance above its real part.
    """
    _finite(frequency, real, imag)
    if frequency <= 0:
        raise ValueError("frequency must be positive")
    if real == 0 and imag == 0:
        raise ValueError("no AC voltage at the node")
    admittance = -1 / complex(real, imag)
    if not admittance.imag > abs(admittance.real):
        raise ValueError(f"admittance {admittance:.4g} S is not capacitive at {frequency:.4g} Hz")
    return admittance.imag / (2 * cmath.pi * frequency)


def level_at(time, value, moment):
    """VALUE at MOMENT, linearly interpolated between samples."""
    if len(time) != len(value) or len(time) < 2:
        raise ValueError("time and value must be equal and at least two samples long")
    if not time[0] <= moment <= time[-1]:
        raise ValueError(f"{moment:g} s lies outside the samples")
    for index in range(1, len(time)):
        if not time[index] > time[index - 1]:
            raise ValueError(f"time does not rise at sample {index}")
        if time[index] >= moment:
            span = time[index] - time[index - 1]
            return value[index - 1] + (value[index] - value[index - 1]) * (moment - time[index - 1]) / span
    raise ValueError(f"{moment:g} s lies outside the samples")


def traverse_charges(time, level, runs, capacitance):
    """Charge moved onto a node over each traverse, as (sense, coulombs).

    RUNS are (sense, begin, crossing) from ramp.traverses: the input edge comes just
    before the steering edge that starts a traverse, and the tap crossing just before
    the one that ends it.
    """
    _finite(capacitance)
    if capacitance <= 0:
        raise ValueError("capacitance must be positive")
    if not runs:
        raise ValueError("no traverses")
    for sample in level:
        _finite(sample)
    charges = []
    for sense, begin, crossing in runs:
        if not crossing > begin:
            raise ValueError(f"the traverse from {begin:.4g} s ends before it starts")
        change = level_at(time, level, crossing) - level_at(time, level, begin)
        charges.append((sense, capacitance * change))
    return charges


def largest_charge(charges):
    """Largest magnitude over (sense, charge) pairs."""
    if not charges:
        raise ValueError("no charges")
    for _, charge in charges:
        _finite(charge)
    return max(abs(charge) for _, charge in charges)
