import pathlib

import pytest

from benches import function_post

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# tables typed out by tests/cases/function_tables.py

def test_known_answer():
    figures = function_post.evaluate(CASES / "function_good.txt")
    assert figures["edges_ok"] == 1
    assert figures["input_edges"] == 5
    assert figures["delay_ns"] == pytest.approx(42.0, abs=0.01)
    assert figures["settle_edges"] == 2
    assert figures["settle_us"] == pytest.approx(2.0005, abs=1e-4)
    assert figures["first_over_steady"] == pytest.approx(1.5, abs=1e-3)


@pytest.mark.parametrize("name", ["function_stalled.txt", "function_one_lost.txt"])
def test_lost_edges_give_zero_and_no_delay(name):
    figures = function_post.evaluate(CASES / name)
    assert figures["edges_ok"] == 0
    assert "delay_ns" not in figures
    assert "settle_edges" not in figures


@pytest.mark.parametrize("name", ["function_garbled.txt", "function_missing.txt"])
def test_bad_table_fails(name):
    with pytest.raises(ValueError):
        function_post.evaluate(CASES / name)
