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


def test_plate_margin_takes_the_highest_plate_in_either_order():
    print("two plates, the second rising closer to the supply")
    supply = [1.8, 1.8, 1.8]
    low = [1.0, 1.2, 1.1]
    high = [1.0, 1.5, 1.7]
    assert core_nodes.plate_margin(supply, [low, high]) == (pytest.approx(0.1), 1, 2)
    assert core_nodes.plate_margin(supply, [high, low]) == (pytest.approx(0.1), 0, 2)


def test_a_plate_above_the_supply_reads_negative():
    print("a plate lifted past the supply")
    assert core_nodes.plate_margin([1.62, 1.62], [[1.0, 1.66]])[0] == pytest.approx(-0.04)


def test_plate_margin_skips_the_samples_before_first():
    print("a plate high only at the operating point")
    supply = [1.8, 1.8, 1.8]
    plate = [1.9, 1.2, 1.3]
    assert core_nodes.plate_margin(supply, [plate], first=1)[0] == pytest.approx(0.5)
    with pytest.raises(ValueError):
        core_nodes.plate_margin(supply, [plate], first=3)


def test_no_plate_or_a_short_record_fails():
    print("missing and garbled plate records")
    with pytest.raises(ValueError):
        core_nodes.plate_margin([1.8], [])
    with pytest.raises(ValueError):
        core_nodes.plate_margin([1.8, 1.8], [[1.0]])


def test_every_plate_of_both_arrays_is_written_once():
    print("checking the vector list")
    names = core_nodes.vectors()
    assert len(names) == len(set(names))
    assert names[:2] == ["clk", "vdd"]
    assert "xcore.xfine_a.ap0" in names and "xcore.xfine_b.an10" in names
    assert len(core_nodes.PLATES) == 44
