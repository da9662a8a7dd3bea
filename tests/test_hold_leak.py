import pathlib

import pytest

from benches import hold_post
from gantry.measure import Edge

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# slopes of a ramp

def triangle(rising, falling):
    """0.25 V to 0.5 V and back, starting 1 ns after each input edge at 0 and 100 ns."""
    top = 0.25 + rising * 50e-9
    time = [0.0, 1e-9, 51e-9, 100e-9, 101e-9, 101e-9 + (0.25 - top) / falling, 200e-9]
    ramp = [0.25, 0.25, top, top, top, 0.25, 0.25]
    return time, ramp, [Edge(0.0, 1), Edge(100e-9, -1), Edge(200e-9, 1)]


def test_drift_rate_known_answer():
    time = [0.0, 1e-6, 2e-6, 4e-6]
    value = [0.5, 0.5, 0.45, 0.45]
    assert hold_post.drift_rate(time, value, 1e-6, 2e-6) == pytest.approx(-50e3)
    assert hold_post.drift_rate(time, value, 1.5e-6, 2.5e-6) == pytest.approx(-25e3)
    with pytest.raises(ValueError):
        hold_post.drift_rate(time, value, 2e-6, 2e-6)
    with pytest.raises(ValueError):
        hold_post.drift_rate(time, value, 3e-6, 5e-6)


@pytest.mark.parametrize("rising, falling", [(5e6, -7.5e6), (7.5e6, -5e6)])
def test_traverse_slopes_both_orders(rising, falling):
    time, ramp, edges = triangle(rising, falling)
    assert hold_post.traverse_slope(time, ramp, edges[0], edges[1]) == pytest.approx(rising)
    assert hold_post.traverse_slope(time, ramp, edges[1], edges[2]) == pytest.approx(falling)
    up, down = hold_post.ramp_slopes(time, ramp, edges[:2], edges[1:])
    assert (up, down) == (pytest.approx(rising), pytest.approx(falling))


def test_traverse_slope_leaves_out_the_kicks():
    # a 20 mV kick against the traverse at its start and past its end
    time = [0.0, 1e-9, 1.1e-9, 2e-9, 52e-9, 52.1e-9, 100e-9]
    ramp = [0.25, 0.25, 0.23, 0.23, 0.48, 0.50, 0.50]
    assert hold_post.traverse_slope(time, ramp, Edge(0.0, 1), Edge(100e-9, -1)) == pytest.approx(5e6)


def test_traverse_needs_a_swing():
    time, ramp, edges = triangle(0.5e6, -5e6)
    with pytest.raises(ValueError):
        hold_post.traverse_slope(time, ramp, edges[0], edges[1])
    time, ramp, edges = triangle(5e6, -5e6)
    with pytest.raises(ValueError):
        hold_post.ramp_slopes(time, ramp, edges[:1], edges[1:2])


def test_parked_from_the_output_edge():
    outputs = [Edge(5e-6, 1), Edge(150e-6, -1)]
    assert hold_post.parked(Edge(1e-6, 1), Edge(100e-6, -1), outputs) == pytest.approx(5e-6)
    assert hold_post.parked(Edge(100e-6, -1), Edge(140e-6, 1), outputs) == pytest.approx(100e-6)


# leakage tables, typed out by tests/cases/hold_leak_tables.py

@pytest.mark.parametrize("name, high, low, worst", [
    ("hold_leak_good", -0.4, 0.2, 0.4),
    ("hold_leak_low_worse", -0.2, 0.4, 0.4),
    ("hold_leak_double", -0.8, 0.4, 0.8),
    ("hold_leak_swapped", 0.4, -0.2, 0.4),
    ("hold_leak_fast", -0.2, 0.1, 0.2),
])
def test_leakage_known_answer(name, high, low, worst):
    figures = hold_post.leakage(CASES / f"{name}.txt")
    assert figures["leak_high_hold_pct"] == pytest.approx(high, rel=1e-3)
    assert figures["leak_low_hold_pct"] == pytest.approx(low, rel=1e-3)
    assert figures["leak_pct"] == pytest.approx(worst, rel=1e-3)


@pytest.mark.parametrize("name", ["hold_leak_flat", "hold_leak_garbled", "hold_good", "hold_no_ramp",
                                  "hold_no_holds", "hold_leak_absent"])
def test_leakage_bad_table_raises(name):
    with pytest.raises(ValueError):
        hold_post.leakage(CASES / f"{name}.txt")


def test_hold_figures_include_leakage():
    figures = hold_post.all_figures(CASES / "hold_leak_good.txt")
    assert figures["edges_ok"] == 1
    assert figures["leak_pct"] == pytest.approx(0.4, rel=1e-3)


# forced hold tables: 1.2 us levels, three of them in each settling level and in the two after the low hold

def test_forced_known_answer():
    figures = hold_post.evaluate(CASES / "hold_forced_good.txt")
    assert figures["edges_ok"] == 1
    assert figures["input_edges"] == 12
    assert figures["delay_ns"] == pytest.approx(835.333, abs=0.01)
    assert figures["first_delay_after_high_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures["first_delay_after_low_ns"] == pytest.approx(1668.667, abs=0.01)
    assert figures["first_delay_after_high_ratio"] == pytest.approx(1.0 / 835.333, rel=1e-3)
    assert figures["first_delay_after_low_ratio"] == pytest.approx(1668.667 / 835.333, rel=1e-3)
    assert figures["second_delay_after_low_ns"] == pytest.approx(835.333, abs=0.01)
    assert figures["second_delay_after_low_ratio"] == pytest.approx(1.0, rel=1e-3)


def test_forced_ramp_left_above_the_top():
    figures = hold_post.evaluate(CASES / "hold_forced_high.txt")
    assert figures["edges_ok"] == 1
    assert figures["first_delay_after_low_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures["second_delay_after_low_ns"] == pytest.approx(2835.333, abs=0.01)
    assert figures["second_delay_after_low_ratio"] == pytest.approx(2835.333 / 835.333, rel=1e-3)


def test_ratio_over_the_mean_delay():
    # 41 ns rising and 44 ns falling, 37 ns after the high hold and 48 ns after the low hold
    figures = hold_post.evaluate(CASES / "hold_good.txt")
    assert figures["first_delay_after_high_ratio"] == pytest.approx(37.0 / 42.5, rel=1e-3)
    assert figures["first_delay_after_low_ratio"] == pytest.approx(48.0 / 42.5, rel=1e-3)


@pytest.mark.parametrize("name", ["hold_forced_late_low", "hold_forced_late_high"])
def test_forced_late_edge_fails(name):
    figures = hold_post.evaluate(CASES / f"{name}.txt")
    assert figures["edges_ok"] == 0
    assert "first_delay_after_low_ratio" not in figures


def test_main_reads_the_named_table(tmp_path, monkeypatch, capsys):
    (tmp_path / "hold_forced.txt").write_text((CASES / "hold_forced_good.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    hold_post.main("hold_forced")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["edges_ok"] == "1"
    assert float(printed["first_delay_after_low_ratio"]) == pytest.approx(1668.667 / 835.333, rel=1e-3)
    with pytest.raises(SystemExit) as stopped:
        hold_post.main("hold")
    assert stopped.value.code not in (0, None)
