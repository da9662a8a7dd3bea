"""Production trim procedure: one delay at 1 uA picks the code."""

import math
from dataclasses import dataclass

OFFSET = 18
CODE_MIN = 0
CODE_MAX = 15
REFERENCE_CODE = 7
TARGET_NS = 40.0


@dataclass
class Pick:
    code: int
    exact: float
    clamped: bool


def pick_code(delay_ns, reference_code=REFERENCE_CODE, target_ns=TARGET_NS):
    """Code that brings DELAY_NS, measured at REFERENCE_CODE, to TARGET_NS.

    The ramp current scales as 18 + code, so the delay follows 1 / (18 + code).
    A pick outside 0 to 15 is clamped and flagged.
    """
    for name, value in (("delay", delay_ns), ("target", target_ns)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, got {value!r}")
    if reference_code not in range(CODE_MIN, CODE_MAX + 1):
        raise ValueError(f"reference code {reference_code!r} is outside {CODE_MIN} to {CODE_MAX}")
    exact = (OFFSET + reference_code) * delay_ns / target_ns - OFFSET
    code = int(math.floor(exact + 0.5))
    clamped = code < CODE_MIN or code > CODE_MAX
    return Pick(min(max(code, CODE_MIN), CODE_MAX), exact, clamped)


def code_pins(code, vdd="{vdd}"):
    """Voltage of each TRIM pin for CODE, TRIM3 first."""
    if code not in range(CODE_MIN, CODE_MAX + 1):
        raise ValueError(f"code {code!r} is outside {CODE_MIN} to {CODE_MAX}")
    return [vdd if code >> bit & 1 else "0" for bit in (3, 2, 1, 0)]
