import pathlib
import re

import pytest

from benches import first_edge_post
from gantry.measure import Edge

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


# tables typed out by tests/cases/first_edge_tables.py

def evaluate(vss="first_edge_vss_good", vdd="first_edge_vdd_good"):
    return first_edge_post.evaluate(CASES / f"{vss}.txt", CASES / f"{vdd}.txt")


def test_known_answer():
    figures = evaluate()
    assert figures["edges_ok"] == 1
    assert figures["delay_rise_ns"] == pytest.approx(40.0, abs=0.01)
    assert figures["delay_fall_ns"] == pytest.approx(45.0, abs=0.01)
    assert figures["first_delay_vss_ns"] == pytest.approx(81.0, abs=0.01)
    assert figures["first_delay_vdd_ns"] == pytest.approx(150.0, abs=0.01)
    assert figures["first_over_normal_vss"] == pytest.approx(2.025, abs=1e-3)
    assert figures["first_over_normal_vdd"] == pytest.approx(3.3333, abs=1e-3)
    assert figures["pulse_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["tap_low_mv"] == pytest.approx(280.0, abs=0.01)
    assert figures["tap_high_mv"] == pytest.approx(460.0, abs=0.01)
    assert figures["tap_bound_vss"] == pytest.approx(2.5556, abs=1e-3)
    assert figures["tap_bound_vdd"] == pytest.approx(5.1111, abs=1e-3)


def test_worst_pulse_in_both_orders():
    # the low pulse is worse in the good table, the high pulse in this one
    assert evaluate("first_edge_vss_worst_high")["pulse_error_pct"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("vss, vdd", [
    ("first_edge_vss_swapped", "first_edge_vdd_good"),
    ("first_edge_vss_good", "first_edge_vdd_swapped"),
    ("first_edge_vss_pulse_high", "first_edge_vdd_good"),
    ("first_edge_vss_pulse_low", "first_edge_vdd_good"),
    ("first_edge_vss_missing_first", "first_edge_vdd_good"),
    ("first_edge_vss_good", "first_edge_vdd_extra"),
    ("first_edge_vss_good", "first_edge_vdd_early"),
])
def test_wrong_edges_fail(vss, vdd):
    assert evaluate(vss, vdd)["edges_ok"] == 0


@pytest.mark.parametrize("name", ["first_edge_vss_swapped", "first_edge_vss_pulse_high",
                                  "first_edge_vss_pulse_low"])
def test_wrong_edges_leave_no_pulse_error(name):
    assert "pulse_error_pct" not in evaluate(name)


def test_first_delay_beyond_bound_fails_from_vss():
    figures = evaluate("first_edge_vss_slow")
    assert figures["first_over_normal_vss"] == pytest.approx(3.125, abs=1e-3)
    assert figures["edges_ok"] == 0


def test_first_delay_beyond_bound_fails_from_vdd():
    figures = evaluate(vdd="first_edge_vdd_slow")
    assert figures["first_over_normal_vdd"] == pytest.approx(6.6667, abs=1e-3)
    assert figures["edges_ok"] == 0


@pytest.mark.parametrize("vss, vdd", [
    ("first_edge_vss_garbled", "first_edge_vdd_good"),
    ("first_edge_vss_absent", "first_edge_vdd_good"),
    ("first_edge_vss_good", "first_edge_vdd_absent"),
    ("first_edge_vss_no_taps", "first_edge_vdd_good"),
    ("first_edge_vss_no_pulses", "first_edge_vdd_good"),
    ("first_edge_vss_wrong_start", "first_edge_vdd_good"),
    ("first_edge_vss_off_rail", "first_edge_vdd_good"),
    ("first_edge_vss_good", "first_edge_vdd_off_rail"),
])
def test_bad_tables_raise(vss, vdd):
    with pytest.raises(ValueError):
        evaluate(vss, vdd)


def test_main_fails_without_tables(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stopped:
        first_edge_post.main()
    assert stopped.value.code not in (0, None)


def test_pulses_found_in_either_order():
    times = [0.0, 10.0, 18.0, 18.5, 26.5, 34.5, 35.0, 43.0]
    edges = [Edge(time, 1 - 2 * (index % 2)) for index, time in enumerate(times)]
    assert first_edge_post.pulses(edges) == [2, 5]
    flipped = [Edge(time, -edge.sense) for time, edge in zip(times, edges)]
    assert [flipped[index].sense for index in first_edge_post.pulses(flipped)] == [-1, 1]


def test_deck_levels_use_the_stated_bounds():
    deck = (ROOT / "benches" / "first_edge.sp").read_text()
    found = re.search(r"^\.param bound_vss=(\S+) bound_vdd=(\S+)", deck, re.MULTILINE)
    assert found, "no bound parameters in the deck"
    assert float(found.group(1)) == first_edge_post.BOUND_VSS
    assert float(found.group(2)) == first_edge_post.BOUND_VDD
