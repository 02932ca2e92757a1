import pytest

from twostep import core_bench, overrange, record, search, transitions
from pipeline import Converter


def cycles(samples):
    return core_bench.read_time(samples - 1) / core_bench.PERIOD


def test_each_run_fits_its_cycle_budget():
    converter = Converter()
    transitions.find(converter)
    overrange.measure(converter)
    trim_search, beside = (cycles(count) for count in converter.counts)
    ramp = cycles(len(core_bench.RAMP_WARMUP) + len(core_bench.RAMP))
    print(f"cycles: trim search {trim_search:.2f}, ramp {ramp:.2f}, overrange {beside:.2f}")
    assert trim_search <= 20
    assert 2 * trim_search <= 40
    assert trim_search + ramp <= 150
    assert trim_search + beside <= 95


def test_a_level_is_chosen_after_the_code_it_depends_on_is_read():
    for sample in range(40):
        upcoming = sample + search.LATENCY
        assert core_bench.read_time(sample) < core_bench.step_time(upcoming) - 5e-9


def test_the_input_steps_in_the_hold_phase_before_its_track_phase():
    for sample in range(1, 40):
        hold = core_bench.edge_time(sample - 1)
        track = core_bench.FIRST_EDGE + sample * core_bench.PERIOD
        assert hold + 5e-9 < core_bench.step_time(sample) < track - 4e-9


def test_the_fine_count_of_a_sample_is_read_two_edges_later():
    assert core_bench.read_time(0) == pytest.approx(core_bench.FIRST_EDGE + 2.5 * core_bench.PERIOD
                                                     + core_bench.READ_MARGIN)


def test_ramp_spans_the_full_scale_in_128_levels():
    assert len(core_bench.RAMP) == 128
    assert core_bench.RAMP[0] == -33 and core_bench.RAMP[-1] == pytest.approx(33)


def test_a_read_needs_every_output():
    levels = {name: 0.0 for name in record.OUTPUTS}
    assert record.read(levels, 1.8)["coarse"] == [0] * 7
    del levels["fb7"]
    with pytest.raises(ValueError, match="fb7"):
        record.read(levels, 1.8)


def test_a_read_lists_undecided_outputs_by_group():
    levels = {name: 1.8 for name in record.OUTPUTS}
    levels.update(c3=0.6, fa2=1.2, fb5=0.5, p=0.8)
    read = record.read(levels, 1.8)
    assert read["undecided"] == {"coarse": ["c3"], "p": ["p"], "fine_a": ["fa2"], "fine_b": []}
    assert read["coarse"] == [1, 1, 0, 1, 1, 1, 1] and read["fine_a"][2] == 1 and read["p"] == 0
