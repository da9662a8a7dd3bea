import math

import pytest

from benches import settle


def exponential(tau, step=0.1, start=1e-6, stop=60e-6, points=6001, offset=0.5):
    time = [stop * index / (points - 1) for index in range(points)]
    value = [offset + (step * (1 - math.exp(-(moment - start) / tau)) if moment > start else 0.0) for moment in time]
    return time, value


def test_known_answer():
    time, value = exponential(5e-6)
    # 1 % of the step is reached after tau ln 100
    assert settle.settling_time(time, value, 1e-6) == pytest.approx(5e-6 * math.log(100), rel=0.01)


def test_twice_the_time_constant():
    time, value = exponential(2.5e-6)
    fast = settle.settling_time(time, value, 1e-6)
    time, value = exponential(5e-6)
    assert settle.settling_time(time, value, 1e-6) == pytest.approx(2 * fast, rel=0.02)


def test_falling_step():
    time, value = exponential(5e-6, step=-0.1)
    assert settle.settling_time(time, value, 1e-6) == pytest.approx(5e-6 * math.log(100), rel=0.01)


def test_ringing_counts_its_last_excursion():
    time = [index * 1e-7 for index in range(401)]
    value = [0.0 if moment <= 1e-6 else 1.0 for moment in time]
    value[250] = 1.05
    assert settle.settling_time(time, value, 1e-6) == pytest.approx(25e-6 - 1e-6)


def test_record_too_short_fails():
    time, value = exponential(20e-6)
    with pytest.raises(ValueError):
        settle.settling_time(time, value, 1e-6)


def test_flat_line_fails():
    time = [index * 1e-6 for index in range(10)]
    with pytest.raises(ValueError):
        settle.settling_time(time, [0.3] * 10, 2e-6)


def test_garbled_record_fails():
    time, value = exponential(5e-6)
    value[100] = float("nan")
    with pytest.raises(ValueError):
        settle.settling_time(time, value, 1e-6)
    with pytest.raises(ValueError):
        settle.settling_time(time[:-1], value, 1e-6)
