import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("reduce_extracted", ROOT / "scripts" / "reduce_extracted.py")
reduce_extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce_extracted)


def merged_devices(tmp_path, text=None):
    source = tmp_path / "in.spice"
    source.write_text(text if text is not None else (CASES / "fingers.spice").read_text())
    target = tmp_path / "out.spice"
    status = reduce_extracted.main([str(source), str(target)])
    return status, target


def params(line):
    return dict(field.split("=", 1) for field in line.split()[6:])


def test_parallel_fingers_become_one_device(tmp_path):
    status, target = merged_devices(tmp_path)
    assert status == 0
    lines = [line for line in target.read_text().splitlines() if "sg13_lv_nmos" in line]
    assert len(lines) == 3
    first = params(lines[0])
    assert lines[0].split()[1:5] == ["a", "g", "m", "VSS"]
    assert float(first["w"]) == pytest.approx(1.5e-6)
    assert first["ng"] == "3"

    # the flipped finger's source is on a, so its as counts as drain area
    assert float(first["ad"]) == pytest.approx(95e-15 + 95e-15 + 95e-15)
    assert float(first["as"]) == pytest.approx(50e-15 + 40e-15 + 50e-15)
    assert float(first["pd"]) == pytest.approx(3 * 0.88e-6)


def test_series_and_other_lengths_stay_apart(tmp_path):
    _, target = merged_devices(tmp_path)
    lines = [line for line in target.read_text().splitlines() if "sg13_lv_nmos" in line]
    assert [params(line)["l"] for line in lines] == ["0.13u", "0.13u", "0.3u"]
    assert [params(line)["ng"] for line in lines] == ["3", "1", "1"]


def test_other_lines_are_kept(tmp_path):
    _, target = merged_devices(tmp_path)
    text = target.read_text()
    assert "X6 b VSS cap_cmim l=10u w=10u" in text and "C0 VSS a 1e-15" in text
    assert text.splitlines()[1].startswith(".subckt pair") and text.rstrip().endswith(".ends")


def test_missing_netlist_fails(tmp_path):
    assert reduce_extracted.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1


def test_garbled_parameter_fails(tmp_path):
    text = (CASES / "fingers.spice").read_text().replace("w=0.5u l=0.13u", "w=0.5q l=0.13u", 1)
    status, target = merged_devices(tmp_path, text)
    assert status == 1 and not target.exists()


def test_netlist_without_subcircuit_fails(tmp_path):
    status, _ = merged_devices(tmp_path, "* nothing\nC1 a 0 1f\n")
    assert status == 1


def test_couplings_inside_a_stack_are_grounded_at_both_ends(tmp_path):
    text = (CASES / "fingers.spice").read_text().replace(
        "C1 a VSS 1e-15", "C1 xmir_xn0_xt1_n3 xmir_xnc_t0 2e-15\nC2 xmir_xn0_t0 dn 3e-15")
    status, target = merged_devices(tmp_path, text)
    lines = target.read_text().splitlines()
    assert status == 0
    capacitors = {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith("C")}
    assert capacitors == {("VSS", "xmir_xn0_xt1_n3"): pytest.approx(2e-15),
                          ("VSS", "xmir_xnc_t0"): pytest.approx(2e-15),
                          ("dn", "xmir_xn0_t0"): pytest.approx(3e-15)}


def test_parallel_capacitors_are_summed(tmp_path):
    text = (CASES / "fingers.spice").read_text().replace("C1 a VSS 1e-15", "C1 a VSS 1e-15\nC2 VSS a 0.5f\nC3 a b 2f")
    status, target = merged_devices(tmp_path, text)
    lines = [line for line in target.read_text().splitlines() if line.startswith("C")]
    assert status == 0 and len(lines) == 2
    capacitors = {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines}
    assert capacitors == {("VSS", "a"): pytest.approx(1.5e-15), ("a", "b"): pytest.approx(2e-15)}
