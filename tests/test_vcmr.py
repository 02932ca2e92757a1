import pytest

from twostep import vcmr

STEP = 0.1e-9


def record(rest, track_end, strobe, cycles=6):
    """VCMR at `rest` until 60 ns, then at `track_end` around each trk fall and `strobe` around each strobe."""
    time, columns = [], {name: [] for name in vcmr.VECTORS}
    stop = 60e-9 + cycles * 25e-9
    moment = 0.0
    while moment <= stop:
        phase = (moment - 61e-9) % 25e-9 if moment > 61e-9 else None
        track = phase is not None and phase < 12.5e-9
        strobe_high = phase is not None and phase < 2e-9 and moment > 70e-9
        if moment < 60e-9:
            level = rest
        else:
            level = track_end if phase is not None and 6e-9 < phase < 19e-9 else strobe
        time.append(moment)
        columns["vcmr"].append(level)
        columns["trk"].append(1.8 if track else 0.0)
        columns["stb_a"].append(1.8 if strobe_high else 0.0)
        columns["stb_b"].append(0.0)
        moment += STEP
    return time, columns


def test_instants_pick_the_track_end_and_the_strobe():
    track_end, strobe = vcmr.instants(*record(0.75, 0.752, 0.749))
    assert track_end == pytest.approx(0.752, abs=1e-6)
    assert strobe == pytest.approx(0.749, abs=1e-6)


def test_shifts_between_ends_and_against_rest():
    low = record(0.75, 0.7510, 0.7500)
    high = record(0.75, 0.7530, 0.7495)
    input_shift, load_shift = vcmr.shifts(low, high)
    assert input_shift == pytest.approx(2.0, abs=1e-3)
    assert load_shift == pytest.approx(3.0, abs=1e-3)
    # the same worst in the other order
    assert vcmr.shifts(high, low) == pytest.approx((input_shift, load_shift), abs=1e-6)


def test_a_record_without_clock_fails():
    time, columns = record(0.75, 0.75, 0.75)
    columns["trk"] = [0.0] * len(time)
    with pytest.raises(ValueError):
        vcmr.instants(time, columns)


def test_a_short_record_fails():
    time, columns = record(0.75, 0.75, 0.75, cycles=1)
    with pytest.raises(ValueError):
        vcmr.instants(time, columns)


def test_a_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        vcmr.main()


def test_a_dead_buffer_fails():
    low = record(0.003, 0.004, 0.003)
    with pytest.raises(ValueError):
        vcmr.shifts(low, record(0.75, 0.75, 0.75))
