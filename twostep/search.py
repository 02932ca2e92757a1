"""Interleaved searches on a pipelined converter."""

# A sample's code is read about 2.5 cycles after it is taken, so the level of
# sample s can depend on the codes of samples up to s - 3
LATENCY = 3

# The first conversion of each fine array follows an auto-zero taken from the
# operating point and is not valid, so the first two samples of a transient
# only warm the arrays up
WARMUP = 2


class Bisection:
    """A transition by bisection: the lowest level whose conversion reaches a decision.

    reached(part) tells from the (m, f) parts of one conversion whether the
    level lies at or above the transition. The range ends are never
    converted, so a bracket that still ends on one of them means that the
    transition lies outside the range, and result() fails.
    """

    def __init__(self, name, low, high, steps, reached):
        if not low < high:
            raise ValueError(f"{name}: empty search range {low} .. {high}")
        self.name = name
        self.low, self.high = low, high
        self.steps = steps
        self.reached = reached
        self.low_seen = self.high_seen = False
        self.trace = []

    def done(self):
        return len(self.trace) >= self.steps

    def next_level(self):
        return (self.low + self.high) / 2

    def take(self, level, part):
        above = bool(self.reached(part))
        self.trace.append((level, part, above))
        if above:
            self.high, self.high_seen = level, True
        else:
            self.low, self.low_seen = level, True

    def bracket(self):
        if not self.done():
            raise ValueError(f"{self.name}: the search took {len(self.trace)} of its {self.steps} conversions")
        if not self.low_seen:
            raise ValueError(f"{self.name}: every level reached the decision, so the transition is below "
                             f"the search range (below {self.high:.3f} LSB)")
        if not self.high_seen:
            raise ValueError(f"{self.name}: no level reached the decision, so the transition is above "
                             f"the search range (above {self.low:.3f} LSB)")
        return self.low, self.high

    def result(self):
        low, high = self.bracket()
        return (low + high) / 2


class Levels:
    """Fixed levels, converted in turn; the last one repeats."""

    def __init__(self, levels):
        if not levels:
            raise ValueError("a level stream needs at least one level")
        self.levels = list(levels)
        self.taken = []

    def next_level(self):
        return self.levels[min(len(self.taken), len(self.levels) - 1)]

    def take(self, level, part):
        self.taken.append((level, part))


class Schedule:
    """Samples dealt to streams in turn after some warm-up levels.

    Sample warmup + i belongs to stream i mod len(streams). A stream hands
    out its next level only once the code of its own previous sample is
    known, so there must be at least LATENCY streams. With an odd number of
    streams the samples of each stream go to the two fine arrays in turn.
    """

    def __init__(self, streams, rounds, warmup=()):
        if len(streams) < LATENCY:
            raise ValueError(f"{len(streams)} streams cannot keep a pipeline of {LATENCY} samples full")
        if len(warmup) < WARMUP and not all(isinstance(stream, Levels) for stream in streams[:WARMUP - len(warmup)]):
            raise ValueError(f"the first {WARMUP} samples of a transient are not valid and must not feed a search")
        self.streams = list(streams)
        self.warmup = list(warmup)
        self.samples = len(self.warmup) + rounds * len(self.streams)
        self.levels = []

    def stream_of(self, sample):
        index = sample - len(self.warmup)
        return None if index < 0 else self.streams[index % len(self.streams)]

    def _feed(self, sample, parts):
        if sample >= len(self.warmup):
            self.stream_of(sample).take(self.levels[sample], parts[sample])

    def level(self, sample, parts):
        """Level of `sample`; parts holds the (m, f) of samples 0 .. sample - LATENCY."""
        if sample != len(self.levels):
            raise ValueError(f"sample {sample} asked out of turn")
        stream = self.stream_of(sample)
        if stream is None:
            level = self.warmup[sample]
        else:
            previous = sample - len(self.streams)
            if previous >= 0:
                self._feed(previous, parts)
            level = stream.next_level()
        self.levels.append(level)
        return level

    def finish(self, parts):
        """Hand the last round of codes to their streams."""
        if len(parts) != self.samples:
            raise ValueError(f"{len(parts)} conversions came back for {self.samples} samples")
        for sample in range(max(self.samples - len(self.streams), 0), self.samples):
            self._feed(sample, parts)


def run(converter, streams, rounds, warmup=()):
    """Convert a schedule on converter.run(count, choose) and return every (m, f)."""
    schedule = Schedule(streams, rounds, warmup)
    parts = converter.run(schedule.samples, schedule.level)
    schedule.finish(parts)
    return parts
