"""Successive-approximation trim search."""

import math

import numpy as np

BITS = 6


def sar_search(decide, bits=BITS):
    """Trim code found MSB first, keeping each bit for which decide(trial) is True."""
    if not isinstance(bits, int) or bits < 1:
        raise ValueError(f"bits must be a positive integer, not {bits!r}")
    kept = 0
    for bit in reversed(range(bits)):
        trial = kept | (1 << bit)
        decision = decide(trial)
        if not isinstance(decision, (bool, np.bool_)):
            raise TypeError(f"decide({trial}) returned {decision!r}, not a bool")
        if decision:
            kept = trial
    return kept


def expected_code(offset, step, half_step):
    """Largest code whose effective offset, offset - code*step + half_step, is positive."""
    for name, value in (("offset", offset), ("step", step), ("half_step", half_step)):
        if not math.isfinite(value):
            raise ValueError(f"{name} = {value} is not finite")
    if not step > 0:
        raise ValueError(f"step must be positive, not {step}")
    for code in reversed(range(1 << BITS)):
        if offset - code * step + half_step > 0:
            return code
    return 0
