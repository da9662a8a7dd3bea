import math
import pathlib

import pytest

from benches import jitter as bench
from gantry import jitter
from gantry.measure import Edge

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def decades(start, stop, per_decade=20):
    count = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


# ramp window

def test_white_current_gives_s_t_over_2c2():
    frequency, density = jitter.spectrum(CASES / "jitter_white.txt", "onoise_spectrum")
    ramp_time, capacitance = 40e-9, 150e-15
    expected = 1e-24 * ramp_time / (2 * capacitance ** 2)
    assert jitter.window_variance(frequency, density, ramp_time, capacitance) == pytest.approx(expected, rel=0.02)


def test_window_scales_with_ramp_time():
    frequency = decades(1e3, 1e10)
    density = [1e-24] * len(frequency)
    short = jitter.window_variance(frequency, density, 20e-9, 150e-15)
    long = jitter.window_variance(frequency, density, 80e-9, 150e-15)
    assert long / short == pytest.approx(4, rel=0.02)


def test_slow_noise_sees_the_whole_ramp():
    # below 1/T the window is (T/C)^2, so a band from 10 to 100 kHz integrates to S (T/C)^2 90 kHz
    frequency = [1e3, 1e5, 1.001e5, 1e10]
    density = [1e-22, 1e-22, 0.0, 0.0]
    ramp_time, capacitance = 40e-9, 150e-15
    expected = 1e-22 * (ramp_time / capacitance) ** 2 * 9e4
    assert jitter.window_variance(frequency, density, ramp_time, capacitance) == pytest.approx(expected, rel=0.01)


def test_window_needs_the_table_to_start_at_10_khz():
    frequency = decades(1e5, 1e10)
    with pytest.raises(ValueError, match="starts at"):
        jitter.window_variance(frequency, [1e-24] * len(frequency), 40e-9, 150e-15)


def test_window_needs_the_table_well_past_1_over_t():
    frequency = decades(1e3, 1e8)
    with pytest.raises(ValueError, match="ends at"):
        jitter.window_variance(frequency, [1e-24] * len(frequency), 40e-9, 150e-15)


# band power and input referral

def test_band_power_of_white_and_flicker():
    frequency = decades(1e3, 1e10)
    white = [1e-16] * len(frequency)
    flicker = [1e-12 / f for f in frequency]
    assert jitter.band_power(frequency, white) == pytest.approx(1e-16 * (1e10 - 1e4), rel=1e-6)
    assert jitter.band_power(frequency, flicker) == pytest.approx(1e-12 * math.log(1e6), rel=1e-6)


def test_input_sigma_divides_by_gain():
    frequency = decades(1e3, 1e10)
    output = [1e-16] * len(frequency)
    sigma = jitter.input_sigma(frequency, output, 14.0)
    assert sigma == pytest.approx(math.sqrt(1e-16 * (1e10 - 1e4)) / 14.0, rel=1e-6)


def test_low_gain_from_the_two_spectra():
    frequency = decades(1e3, 1e10)
    output = [4e-14] * len(frequency)
    referred = [value / 14.0 ** 2 for value in output]
    assert jitter.low_gain(frequency, output, referred) == pytest.approx(14.0)


# both trips in each delay

def test_delay_counts_both_trips():
    slope = 1e6
    assert jitter.delay_sigma(0.0, 3e-3, 4e-3, slope) == pytest.approx(5e-9)
    assert jitter.delay_sigma(12e-9, 3e-3, 4e-3, slope) == pytest.approx(13e-9)


def test_delay_rejects_a_falling_slope():
    with pytest.raises(ValueError):
        jitter.delay_sigma(1e-10, 3e-4, 4e-4, -7e6)


@pytest.mark.parametrize("rising, falling, expected", [
    (150e-12, 160e-12, (160e-12, "falling")),
    (160e-12, 150e-12, (160e-12, "rising")),
])
def test_worse_of_rising_and_falling(rising, falling, expected):
    assert jitter.worse(rising, falling) == expected


def test_worse_rejects_nan():
    with pytest.raises(ValueError):
        jitter.worse(float("nan"), 1e-10)


# tables

def test_spectrum_squares_the_density():
    frequency, density = jitter.spectrum(CASES / "jitter_white.txt", "onoise_spectrum")
    assert frequency[0] == 1e3 and frequency[-1] == pytest.approx(1e10)
    assert density[0] == pytest.approx(1e-24)


def test_spectrum_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such table"):
        jitter.spectrum(tmp_path / "absent.txt", "onoise_spectrum")


@pytest.mark.parametrize("case", [
    "jitter_empty.txt",
    "jitter_text.txt",
    "jitter_unsorted.txt",
    "jitter_negative.txt",
])
def test_spectrum_garbled(case):
    with pytest.raises(ValueError):
        jitter.spectrum(CASES / case, "onoise_spectrum")


def test_spectrum_missing_column():
    with pytest.raises(ValueError, match="no column"):
        jitter.spectrum(CASES / "jitter_white.txt", "inoise_spectrum")


def test_final_levels_keeps_node_voltages():
    levels = jitter.final_levels(CASES / "jitter_settle.txt")
    assert levels == {"xdut.xcore.ramp": 0.3886, "vdd": 1.2, "xdut.xcore.xdiv.xr21.dt": 0.0}


