import pathlib

import pytest

from benches import wiring as bench
from gantry import wiring

CASES = pathlib.Path(__file__).resolve().parent / "cases"
FF = 1e-15


@pytest.fixture(scope="module")
def values():
    return wiring.wiring((CASES / "wiring_core.spice").read_text())


def test_prefixed_nets_known_answer(values):
    assert values["cs"] == pytest.approx(6 * FF)
    assert values["d1"] == pytest.approx(2 * FF)
    assert values["nandc"] == pytest.approx(6 * FF)
    assert values["gate_nd"] == pytest.approx(13 * FF)


def test_couplings_count_at_both_ends_and_devices_do_not(values):
    assert values["cmp"] == pytest.approx(4.5 * FF)
    assert values["cmpb"] == pytest.approx(5.5 * FF)
    assert values["q"] == pytest.approx(15 * FF)
    assert values["qb"] == pytest.approx(16 * FF)
    assert values["pc"] == pytest.approx(16 * FF)
    assert values["dn"] == pytest.approx(17 * FF)
    assert values["dis"] == pytest.approx(9 * FF)


def test_worst_stop_path_net(values):
    assert wiring.worst(values) == ("qb", pytest.approx(16 * FF))
    assert "pc" not in wiring.STOP_PATH and "dn" not in wiring.STOP_PATH


def test_worst_in_both_orders():
    low = {net: 1 * FF for net in wiring.STOP_PATH}
    assert wiring.worst({**low, "cs": 3 * FF, "qb": 2 * FF}) == ("cs", 3 * FF)
    assert wiring.worst({**low, "cs": 2 * FF, "qb": 3 * FF}) == ("qb", 3 * FF)
    with pytest.raises(wiring.NetlistError):
        wiring.worst({"cs": 1 * FF})


def test_missing_net_fails():
    with pytest.raises(wiring.NetlistError, match="dis"):
        wiring.wiring((CASES / "wiring_missing.spice").read_text())


def test_garbled_netlists_fail():
    with pytest.raises(wiring.NetlistError, match="unreadable"):
        wiring.wiring((CASES / "wiring_garbled.spice").read_text())
    text = (CASES / "wiring_core.spice").read_text()
    with pytest.raises(wiring.NetlistError, match="unread line"):
        wiring.wiring(text.replace("C19 q qb 1e-15", "C19 q qb 1e-15\n+ m=2"))
    with pytest.raises(wiring.NetlistError, match="expected C"):
        wiring.wiring(text.replace("C19 q qb 1e-15", "C19 q qb"))
    with pytest.raises(wiring.NetlistError, match="subckt"):
        wiring.wiring(text.replace(".subckt core", "* .subckt core"))


def test_command_prints_the_figures(capsys):
    assert bench.main([str(CASES / "wiring_core.spice")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "qb_ff = 16.000" in lines and "pc_ff = 16.000" in lines and "worst_stop_ff = 16.000" in lines


def test_command_fails_without_its_netlist(tmp_path):
    assert bench.main([str(tmp_path / "none.spice")]) == 1
    assert bench.main([str(CASES / "wiring_missing.spice")]) == 1
