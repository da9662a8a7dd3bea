"""Figures of the mirrors and DACs from DC currents onto a held ramp."""

OFFSET = 18


def _positive(*values):
    for value in values:
        if not isinstance(value, (int, float)) or not value > 0:
            raise ValueError(f"currents must be positive numbers, got {value!r}")


def copy_ratio_error_pct(points, reference):
    """Largest change of the copy ratio I_ramp / I_ch against its value at the reference point, in %.

    POINTS and REFERENCE are (I_ch, I_ramp) pairs.
    """
    if not points:
        raise ValueError("no points")
    _positive(*reference)
    base = reference[1] / reference[0]
    worst = 0.0
    for ich, current in points:
        _positive(ich, current)
        worst = max(worst, abs(current / ich / base - 1.0) * 100.0)
    return worst


def step_error_pct(currents, reference_code=7):
    """Largest error of I(code) / I(reference) against (18 + code) / (18 + reference), in %.

    CURRENTS maps code to current and must hold the reference code.
    """
    if reference_code not in currents:
        raise ValueError(f"no current at the reference code {reference_code}")
    _positive(*currents.values())
    base = currents[reference_code] / (OFFSET + reference_code)
    return max(abs(current / (OFFSET + code) / base - 1.0) * 100.0 for code, current in currents.items())


def match_pct(charge, discharge):
    """Largest difference of discharge from charge current over the pairs given, in % of the charge."""
    if not charge or len(charge) != len(discharge):
        raise ValueError("need equal, non-empty lists of charge and discharge currents")
    _positive(*charge, *discharge)
    return max(abs(low / high - 1.0) * 100.0 for high, low in zip(charge, discharge))


def headroom_loss_pct(at_edge, at_middle):
    """Loss of current with the ramp at the edge of its window against the middle, in %."""
    _positive(at_edge, at_middle)
    return (1.0 - at_edge / at_middle) * 100.0
