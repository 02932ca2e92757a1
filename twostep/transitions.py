"""First and last transitions by refining grids of DC levels."""

FIRST_RANGE = (-34.0, -28.0)
LAST_RANGE = (28.0, 34.0)


def bracket(levels, codes, target):
    """Lowest pair of neighbouring levels where the code first reaches target for good.

    Returns (below, above): the last level whose code is under target and the
    level after it.
    """
    if len(levels) != len(codes):
        raise ValueError("one code is needed for every level")
    last_below = None
    for index, code in enumerate(codes):
        if code < target:
            last_below = index
    if last_below is None:
        raise ValueError(f"every level reaches code {target}: the transition is below the search range")
    if last_below == len(levels) - 1:
        raise ValueError(f"no level reaches code {target}: the transition is above the search range")
    return levels[last_below], levels[last_below + 1]


def grid(low, high, count):
    step = (high - low) / (count - 1)
    return [low + step * index for index in range(count)]


def find(convert, rounds=(7, 9), margin=0.5):
    """T1 and T63 in LSB.

    convert(levels) returns the code of each level. Every round converts a
    grid for each transition at once, interleaved so that the subrange
    changes every sample, and keeps the bracket around each transition.
    A later round widens the bracket by `margin` on each side, because the
    two fine arrays decide a level near a transition differently.
    """
    first, last = FIRST_RANGE, LAST_RANGE
    for round_index, count in enumerate(rounds):
        if round_index:
            first = (first[0] - margin, first[1] + margin)
            last = (last[0] - margin, last[1] + margin)
        first_levels = grid(first[0], first[1], count)
        last_levels = grid(last[0], last[1], count)
        levels = [level for pair in zip(first_levels, last_levels) for level in pair]
        codes = convert(levels)
        first = bracket(first_levels, codes[0::2], 1)
        last = bracket(last_levels, codes[1::2], 63)
    return sum(first) / 2, sum(last) / 2
