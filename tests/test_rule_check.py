import importlib.util
import io
import pathlib
import random
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "rule_check.py"

spec = importlib.util.spec_from_file_location("rule_check", SCRIPT)
rule_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rule_check)

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
M1 = (8, 0)
M2 = (10, 0)
M3 = (30, 0)
TM2 = (134, 0)

# a substrate tie whose right edge sits at x = 1
TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.5, -0.5, 1, 1.5))]


def write_gds(path, shapes, cells=("TOP",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def check(path, *options):
    out = io.StringIO()
    code = rule_check.main([str(path), *options], out=out)
    lines = out.getvalue().splitlines()
    values = {}
    for line in lines:
        name, equals, number = line.partition(" = ")
        if equals:
            values[name] = float(number)
    return code, values, lines


def nplus(x_low, x_high):
    return (ACTIV, (x_low, 0, x_high, 1))


# LU.b

@pytest.mark.parametrize("far_edge, worst, margin, code", [(16, 15.0, 5.0, 0), (26, 25.0, -5.0, 1)])
def test_lu_b_known_answer(tmp_path, far_edge, worst, margin, code):
    path = write_gds(tmp_path / "lu.gds", TIE + [nplus(far_edge - 2, far_edge)])
    result, values, lines = check(path)
    assert values["lu_b_worst_um"] == pytest.approx(worst, abs=0.002)
    assert values["lu_b_margin_um"] == pytest.approx(margin, abs=0.002)
    assert result == code
    assert lines[-1] == ("rule_check PASS" if code == 0 else "rule_check FAIL")


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_picks_farthest_either_order(tmp_path, order):
    areas = [nplus(22, 24), nplus(11, 13)][::order]
    _, values, _ = check(write_gds(tmp_path / "lu.gds", TIE + areas))
    assert values["lu_b_worst_um"] == pytest.approx(23.0, abs=0.002)


def test_lu_b_measures_every_portion(tmp_path):
    path = write_gds(tmp_path / "lu.gds", TIE + [nplus(2, 31)])
    code, values, _ = check(path)
    assert values["lu_b_worst_um"] == pytest.approx(30.0, abs=0.002)
    assert code == 1


def test_lu_b_midway_between_ties(tmp_path):
    second_tie = [(ACTIV, (37, 0, 38, 1)), (PSD, (37, -0.5, 38.5, 1.5))]
    path = write_gds(tmp_path / "lu.gds", TIE + second_tie + [nplus(1, 37)])
    _, values, _ = check(path)
    assert values["lu_b_worst_um"] == pytest.approx(18.0, abs=0.002)


def test_lu_b_diagonal_distance(tmp_path):
    path = write_gds(tmp_path / "lu.gds", TIE + [(ACTIV, (12, 16, 13, 17))])
    _, values, _ = check(path)
    assert values["lu_b_worst_um"] == pytest.approx(20.0, abs=0.002)


def test_lu_b_skips_well_areas(tmp_path):
    in_well = [(NWELL, (26.5, -2, 62, 3)), (ACTIV, (27, 0, 28, 1)), (PSD, (26.8, -0.5, 28.2, 1.5)),
               (ACTIV, (60, 0, 61, 1))]
    path = write_gds(tmp_path / "lu.gds", TIE + in_well + [nplus(24, 26)])
    _, values, _ = check(path)
    assert values["lu_b_worst_um"] == pytest.approx(25.0, abs=0.002)


def test_lu_b_nothing_to_measure(tmp_path):
    code, values, lines = check(write_gds(tmp_path / "lu.gds", TIE + [(M1, (0, 0, 0.2, 5))]))
    assert "lu_b: no N+ active outside N-well, nothing to measure" in lines
    assert "lu_b_worst_um" not in values
    assert code == 0


def test_lu_b_without_tie_fails(tmp_path):
    code, _, lines = check(write_gds(tmp_path / "lu.gds", [nplus(0, 2)]))
    assert any(line.startswith("lu_b: ") and "no substrate tie" in line for line in lines)
    assert code == 1


# wide-line spacing

WIDE_CASES = [
    ("m1_wide_space", M1, (0, 0, 1, 5), 0.2, 5, 0.30, 0.08, 0),
    ("m1_wide_space", M1, (0, 0, 1, 5), 0.2, 5, 0.15, -0.07, 1),
    ("m3_wide_space", M3, (0, 0, 0.5, 5), 0.2, 5, 0.30, 0.06, 0),
    ("m3_wide_space", M3, (0, 0, 0.5, 5), 0.2, 5, 0.12, -0.12, 1),
    ("m2_very_wide_space", M2, (0, 0, 12, 20), 1, 20, 0.8, 0.2, 0),
    ("m2_very_wide_space", M2, (0, 0, 12, 20), 1, 20, 0.4, -0.2, 1),
    ("tm2_wide_space", TM2, (0, 0, 6, 60), 3, 60, 6.0, 1.0, 0),
    ("tm2_wide_space", TM2, (0, 0, 6, 60), 3, 60, 3.0, -2.0, 1),
]


@pytest.mark.parametrize("name, layer, line, width, run, space, margin, code", WIDE_CASES)
def test_wide_space_known_answer(tmp_path, name, layer, line, width, run, space, margin, code):
    x = line[2] + space
    neighbour = (layer, (x, 0, x + width, run))
    result, values, lines = check(write_gds(tmp_path / "wide.gds", [(layer, line), neighbour]))
    assert values[f"{name}_min_um"] == pytest.approx(space, abs=0.0005)
    assert values[f"{name}_margin_um"] == pytest.approx(margin, abs=0.0005)
    assert result == code
    assert lines[-1] == ("rule_check PASS" if code == 0 else "rule_check FAIL")


@pytest.mark.parametrize("order", [1, -1])
def test_wide_space_picks_smallest_either_order(tmp_path, order):
    neighbours = [(M1, (1.25, 0, 1.45, 5)), (M1, (-0.6, 0, -0.4, 5))][::order]
    _, values, _ = check(write_gds(tmp_path / "wide.gds", [(M1, (0, 0, 1, 5))] + neighbours))
    assert values["m1_wide_space_min_um"] == pytest.approx(0.25, abs=0.0005)


@pytest.mark.parametrize("run, measured", [(0.9, None), (1.1, 0.1)])
def test_wide_space_needs_parallel_run(tmp_path, run, measured):
    shapes = [(M1, (0, 0, 1, 5)), (M1, (1.1, 0, 1.3, run))]
    code, values, lines = check(write_gds(tmp_path / "wide.gds", shapes))
    if measured is None:
        assert "m1_wide_space_min_um" not in values
        assert any(line.startswith("m1_wide_space: no space under") for line in lines)
        assert code == 0
    else:
        assert values["m1_wide_space_min_um"] == pytest.approx(measured, abs=0.0005)
        assert code == 1


def test_lines_at_the_width_are_not_wide(tmp_path):
    shapes = [(M1, (0, 0, 0.3, 5)), (M1, (0.5, 0, 0.8, 5))]
    code, values, lines = check(write_gds(tmp_path / "wide.gds", shapes))
    assert "m1_wide_space: no Metal1 line wider than 0.3 um, nothing to measure" in lines
    assert "m1_wide_space_min_um" not in values
    assert code == 0


def test_notch_beside_wide_line(tmp_path):
    shapes = [(M1, (0, 0, 1, 5)), (M1, (1.2, 0, 2.2, 5)), (M1, (0, -1, 2.2, 0))]
    _, values, _ = check(write_gds(tmp_path / "wide.gds", shapes))
    assert values["m1_wide_space_min_um"] == pytest.approx(0.2, abs=0.0005)


def test_inductor_area_is_not_checked(tmp_path):
    shapes = [(TM2, (0, 0, 6, 60)), (TM2, (9, 0, 12, 60)), (IND, (-1, -1, 13, 61))]
    code, values, lines = check(write_gds(tmp_path / "wide.gds", shapes))
    assert "tm2_wide_space: no TopMetal2 line wider than 5 um, nothing to measure" in lines
    assert code == 0


# unusable input

def test_missing_file_fails(tmp_path):
    code, _, lines = check(tmp_path / "absent.gds")
    assert code == 2
    assert lines == ["rule_check ERROR"]


@pytest.mark.parametrize("head", [b"", b"\x00\x06\x00\x02\x02\x58"])
def test_garbled_file_fails(tmp_path, head):
    path = tmp_path / "garbled.gds"
    path.write_bytes(head + random.Random(7).randbytes(4096))
    code, _, lines = check(path)
    assert code == 2
    assert lines[-1] == "rule_check ERROR"


def test_empty_files_fail(tmp_path):
    blank = tmp_path / "blank.gds"
    blank.write_bytes(b"")
    empty = tmp_path / "empty.gds"
    db.Layout().write(str(empty))
    hollow = write_gds(tmp_path / "hollow.gds", [])
    for path in (blank, empty, hollow):
        assert check(path)[0] == 2


def test_top_cell_choice(tmp_path):
    path = write_gds(tmp_path / "two.gds", TIE + [nplus(14, 16)], cells=("TOP", "SPARE"))
    assert check(path)[0] == 2
    assert check(path, "--cell", "absent")[0] == 2
    code, values, _ = check(path, "--cell", "TOP")
    assert code == 0
    assert values["lu_b_worst_um"] == pytest.approx(15.0, abs=0.002)


def test_command_line(tmp_path):
    path = write_gds(tmp_path / "lu.gds", TIE + [nplus(14, 16)])
    passed = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert passed.returncode == 0
    assert passed.stdout.splitlines()[-1] == "rule_check PASS"
    missing = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.gds")],
                             capture_output=True, text=True)
    assert missing.returncode == 2
    assert "no such file" in missing.stderr
