"""Edge count of the function bench: one output edge of the same sense for every input edge."""

import sys

from gantry import count, measure

SETTLED = 24e-6
CLOCK_START = 1e-6


def evaluate(table):
    inputs, outputs, pairs, figures, end = count.followed_edges(table, "v(out)", SETTLED)

    # delay and start-up only mean something while OUT follows IN
    if figures["edges_ok"]:
        figures["delay_ns"] = measure.cell_delay(pairs)[0] * 1e9
        start = measure.pair_edges(inputs, outputs, CLOCK_START, end)
        edges, first = measure.settling(start)
        figures["settle_edges"] = edges
        figures["settle_us"] = start[edges].edge.time * 1e6
        figures["first_over_steady"] = first
    else:
        print("function: OUT lost or gained edges, so no delay or start-up is given", file=sys.stderr)
    return figures


if __name__ == "__main__":
    count.report("function", evaluate)
