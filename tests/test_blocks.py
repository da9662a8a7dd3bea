import pathlib

import pytest

from gantry import blocks

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def fixed(text):
    """(subcircuit, instance) of every kit device line that ends in mm_ok=0."""
    result, owner = set(), None
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            owner = fields[1]
        if fields and fields[0].startswith("X") and fields[-1] == "mm_ok=0":
            result.add((owner, fields[0]))
    return result


ALL_DEVICES = {("pair", "XA"), ("half", "XH"), ("mirror", "XP1"), ("string", "XR1"), ("string", "XR2"),
               ("string", "XC1"), ("buffer", "XN"), ("buffer", "XP")}


def test_blocks_found_from_the_levels_and_the_roots():
    owners, calls = blocks._scan((CASES / "blocks_cell.spice").read_text().splitlines())
    assert blocks.blocks(calls) == {"mirror", "string", "buffer"}


def test_only_the_studied_block_keeps_its_mismatch():
    confined = blocks.confine_mismatch((CASES / "blocks_cell.spice").read_text(), "buffer")
    assert fixed(confined.text) == ALL_DEVICES - {("buffer", "XN"), ("buffer", "XP")}
    assert (confined.varied, confined.fixed) == (2, 9)


def test_nested_subcircuits_follow_their_block():
    confined = blocks.confine_mismatch((CASES / "blocks_cell.spice").read_text(), "mirror")
    assert fixed(confined.text) == {("string", "XR1"), ("string", "XR2"), ("string", "XC1"),
                                    ("buffer", "XN"), ("buffer", "XP")}
    assert (confined.varied, confined.fixed) == (3, 8)


def test_every_copy_of_a_block_is_edited_and_own_flags_are_replaced():
    confined = blocks.confine_mismatch((CASES / "blocks_cell.spice").read_text(), "Mirror")
    lines = [line for line in confined.text.splitlines() if line.startswith("XR2 ")]
    assert lines == ["XR2 mid VSS VSS rppd w=1u l=12u b=0 mm_ok=0"] * 2
    assert "CW a VSS 2f" in confined.text and "XM a b VDD VSS mirror" in confined.text


def test_the_studied_block_is_left_as_written():
    text = (CASES / "blocks_cell.spice").read_text()
    confined = blocks.confine_mismatch(text, "string")
    assert "XR2 mid VSS VSS rppd w=1u l=12u b=0 mm_ok=1" in confined.text
    assert confined.text.count("mm_ok=0") == 5


@pytest.mark.parametrize("name", ["comparator", "level", "pair", "half"])
def test_a_name_that_is_no_block_fails(name):
    with pytest.raises(blocks.NetlistError, match="no block"):
        blocks.confine_mismatch((CASES / "blocks_cell.spice").read_text(), name)


def test_a_netlist_without_kit_devices_fails():
    with pytest.raises(blocks.NetlistError, match="no kit device"):
        blocks.confine_mismatch((CASES / "blocks_no_device.spice").read_text(), "block")


def test_a_helper_shared_by_two_blocks_fails():
    with pytest.raises(blocks.NetlistError, match="helper"):
        blocks.confine_mismatch((CASES / "blocks_shared.spice").read_text(), "first")


def test_garbled_netlists_fail():
    text = (CASES / "blocks_cell.spice").read_text()
    with pytest.raises(blocks.NetlistError, match="no .ends"):
        blocks.confine_mismatch(text.rsplit(".ends", 1)[0], "mirror")
    with pytest.raises(blocks.NetlistError, match="continuation"):
        blocks.confine_mismatch(text.replace("ng=1\n", "\n+ ng=1\n", 1), "mirror")


def test_the_cell_has_its_eight_blocks():
    circuit = CASES.parent.parent / "circuit"
    text = "\n".join((circuit / f"{name}.sp").read_text() for name in
                     ("ramp_bias", "trim_dac", "ramp_mirror", "steer", "comparator", "divider", "ramp_cap",
                      "out_buffer", "core", "gantry_delay"))
    _, calls = blocks._scan(text.splitlines())
    assert blocks.blocks(calls) == {"ramp_bias", "trim_dac", "ramp_mirror", "steer", "comparator", "divider",
                                    "ramp_cap", "out_buffer"}
    confined = blocks.confine_mismatch(text, "ramp_mirror")
    kept = [line for line in confined.text.splitlines() if line.startswith("XS1 ")]
    assert kept and all(not line.endswith("mm_ok=0") for line in kept)
