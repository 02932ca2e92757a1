import math

import pytest

from twostep import lines


def settling(tail_volts):
    """Each line steps at every select edge and decays with 5 ns; `tail_volts` of it remains at +20 ns."""
    time = [step * 0.05e-9 for step in range(int(500e-9 / 0.05e-9))]
    columns = {name: [] for name in lines.LINES}
    decay = math.exp(-20.05 / 5)
    for moment in time:
        level = 0.5
        for edge in lines.SELECT_EDGES_NS:
            since = moment * 1e9 - edge
            if since >= 0:
                level += (tail_volts / decay) * math.exp(-since / 5) * (1 if edge % 20 else -1)
        for name in lines.LINES:
            columns[name].append(level)
    return time, columns


def test_settle_error_reads_the_tail_at_twenty_ns():
    assert lines.settle_error(*settling(0.001)) == pytest.approx(0.001, rel=0.02)
    assert lines.settle_error(*settling(0.004)) == pytest.approx(0.004, rel=0.02)


def test_a_short_record_fails():
    time, columns = settling(0.001)
    cut = len(time) // 2
    with pytest.raises(ValueError):
        lines.settle_error(time[:cut], {name: values[:cut] for name, values in columns.items()})
