"""Edge count of the core bench: one edge of q, of the same sense, for every edge of IN."""

from gantry import count, measure

SETTLED = 0.5e-6


def evaluate(table):
    _, _, pairs, figures, _ = count.followed_edges(table, "v(q)", SETTLED)
    if figures["edges_ok"]:
        figures["delay_ns"] = measure.cell_delay(pairs)[0] * 1e9
    return figures


if __name__ == "__main__":
    count.report("core", evaluate)
