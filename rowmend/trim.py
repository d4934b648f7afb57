"""Production trim search of the column offset."""

import math

MAGNITUDE_BITS = 5
LARGEST = (1 << MAGNITUDE_BITS) - 1
SIGN = 1 << MAGNITUDE_BITS


class TrimSearchError(RuntimeError):
    pass


def register_code(sign, magnitude):
    """The six-bit word of trim_ctrl: bit 5 raises OUT, bits 4 to 0 are the magnitude."""
    if sign not in (0, 1) or not 0 <= magnitude <= LARGEST:
        raise ValueError(f"no trim code has sign {sign} and magnitude {magnitude}")
    return sign << MAGNITUDE_BITS | magnitude


def signed_level(code):
    """The code as a signed number of steps: positive raises OUT."""
    if not 0 <= code <= 2 * SIGN - 1:
        raise ValueError(f"{code} is not a six-bit trim code")
    magnitude = code & LARGEST
    return magnitude if code & SIGN else -magnitude


def _checked(read, code):
    try:
        value = read(code)
    except Exception as error:
        raise TrimSearchError(f"the read at code {code} failed: {error}") from error
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TrimSearchError(f"the read at code {code} gave {value!r}, not a finite number")
    return float(value)


def search(read, reads=1):
    """Return (code, residual, levels) for the code that brings OUT nearest its reference.

    read(code) gives OUT minus its reference at a six-bit code, and each code's level is the mean of
    reads calls of it, to average a tester's read noise. The sign is set against the level at code 0,
    the magnitude is searched from the MSB down keeping each bit that does not overshoot, and the code
    above the last kept one is read too, because the binary search stops below the crossing.
    """
    if isinstance(reads, bool) or not isinstance(reads, int) or reads < 1:
        raise TrimSearchError(f"a code needs a whole number of reads, one or more, not {reads!r}")
    levels = {}

    def level(code):
        if code not in levels:
            levels[code] = sum(_checked(read, code) for _ in range(reads)) / reads
        return levels[code]

    start = level(0)
    if start == 0:
        return 0, 0.0, levels
    sign = 1 if start < 0 else 0
    magnitude = 0
    for bit in reversed(range(MAGNITUDE_BITS)):
        trial = magnitude | 1 << bit
        if level(register_code(sign, trial)) * start > 0:
            magnitude = trial
    below = register_code(sign, magnitude)
    candidates = [below]
    if magnitude < LARGEST:
        candidates.append(register_code(sign, magnitude + 1))
    best = min(candidates, key=lambda code: (abs(level(code)), code))
    return best, levels[best], levels
