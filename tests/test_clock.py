import pytest

from twostep import clock, waveform

PERIOD = 25.0


def square(rise, fall, count=6):
    """(time in ns, level) corners of a 0/1 signal high from rise to fall of every period."""
    points = []
    for cycle in range(count):
        start = cycle * PERIOD
        points += [(start + rise - 0.01, 0.0), (start + rise + 0.01, 1.0),
                   (start + fall - 0.01, 1.0), (start + fall + 0.01, 0.0)]
    return points


def sample(points, when):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= when <= t1:
            return v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return points[-1][1] if when > points[-1][0] else points[0][1]


def record(shift=None):
    """A clean edge order: the array selected in a cycle takes the lines 0.4 ns after the load."""
    shift = shift or {}
    times = [step * 0.005 for step in range(int(6 * PERIOD / 0.005))]
    rise, fall = 1.0, 13.5
    waves = {"clk": square(rise, fall)}
    # P high in even cycles selects array A
    waves["p"] = [(cycle * PERIOD + offset, level) for cycle in range(6)
                  for offset, level in ((0.0, 1.0 if cycle % 2 == 0 else 0.0),
                                        (24.99, 1.0 if cycle % 2 == 0 else 0.0))]
    waves["strobe_c"] = square(1.2, 13.7)
    waves["load_c"] = square(2.4 + shift.get("load", 0), 24.0)
    waves["trke"] = square(1.8, 13.6)
    waves["trk"] = square(1.9, 13.8)
    waves["hld"] = [(t, 1 - level) for t, level in square(1.45, 13.95)]
    columns = {name: [sample(points, t) for t in times] for name, points in waves.items()}
    for array, parity in (("a", 0), ("b", 1)):
        for name in ("crst", "az", "trkh", "lin", "stb"):
            columns[f"{name}_{array}"] = []
        for t in times:
            cycle, phase = divmod(t, PERIOD)
            selected = int(cycle) % 2 == parity
            low = lambda edge_s, edge_o: (phase < edge_s) if selected else (phase >= edge_o)
            columns[f"crst_{array}"].append(1.0 if low(1.1, 1.75 + shift.get("crst_o", 0)) else 0.0)
            columns[f"az_{array}"].append(1.0 if low(1.3, 1.7) else 0.0)
            columns[f"trkh_{array}"].append(1.0 if low(1.5, 1.65) else 0.0)
            columns[f"lin_{array}"].append(0.0 if low(2.8, 1.5 + shift.get("lin_o", 0)) else 1.0)
            strobe = (not selected) and 1.25 <= phase < 15.5
            columns[f"stb_{array}"].append(1.0 if strobe else 0.0)
    return [t * 1e-9 for t in times], columns


def test_a_clean_order_gives_the_smallest_gap():
    time, columns = record()
    separation, load, hold = clock.figures(time, columns)
    assert separation == pytest.approx(0.15, abs=0.011)
    assert load == pytest.approx(1.2, abs=0.011)
    assert hold == pytest.approx(2.0, abs=0.011)


def test_a_swapped_pair_reads_negative():
    time, columns = record({"lin_o": -0.4})
    separation, _, _ = clock.figures(time, columns)
    assert separation == pytest.approx(-0.15, abs=0.011)


def test_one_array_selected_twice_fails():
    time, columns = record()
    with pytest.raises(ValueError):
        clock.figures(time, columns, cycles=(2, 4))


def test_a_missing_edge_fails():
    time, columns = record()
    columns["load_c"] = [0.0] * len(time)
    with pytest.raises(ValueError):
        clock.figures(time, columns)


def test_lines_taken_before_the_load_read_negative():
    print("register load after the selected array takes the lines")
    time, columns = record({"load": 0.6})
    separation, load, _ = clock.figures(time, columns)
    assert separation == pytest.approx(-0.2, abs=0.011)
    assert load == pytest.approx(1.8, abs=0.011)


def test_a_load_before_the_lines_open_reads_negative():
    print("register load before the strobed array leaves the lines")
    time, columns = record({"load": -1.0})
    separation, _, _ = clock.figures(time, columns)
    assert separation == pytest.approx(-0.1, abs=0.011)


def test_the_load_follows_the_sampling_array_leaving_the_held_nodes():
    index = clock.GAPS.index((("load_c", True), ("trkh_s", False)))
    time, columns = record()
    gaps, *_ = clock.cycle_figures(time, columns, 3)
    assert gaps[index] == pytest.approx(0.9, abs=0.011)
    time, columns = record({"load": -0.85})
    gaps, *_ = clock.cycle_figures(time, columns, 3)
    assert gaps[index] == pytest.approx(0.05, abs=0.011)
