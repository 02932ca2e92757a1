"""Fine overrange used beside the seven coarse transitions."""

from . import codes, search

# Neighbouring coarse transitions share a subrange, so the streams skip one
ORDER = [1, 3, 5, 7, 2, 4, 6]
RANGE_LSB = 3.0
STEPS = 6
BESIDE_LSB = 0.1

# Below, above, above, below: with an odd number of streams each level lands on both arrays
SIDES = [-1, 1, 1, -1]

# Centres of codes 36 and 20, in subranges that the first stream (0 and 1) never uses
WARMUP_LSB = [4.5, -11.5]


def nominal(coarse):
    return 8 * coarse - 32


class Transition:
    """One coarse transition: bisection on the coarse output, then levels beside it."""

    def __init__(self, coarse, steps=STEPS, span=RANGE_LSB):
        self.coarse = coarse
        centre = nominal(coarse)
        self.bisection = search.Bisection(f"coarse transition {coarse}", centre - span, centre + span, steps,
                                          lambda part: part[0] >= coarse)
        self.beside = []

    def next_level(self):
        if not self.bisection.done():
            return self.bisection.next_level()
        side = SIDES[len(self.beside)]
        return self.bisection.result() + side * BESIDE_LSB

    def take(self, level, part):
        if not self.bisection.done():
            self.bisection.take(level, part)
        else:
            self.beside.append((level, part))


def rounds(steps=STEPS):
    return steps + len(SIDES)


def used(transitions):
    """Largest excursion of f beyond 0 .. 7 at the levels beside the transitions."""
    parts = []
    for transition in transitions:
        if len(transition.beside) != len(SIDES):
            raise ValueError(f"coarse transition {transition.coarse}: {len(transition.beside)} of "
                             f"{len(SIDES)} levels beside it were converted")
        parts += [part for _, part in transition.beside]
    return codes.overrange_used(parts)


def coarse_error(transitions):
    """The coarse transition farthest from its nominal level, as found, in LSB."""
    errors = [transition.bisection.result() - nominal(transition.coarse) for transition in transitions]
    return max(errors, key=abs)


def measure(converter, steps=STEPS):
    """Overrange used and the largest coarse transition error, in LSB."""
    transitions = [Transition(coarse, steps) for coarse in ORDER]
    search.run(converter, transitions, rounds(steps), warmup=WARMUP_LSB)
    for transition in sorted(transitions, key=lambda item: item.coarse):
        trace = " ".join(f"{level:+.3f}:{'hi' if above else 'lo'}" for level, _, above in transition.bisection.trace)
        print(f"coarse transition {transition.coarse} search: {trace}")
        beside = " ".join(f"{level:+.2f}:({m},{f:+d})" for level, (m, f) in transition.beside)
        print(f"coarse transition {transition.coarse} at {transition.bisection.result():+.3f} LSB "
              f"(nominal {nominal(transition.coarse):+d}); beside it (m, f): {beside}")
    return used(transitions), coarse_error(transitions)
