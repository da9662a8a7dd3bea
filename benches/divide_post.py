"""OUT edges of the divide bench counted against the division that the ramp slope and swing predict."""

import statistics
import sys

from gantry import count, measure, spice

RAMP = "v(xdut.xcore.ramp)"
CMP = "v(xdut.xcore.cmp)"
LONGEST_CLOCK_LEVEL = 200e-9
LEAST_CLOCK_EDGES = 40
LEAST_OUTPUT_EDGES = 7


def verdict(counts, periods, own_level, expected):
    """1 when every count is the same N of 2 or more, every OUT period spans 2 N - 1 input periods,
    every OUT edge lies in a level of its own sense, and every expected N equals it."""
    if not counts or not periods or not expected:
        raise ValueError("nothing to judge")
    levels = counts[0]
    return int(bool(own_level) and levels >= 2
               and all(value == levels for value in counts)
               and all(value == 2 * levels - 1 for value in periods)
               and all(value == levels for value in expected))


def evaluate(table):
    columns = spice.read_table(table, ["time", "v(in)", "v(out)", RAMP, CMP])
    time = columns["time"]
    level = max(columns["v(in)"]) / 2
    inputs = measure.crossings(time, columns["v(in)"], level)

    # the clock section and the OUT edges within it
    start = count.clock_start(inputs, LONGEST_CLOCK_LEVEL)
    clock = inputs[start:]
    if len(clock) < LEAST_CLOCK_EDGES:
        raise ValueError(f"{table}: {len(clock)} clock edges, expected {LEAST_CLOCK_EDGES} or more")
    outputs = [edge for edge in measure.crossings(time, columns["v(out)"], level) if edge.time > clock[0].time]
    figures = {"out_edges": len(outputs), "ramp_end_mv": columns[RAMP][-1] * 1e3}
    if len(outputs) < LEAST_OUTPUT_EDGES:
        print(f"divide: {len(outputs)} OUT edges during {len(clock)} clock edges, "
              f"the cell stopped toggling", file=sys.stderr)
        figures["division_ok"] = 0
        return figures

    # counts between OUT edges
    counts = count.level_counts(clock, outputs)
    periods = count.input_periods(clock, outputs)
    own_level = count.in_own_level(clock, outputs)
    figures["N_least"] = min(counts)
    figures["N_most"] = max(counts)
    figures["division"] = statistics.mean(periods)
    if not own_level or min(counts) != max(counts):
        figures["division_ok"] = 0
        return figures
    figures["N_measured"] = counts[0]

    # swing and gain per level from the ramp
    trips = measure.crossings(time, columns[CMP], level)
    phases = count.ramp_phases(time, columns[RAMP], clock, outputs, trips)
    swings = phases[1][0] + phases[-1][0]
    gains = phases[1][1] + phases[-1][1]
    if not phases[1][1] or not phases[-1][1]:
        raise ValueError(f"{table}: no full level in one of the directions")
    widths = [following.time - edge.time for edge, following in zip(clock, clock[1:])]
    figures["slope_mv_per_ns"] = statistics.mean(gains) / statistics.mean(widths) * 1e-6
    figures["swing_mv"] = statistics.mean(swings) * 1e3
    expected = {sense: count.levels_needed(statistics.mean(phases[sense][0]), statistics.mean(phases[sense][1]))
                for sense in (1, -1)}
    figures["N_expected"] = count.levels_needed(statistics.mean(swings), statistics.mean(gains))
    figures["N_expected_rising"] = expected[1]
    figures["N_expected_falling"] = expected[-1]

    # OUT toggles within the N-th level, and the rest of that level is lost, so an
    # OUT period spans 2 N - 1 input periods rather than 2 N
    figures["division_expected"] = 2 * figures["N_expected"] - 1
    figures["division_ok"] = verdict(counts, periods, own_level,
                                     [figures["N_expected"], expected[1], expected[-1]])
    return figures


def main():
    count.report("divide", evaluate)


if __name__ == "__main__":
    main()
