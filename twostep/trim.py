"""Trim procedure: two transitions in, gain and offset codes out."""

STEP_LSB = 0.5
CODE_MIN, CODE_MAX = -8, 7
IDEAL_FIRST = -31.0
IDEAL_LAST = 31.0


def errors(first, last):
    """Endpoint gain and offset errors in LSB from T1 and T63 in LSB."""
    return (last - first) - (IDEAL_LAST - IDEAL_FIRST), (last + first) / 2


def _code(correction_lsb):
    steps = correction_lsb / STEP_LSB
    code = int(steps + 0.5) if steps >= 0 else -int(-steps + 0.5)
    return min(max(code, CODE_MIN), CODE_MAX)


def codes(first, last, gain_code=0, offset_code=0):
    """Gain and offset codes that cancel the errors seen at the given codes.

    +1 on GAIN widens T63 - T1 by 0.5 LSB and +1 on OFFSET raises every
    threshold by 0.5 LSB, so each code moves against its own error.
    """
    gain_error, offset_error = errors(first, last)
    return (_code(gain_code * STEP_LSB - gain_error),
            _code(offset_code * STEP_LSB - offset_error))


def twos_complement_bits(code):
    """Four bits b0 .. b3 of a code from -8 to 7."""
    if not CODE_MIN <= code <= CODE_MAX:
        raise ValueError(f"trim code {code} is outside -8 .. 7")
    return [(code >> bit) & 1 for bit in range(4)]
