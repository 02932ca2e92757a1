"""First and last transitions by interleaved bisection."""

from . import encoder, search

FIRST_RANGE = (-35.0, -27.0)
LAST_RANGE = (27.0, 35.0)
STEPS = 5

# Centres of codes 36 and 20, in subranges 4 and 2, which neither searched end uses
FILLER_LSB = 4.5
WARMUP_LSB = -11.5


def searches(steps=STEPS):
    first = search.Bisection("T1", *FIRST_RANGE, steps, lambda part: encoder.combine(*part) >= 1)
    last = search.Bisection("T63", *LAST_RANGE, steps, lambda part: encoder.combine(*part) >= 63)
    return first, last


def find(converter, steps=STEPS):
    """T1 and T63 in LSB.

    Three streams keep the pipeline full, and their odd count sends every
    search to both fine arrays in turn. The first filler sample is the
    second warm-up sample.
    """
    first, last = searches(steps)
    filler = search.Levels([FILLER_LSB])
    search.run(converter, [filler, first, last], steps, warmup=[WARMUP_LSB])
    for bisection in (first, last):
        steps_text = " ".join(f"{level:+.3f}:{'hi' if above else 'lo'}" for level, _, above in bisection.trace)
        print(f"{bisection.name} search: {steps_text}")
    return first.result(), last.result()
