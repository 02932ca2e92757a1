"""Waveform tables written by ngspice's wrdata."""

import math


class WaveformError(ValueError):
    pass


def read_wrdata(path, names):
    """Read a wrdata file whose vectors are `names`, in order.

    wrdata writes a time column before every vector, so each row has
    2 * len(names) numbers. Returns (time, {name: values}).
    """
    time = []
    columns = {name: [] for name in names}
    width = 2 * len(names)
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {width}")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise WaveformError(f"{path}:{number}: {error}") from None
            if any(math.isnan(value) for value in values):
                raise WaveformError(f"{path}:{number}: not a number")
            time.append(values[0])
            for index, name in enumerate(names):
                columns[name].append(values[2 * index + 1])
    if len(time) < 2:
        raise WaveformError(f"{path}: no data")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: time is not monotonic")
    return time, columns


def crossings(time, values, level, rising):
    """Times where values cross level in the given direction, linearly interpolated."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            fraction = (level - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def value_at(time, values, when):
    """Value at time `when`, linearly interpolated."""
    if when < time[0] or when > time[-1]:
        raise WaveformError(f"time {when:g} s is outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return values[low]
    fraction = (when - time[low]) / span
    return values[low] + fraction * (values[high] - values[low])


def logic_at(time, values, when, supply):
    """Logic level at `when`, taken at half the supply as a gate would."""
    return 1 if value_at(time, values, when) >= 0.5 * supply else 0


def undecided(time, values, when, supply):
    """True where the level lies between 30% and 70% of the supply."""
    return 0.3 * supply < value_at(time, values, when) < 0.7 * supply