@pytest.mark.parametrize("case", ["jitter_settle_short.txt", "jitter_empty.txt", "absent.txt"])
def test_final_levels_garbled(case):
    with pytest.raises(ValueError):
        jitter.final_levels(CASES / case)


# ramp shape

def ramp_wave(rise_slope, fall_slope, bottom=0.25, top=0.53):
    step = 0.5e-9
    time = [index * step for index in range(801)]
    rise_end = 102e-9 + (top - bottom) / rise_slope
    fall_end = 302e-9 + (top - bottom) / fall_slope
    ramp = []
    for moment in time:
        if moment < 102e-9:
            ramp.append(bottom)
        elif moment < rise_end:
            ramp.append(bottom + rise_slope * (moment - 102e-9))
        elif moment < 302e-9:
            ramp.append(top)
        elif moment < fall_end:
            ramp.append(top - fall_slope * (moment - 302e-9))
        else:
            ramp.append(bottom)
    return time, ramp


def test_ramp_runs_known_slopes():
    time, ramp = ramp_wave(7e6, 5e6)
    runs = jitter.ramp_runs(time, ramp, [Edge(100e-9, 1), Edge(300e-9, -1)], 50e-9, 400e-9)
    assert [run["sense"] for run in runs] == [1, -1]
    assert runs[0]["slope"] == pytest.approx(7e6, rel=1e-3)
    assert runs[0]["ramp_time"] == pytest.approx(40e-9, rel=1e-3)
    assert runs[1]["slope"] == pytest.approx(5e6, rel=1e-3)
    assert runs[1]["ramp_time"] == pytest.approx(56e-9, rel=1e-3)
    assert runs[0]["begin"] == pytest.approx(0.25) and runs[1]["begin"] == pytest.approx(0.53)


def test_ramp_against_its_edge_raises():
    time, ramp = ramp_wave(7e6, 5e6)
    with pytest.raises(ValueError, match="against"):
        jitter.ramp_runs(time, ramp, [Edge(100e-9, -1), Edge(300e-9, 1)], 50e-9, 400e-9)


def test_ramp_without_edges_raises():
    time, ramp = ramp_wave(7e6, 5e6)
    with pytest.raises(ValueError, match="no input edge"):
        jitter.ramp_runs(time, ramp, [], 50e-9, 400e-9)


def test_thermal_density_of_3_kohm():
    assert jitter.thermal_density(3153.0, 27.0) == pytest.approx(5.225e-17, rel=1e-3)


# ramp node brought out of the cell

def schematic_netlist():
    return "\n".join((ROOT / "circuit" / f"{name}.sp").read_text() for name in ("core", "steer", "comparator"))


def test_opened_levels_bring_out_the_ramp():
    text = bench.opened_levels(schematic_netlist())
    assert ".subckt core_open " in text and ".ends core_open" in text
    assert ".subckt gantry_delay_open IN OUT ICH IHY TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS ramp q" in text
    assert " ramp core_open" in text
    assert "\n.subckt core " not in text and "\n.subckt gantry_delay " not in text


def test_opened_levels_take_the_extracted_core():
    text = bench.opened_levels((CASES / "extracted_core_part.spice").read_text())
    assert ".subckt core_open IN q ICH IHY TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS ramp" in text
    assert "X40 dn xsteer_gate_nr ramp VSS" in text


def test_netlist_without_a_core_raises():
    with pytest.raises(ValueError, match="0 subcircuits named core"):
        bench.opened_levels((ROOT / "circuit" / "steer.sp").read_text())


def test_steering_probes_in_the_schematic_core():
    probes = bench.steering_probes(schematic_netlist())
    assert probes == {"charge": "@n.xdut.xcore.xsteer.xpr.nsg13_lv_pmos[ids]",
                      "discharge": "@n.xdut.xcore.xsteer.xnr.nsg13_lv_nmos[ids]"}
    assert bench.comparator_node(schematic_netlist()) == "xdut.xcore.xcmp.d2"


def test_steering_probes_in_the_extracted_core_by_their_nodes():
    text = (CASES / "extracted_core_part.spice").read_text()
    probes = bench.steering_probes(text)
    assert probes == {"charge": "@n.xdut.xcore.x12.nsg13_lv_pmos[ids]",
                      "discharge": "@n.xdut.xcore.x40.nsg13_lv_nmos[ids]"}
    assert bench.comparator_node(text) == "xdut.xcore.xcmp_d2"


def test_extracted_core_without_its_discharge_device_raises():
    text = (CASES / "extracted_core_part.spice").read_text().replace("X40 dn xsteer_gate_nr ramp", "X40 dn xsteer_gate_nr nx")
    with pytest.raises(ValueError, match="0 sg13_lv_nmos devices between ramp and dn"):
        bench.steering_probes(text)


def test_opening_a_level_without_its_child_raises():
    text = ".subckt gantry_delay IN OUT VDD VSS\nXBUF q OUT VDD VSS out_buffer\n.ends gantry_delay\n"
    with pytest.raises(ValueError, match="instance of core"):
        bench._open(text, "gantry_delay", ["core"])
