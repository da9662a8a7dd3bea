"""Jitter estimate of one delay from .noise spectra and the ramp's shape.

ngspice has no periodic noise analysis and its devices are silent in transient, so
every figure made here is an estimate from small-signal noise at fixed operating points.
"""

import bisect
import math
import pathlib

from gantry import measure, spice

LOW_HZ = 1e4
BOLTZMANN = 1.380649e-23


def spectrum(path, name):
    """Frequency and one power density column of a wrdata table written in a .noise plot.

    ngspice writes noise densities in V/sqrt(Hz) (A/sqrt(Hz) through a 1 Ohm CCVS), so
    the column is squared.  A missing or empty file, a garbled row, a frequency that does
    not rise at every row, or a negative density raises ValueError.
    """
    columns = spice.read_table(path, ["frequency", name])
    frequency, density = columns["frequency"], columns[name]
    if len(frequency) != len(density):
        raise ValueError(f"{path}: {name} and frequency differ in length")
    if frequency[0] <= 0:
        raise ValueError(f"{path}: frequency must be positive, got {frequency[0]:g}")
    for index in range(1, len(frequency)):
        if not frequency[index] > frequency[index - 1]:
            raise ValueError(f"{path}: frequency does not rise at row {index + 1}")
    for value in density:
        if value < 0:
            raise ValueError(f"{path}: negative density {value:g} in {name}")
    return frequency, [value * value for value in density]


def final_levels(path):
    """Node voltages in the last row of a wrdata table of every vector.

    Branch currents and device-internal nodes (names with '#') and the time column are
    left out.  A missing or empty file, a short row or a non-numeric field raises.
    """
    path = pathlib.Path(path)
    if not path.exists():
        raise ValueError(f"{path}: no such table")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise ValueError(f"{path}: no data row")
    header, last = rows[0], rows[-1]
    if len(last) != len(header):
        raise ValueError(f"{path}: last row has {len(last)} fields, header has {len(header)}")
    levels = {}
    for name, field in zip(header, last):
        if "#" in name or name == "time":
            continue
        try:
            value = float(field)
        except ValueError:
            raise ValueError(f"{path}: not a number: {field}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: not finite: {field}")
        levels[name] = value
    if not levels:
        raise ValueError(f"{path}: no node voltage in the table")
    return levels


def _check(frequency, density, low):
    if len(frequency) != len(density) or len(frequency) < 2:
        raise ValueError("frequency and density must be equal and at least two points long")
    if any(not later > earlier for earlier, later in zip(frequency, frequency[1:])):
        raise ValueError("frequency must rise at every point")
    if any(not math.isfinite(value) or value < 0 for value in density):
        raise ValueError("density must be finite and not negative")
    if frequency[0] > low * (1 + 1e-9):
        raise ValueError(f"the table starts at {frequency[0]:g} Hz, above {low:g} Hz")
    if frequency[-1] <= low:
        raise ValueError(f"the table ends at {frequency[-1]:g} Hz, not above {low:g} Hz")


def density_at(frequency, density, at):
    """DENSITY at AT, a straight line between table points on log-log axes."""
    index = min(max(bisect.bisect_right(frequency, at) - 1, 0), len(frequency) - 2)
    f1, f2 = frequency[index], frequency[index + 1]
    s1, s2 = density[index], density[index + 1]
    if s1 <= 0 or s2 <= 0:
        return s1 + (s2 - s1) * (at - f1) / (f2 - f1)
    exponent = math.log(s2 / s1) / math.log(f2 / f1)
    return s1 * (at / f1) ** exponent


def band_power(frequency, density, low=LOW_HZ):
    """Integral of DENSITY from LOW to the end of the table, each step as a power law."""
    _check(frequency, density, low)
    total = 0.0
    for index in range(1, len(frequency)):
        f1, f2 = frequency[index - 1], frequency[index]
        if f2 <= low:
            continue
        if f1 < low:
            s1, f1 = density_at(frequency, density, low), low
        else:
            s1 = density[index - 1]
        s2 = density[index]
        if s1 <= 0 or s2 <= 0:
            total += (s1 + s2) / 2 * (f2 - f1)
            continue
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return total


