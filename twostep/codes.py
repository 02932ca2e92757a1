"""Code statistics of a ramp: missing codes, down steps, overrange used."""

from . import CODES


def missing_codes(codes):
    """Codes 0 .. 63 that never appear."""
    seen = set(codes)
    return [code for code in range(CODES) if code not in seen]


def nonmonotonic_steps(codes):
    """Number of successive outputs that step down on a rising ramp."""
    return sum(1 for earlier, later in zip(codes, codes[1:]) if later < earlier)


def overrange_used(parts):
    """Largest excursion of the fine code outside 0 .. 7, in LSB.

    Only sides where the subrange has a neighbour count: below 0 for
    subranges 1 to 7 and above 7 for subranges 0 to 6.
    """
    used = 0
    for coarse, fine in parts:
        if coarse > 0:
            used = max(used, -fine)
        if coarse < 7:
            used = max(used, fine - 7)
    return used
