import pytest

from gantry import dc, measure, ramp

NS = 1e-9


def triangle(rise_slope, fall_slope, *, step=0.1 * NS, stop_rise=0.0, stop_fall=0.0):
    """Ramp between 0.25 V and 0.45 V taps, IN rising at 10 ns and falling at 100 ns.

    Each run goes on past its tap for STOP_RISE or STOP_FALL seconds, then holds.
    """
    rise_end = 10 * NS + 0.2 / rise_slope + stop_rise
    top = 0.25 + rise_slope * (rise_end - 10 * NS)
    fall_end = 100 * NS + (top - 0.25) / fall_slope + stop_fall
    time, level, drive = [], [], []
    for index in range(2000):
        now = index * step
        if now < 10 * NS:
            value = 0.25
        elif now < rise_end:
            value = 0.25 + rise_slope * (now - 10 * NS)
        elif now < 100 * NS:
            value = top
        elif now < fall_end:
            value = top - fall_slope * (now - 100 * NS)
        else:
            value = top - fall_slope * (fall_end - 100 * NS)
        time.append(now)
        level.append(value)
        drive.append(1.2 if 10 * NS <= now < 100 * NS else 0.0)
    return time, level, drive


def runs_of(time, level, drive, *, rising_tap=0.45, falling_tap=0.25):
    tap = []
    for now, value in zip(time, drive):
        tap.append(rising_tap if value > 0.6 else falling_tap)
    inputs = measure.crossings(time, drive, 0.6)
    return ramp.traverses(time, level, tap, inputs, 0.0, time[-1])


def test_slopes_known_answer():
    time, level, drive = triangle(10e6, 8e6)
    rising, falling = ramp.slopes(time, level, runs_of(time, level, drive))
    assert rising == pytest.approx(10e6, rel=1e-3)
    assert falling == pytest.approx(8e6, rel=1e-3)
    assert ramp.slope_ratio_pct(rising, falling) == pytest.approx(25.0, rel=1e-3)


def test_slope_ratio_sign_follows_the_faster_edge():
    assert ramp.slope_ratio_pct(8e6, 10e6) == pytest.approx(-20.0)
    assert ramp.slope_ratio_pct(10e6, 10e6) == pytest.approx(0.0)


def test_slopes_swapped_edges_give_the_other_ratio():
    time, level, drive = triangle(8e6, 10e6)
    rising, falling = ramp.slopes(time, level, runs_of(time, level, drive))
    assert ramp.slope_ratio_pct(rising, falling) == pytest.approx(-20.0, rel=1e-3)


def test_stop_times_known_answer():
    time, level, drive = triangle(20e6, 20e6, stop_rise=2 * NS, stop_fall=0.5 * NS)
    rising, falling = ramp.stop_times(time, level, runs_of(time, level, drive))
    assert rising == pytest.approx(2 * NS, abs=0.25 * NS)
    assert falling == pytest.approx(0.5 * NS, abs=0.25 * NS)


def test_stop_times_other_order():
    time, level, drive = triangle(20e6, 20e6, stop_rise=0.5 * NS, stop_fall=2 * NS)
    rising, falling = ramp.stop_times(time, level, runs_of(time, level, drive))
    assert rising < falling
    assert falling == pytest.approx(2 * NS, abs=0.25 * NS)


def test_traverse_against_its_tap_is_an_error():
    time, level, drive = triangle(10e6, 9e6, stop_rise=NS, stop_fall=NS)
    inverted = [1.2 - value for value in drive]
    with pytest.raises(ValueError):
        runs_of(time, level, inverted, rising_tap=0.25, falling_tap=0.45)


@pytest.mark.parametrize("column", ["time", "level"])
def test_garbled_samples_fail(column):
    time, level, drive = triangle(10e6, 9e6, stop_rise=NS, stop_fall=NS)
    runs = runs_of(time, level, drive)
    if column == "time":
        time = list(time)
        time[50] = time[49]
    else:
        level = list(level)
        level[50] = float("nan")
    with pytest.raises(ValueError):
        ramp.stop_times(time, level, runs)


def test_no_input_edge_fails():
    time, level, drive = triangle(10e6, 9e6, stop_rise=NS, stop_fall=NS)
    with pytest.raises(ValueError):
        ramp.traverses(time, level, [0.45] * len(time), [], 0.0, time[-1])


def test_copy_ratio_error_known_answer_and_worst():
    reference = (1e-6, 1.14e-6)
    assert dc.copy_ratio_error_pct([(100e-9, 0.114e-6)], reference) == pytest.approx(0.0)
    low, high = (100e-9, 0.1197e-6), (200e-9, 0.2303e-6)
    assert dc.copy_ratio_error_pct([low, high], reference) == pytest.approx(5.0, rel=1e-3)
    assert dc.copy_ratio_error_pct([high, low], reference) == pytest.approx(5.0, rel=1e-3)
    assert dc.copy_ratio_error_pct([(100e-9, 0.228e-6)], reference) == pytest.approx(100.0)


def test_step_error_known_answer():
    currents = {code: (18 + code) * 1e-9 for code in (0, 2, 7, 15)}
    assert dc.step_error_pct(currents) == pytest.approx(0.0, abs=1e-9)
    currents[15] *= 1.03
    assert dc.step_error_pct(currents) == pytest.approx(3.0, rel=1e-6)
    with pytest.raises(ValueError):
        dc.step_error_pct({0: 1e-9})


def test_match_and_headroom():
    assert dc.match_pct([1e-6, 2e-6], [1.01e-6, 1.9e-6]) == pytest.approx(5.0)
    assert dc.match_pct([2e-6, 1e-6], [1.9e-6, 1.01e-6]) == pytest.approx(5.0)
    assert dc.headroom_loss_pct(0.98e-6, 1e-6) == pytest.approx(2.0)
    assert dc.headroom_loss_pct(1e-6, 0.98e-6) == pytest.approx(-2.0408, rel=1e-3)
    for bad in (([], []), ([1e-6], [])):
        with pytest.raises(ValueError):
            dc.match_pct(*bad)
    with pytest.raises(ValueError):
        dc.headroom_loss_pct(-1e-6, 1e-6)
