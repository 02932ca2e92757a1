import pytest

from twostep import latch_offset, waveform

SUPPLY = 1.8


def record(tmp_path, trips):
    """Strobes every 5 ns at 1 ns, read 3.5 ns later, input rising 1 mV a strobe from -8 mV, latches tripping at `trips`."""
    names = latch_offset.VECTORS
    rows = []
    for step in range(17):
        start = step * 5e-9
        difference = (step - 8) * 1e-3
        for time, clock in ((start + 0.1e-9, 0.0), (start + 0.9e-9, 0.0), (start + 1.1e-9, SUPPLY),
                            (start + 4.9e-9, SUPPLY)):
            level = {name: 0.0 for name in names}
            level["clk"] = clock
            level["inp_source"] = 0.63 + difference / 2
            level["inn_source"] = 0.63 - difference / 2
            for j, point in enumerate(trips):
                high = clock > 0 and difference > point
                low = clock > 0 and difference <= point
                suffix = "_single" if j == 20 else str(j)
                level[f"outp{suffix}"] = SUPPLY if clock == 0 or high else 0.0
                level[f"outn{suffix}"] = SUPPLY if clock == 0 or low else 0.0
            rows.append(" ".join(f"{time:e} {level[name]:e}" for name in names))
    path = tmp_path / "latch_offset.txt"
    path.write_text("\n".join(rows) + "\n")
    return waveform.read_wrdata(str(path), names)


def test_trip_points_follow_the_offsets(tmp_path):
    trips = [(-3.5 + 0.35 * j) * 1e-3 for j in range(20)] + [0.5e-3]
    names = [(f"outp{j}", f"outn{j}") for j in range(20)] + [("outp_single", "outn_single")]
    time, columns = record(tmp_path, trips)
    for (outp, outn), point in zip(names, trips):
        found = latch_offset.trip(latch_offset.decisions(time, columns, outp, outn))
        assert found == pytest.approx(point, abs=0.51e-3)


def test_swapped_outputs_turn_the_sign():
    found = [(-2e-3, 1), (-1e-3, 1), (1e-3, -1), (2e-3, -1)]
    with pytest.raises(latch_offset.MeasureError):
        latch_offset.trip(found)


def test_trip_is_the_midpoint_of_the_nearest_decisions():
    found = [(-2e-3, -1), (-1e-3, -1), (0.0, 1), (1e-3, 1)]
    assert latch_offset.trip(found) == pytest.approx(-0.5e-3)


def test_a_latch_that_never_flips_fails():
    with pytest.raises(latch_offset.MeasureError):
        latch_offset.trip([(-1e-3, -1), (1e-3, -1)])


@pytest.mark.parametrize("sign", [1, -1])
def test_spread_is_mean_and_three_sigma(sign):
    offsets = [sign * (1e-3 + value) for value in (-2e-3, 2e-3, -2e-3, 2e-3)]
    centre, three_sigma = latch_offset.spread(offsets)
    assert centre == pytest.approx(1e-3)
    assert three_sigma == pytest.approx(3 * (16e-6 / 3) ** 0.5)


def test_a_garbled_record_fails(tmp_path):
    path = tmp_path / "latch_offset.txt"
    path.write_text("0 1\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(str(path), latch_offset.VECTORS)
