import pathlib

import pytest

from benches import core_post

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def as_core_table(tmp_path, name):
    # the function bench's tables with OUT renamed to the core's q
    table = tmp_path / name
    table.write_text((CASES / name).read_text().replace("v(out)", "v(q)   "))
    return table


def test_known_answer(tmp_path):
    figures = core_post.evaluate(as_core_table(tmp_path, "function_good.txt"))
    rising = (60 + 25 * 40) / 26
    falling = (50 + 24 * 44) / 25
    assert figures["edges_ok"] == 1
    assert figures["input_edges"] == 51
    assert figures["delay_ns"] == pytest.approx((rising + falling) / 2, abs=1e-3)


@pytest.mark.parametrize("name", ["function_stalled.txt", "function_one_lost.txt"])
def test_lost_edges_give_zero_and_no_delay(tmp_path, name):
    figures = core_post.evaluate(as_core_table(tmp_path, name))
    assert figures["edges_ok"] == 0
    assert "delay_ns" not in figures


@pytest.mark.parametrize("name", ["function_garbled.txt", "function_missing.txt"])
def test_bad_table_fails(tmp_path, name):
    with pytest.raises(ValueError):
        core_post.evaluate(as_core_table(tmp_path, name) if (CASES / name).exists() else tmp_path / name)