def window_variance(frequency, current_density, ramp_time, capacitance, low=LOW_HZ,
                    per_period=16, per_decade=200):
    """Variance of the ramp voltage after RAMP_TIME of a noisy current into CAPACITANCE.

    The current's one-sided density (A^2/Hz) is weighted by the exact integration window,
    (sin(pi f T) / (pi f C))^2, from LOW to the end of the table.  The window's ripple is
    sampled PER_PERIOD times for each 1/T, so a table that stops before 100/T raises.
    """
    _check(frequency, current_density, low)
    if not ramp_time > 0 or not capacitance > 0:
        raise ValueError("ramp time and capacitance must be positive")
    top = frequency[-1]
    if top * ramp_time < 100:
        raise ValueError(f"the table ends at {top:g} Hz, below 100 / T = {100 / ramp_time:g} Hz")

    decades = math.log10(top / low)
    steps = max(int(decades * per_decade), 1)
    grid = {low * 10 ** (decades * index / steps) for index in range(steps + 1)}
    spacing = 1 / (per_period * ramp_time)
    grid.update(spacing * index for index in range(math.ceil(low / spacing), int(top / spacing) + 1))
    grid = sorted(point for point in grid if low <= point <= top)

    def integrand(at):
        window = math.sin(math.pi * at * ramp_time) / (math.pi * at * capacitance)
        return density_at(frequency, current_density, at) * window * window

    total = 0.0
    previous, previous_value = grid[0], integrand(grid[0])
    for point in grid[1:]:
        value = integrand(point)
        total += (previous_value + value) / 2 * (point - previous)
        previous, previous_value = point, value
    return total


def input_sigma(frequency, output_density, gain, low=LOW_HZ):
    """Output noise integrated from LOW, referred to the input by the low-frequency GAIN."""
    if not gain > 0:
        raise ValueError(f"gain must be positive, got {gain!r}")
    return math.sqrt(band_power(frequency, output_density, low)) / gain


def low_gain(frequency, output_density, input_density, low=LOW_HZ):
    """Small-signal gain at the first point at or above LOW, from ngspice's two spectra."""
    _check(frequency, output_density, low)
    index = bisect.bisect_left(frequency, low * (1 - 1e-9))
    if not input_density[index] > 0:
        raise ValueError(f"input-referred density at {frequency[index]:g} Hz is not positive")
    return math.sqrt(output_density[index] / input_density[index])


def delay_sigma(ramp_seconds, start_trip_volts, end_trip_volts, slope):
    """Timing sigma of one delay.

    The ramp starts where the previous trip froze it and ends at its own trip, so the
    noise of both trips enters, each referred to time by this delay's SLOPE (V/s).
    """
    if not slope > 0:
        raise ValueError(f"slope must be positive, got {slope!r}")
    for value in (ramp_seconds, start_trip_volts, end_trip_volts):
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"sigma must be finite and not negative, got {value!r}")
    return math.sqrt(ramp_seconds ** 2 + (start_trip_volts / slope) ** 2 + (end_trip_volts / slope) ** 2)


def worse(rising, falling):
    """The larger of the rising and falling figure, with the name of its edge."""
    for value in (rising, falling):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"not a finite figure: {value!r}")
    return (rising, "rising") if rising >= falling else (falling, "falling")


def thermal_density(resistance, temp_c):
    """4 k T R in V^2/Hz."""
    return 4 * BOLTZMANN * (temp_c + 273.15) * resistance


def ramp_runs(time, ramp, inputs, start, end, low=0.2, high=0.8):
    """Slope and ramp time of every ramp run that starts at an input edge after START.

    A run lasts from its input edge to the next one (or END), where the ramp is parked.
    The slope is taken between LOW and HIGH of the run's excursion, and the ramp time is
    the whole excursion over that slope.  A run that moves against its input edge raises.
    """
    edges = [edge for edge in inputs if start <= edge.time <= end]
    if not edges:
        raise ValueError("no input edge in the window")
    runs = []
    for index, edge in enumerate(edges):
        stop = edges[index + 1].time if index + 1 < len(edges) else end
        begin_level = _value_at(time, ramp, edge.time)
        end_level = _value_at(time, ramp, stop)
        excursion = end_level - begin_level
        if excursion * edge.sense <= 0:
            raise ValueError(f"ramp after the edge at {edge.time:.4g} s moves against the edge")
        times = []
        for fraction in (low, high):
            level = begin_level + fraction * excursion
            found = [crossing for crossing in measure.crossings(time, ramp, level)
                     if edge.time < crossing.time <= stop and crossing.sense == edge.sense]
            if not found:
                raise ValueError(f"ramp after the edge at {edge.time:.4g} s never reaches {level:.4g} V")
            times.append(found[0].time)
        slope = (high - low) * abs(excursion) / (times[1] - times[0])
        runs.append({"sense": edge.sense, "slope": slope, "ramp_time": abs(excursion) / slope,
                     "begin": begin_level, "end": end_level})
    return runs


def _value_at(time, value, moment):
    if not time[0] <= moment <= time[-1]:
        raise ValueError(f"{moment:g} s is outside the waveform")
    index = min(max(bisect.bisect_left(time, moment), 1), len(time) - 1)
    span = time[index] - time[index - 1]
    if span <= 0:
        return value[index]
    return value[index - 1] + (value[index] - value[index - 1]) * (moment - time[index - 1]) / span
