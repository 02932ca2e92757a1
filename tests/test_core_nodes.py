import pytest

from twostep import core_nodes

PERIOD = 25e-9


def sawtooth(kick, cycles=8, points=50):
    """A node kicked down by `kick` at every edge that recovers linearly within the cycle."""
    time, values = [], []
    for cycle in range(cycles):
        for step in range(points):
            phase = step / points
            time.append(cycle * PERIOD + phase * PERIOD)
            values.append(1.0 - kick * max(0.0, 1 - 2 * phase))
    edges = [cycle * PERIOD for cycle in range(cycles)]
    return time, values, edges


def test_a_node_that_recovers_within_the_cycle_reads_zero():
    time, values, edges = sawtooth(0.2)
    assert core_nodes.recovery_pct(time, values, edges) == pytest.approx(0.0, abs=1e-9)


def test_a_slow_droop_is_seen_in_percent():
    time, values, edges = sawtooth(0.0)
    values = [value - 0.002 * (t > 5 * PERIOD) for t, value in zip(time, values)]
    assert core_nodes.recovery_pct(time, values, edges) == pytest.approx(0.2, rel=0.02)


def test_too_short_a_record_fails():
    time, values, edges = sawtooth(0.0, cycles=3)
    with pytest.raises(ValueError):
        core_nodes.recovery_pct(time, values, edges)


def test_gate_stress_takes_the_worst_side_in_either_order():
    gate = [0.0, 2.5, 1.8]
    low = [0.0, 0.4, 0.2]
    high = [0.0, 1.0, 1.2]
    assert core_nodes.gate_stress(gate, [low, high]) == pytest.approx(2.1)
    assert core_nodes.gate_stress(gate, [high, low]) == pytest.approx(2.1)
    assert core_nodes.gate_stress([0.0, 0.2], [[1.9, 1.9]]) == pytest.approx(1.9)


def test_a_gate_without_a_channel_fails():
    with pytest.raises(ValueError):
        core_nodes.gate_stress([1.0], [])


def test_every_gate_and_side_is_written_once():
    names = core_nodes.vectors()
    assert len(names) == len(set(names))
    assert names[0] == "clk"
    assert "xcore.xth.gate_s" in names and "xcore.xth.bottom_n" in names


def test_gate_stress_skips_the_samples_before_first():
    gate = [3.0, 1.5, 1.6]
    side = [0.0, 0.0, 0.1]
    assert core_nodes.gate_stress(gate, [side], first=1) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        core_nodes.gate_stress(gate, [side], first=3)
