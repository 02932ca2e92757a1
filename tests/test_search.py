import pytest

from twostep import search
from pipeline import Converter


def feed(stream, rounds):
    for _ in range(rounds):
        level = stream.next_level()
        stream.take(level, level)


def test_bisection_halves_its_bracket_each_step():
    stream = search.Bisection("test", -4.0, 4.0, 6, lambda level: level >= 1.3)
    feed(stream, 6)
    low, high = stream.bracket()
    assert high - low == pytest.approx(8 / 64)
    assert low < 1.3 <= high
    assert stream.result() == pytest.approx(1.3, abs=8 / 128)


@pytest.mark.parametrize("threshold, words", [(-3.99, "below"), (3.99, "above"), (-9.0, "below"), (9.0, "above")])
def test_a_bracket_on_an_unconverted_end_fails(threshold, words):
    stream = search.Bisection("test", -4.0, 4.0, 6, lambda level: level >= threshold)
    feed(stream, 6)
    with pytest.raises(ValueError, match=words):
        stream.result()


def test_an_unfinished_search_fails():
    stream = search.Bisection("test", -4.0, 4.0, 6, lambda level: level >= 0.3)
    feed(stream, 5)
    with pytest.raises(ValueError, match="5 of its 6"):
        stream.result()


def test_two_streams_cannot_fill_the_pipeline():
    with pytest.raises(ValueError):
        search.Schedule([search.Levels([0]), search.Levels([1])], rounds=4)


class Recorder:
    """Levels stream that notes when the code of each of its samples became known."""

    def __init__(self, name, level, log):
        self.name, self.level, self.log = name, level, log

    def next_level(self):
        return self.level

    def take(self, level, part):
        self.log.append((self.name, level, part))


def test_schedule_deals_samples_in_turn_after_warm_up():
    log = []
    streams = [Recorder(name, level, log) for name, level in (("a", -20.0), ("b", 0.0), ("c", 20.0))]
    converter = Converter()
    parts = search.run(converter, streams, rounds=3, warmup=[4.5, -11.5])
    assert converter.levels == [4.5, -11.5] + [-20.0, 0.0, 20.0] * 3
    assert len(parts) == 11
    assert [name for name, _, _ in log] == ["a", "b", "c"] * 3
    assert all(part == converter.true_part(2, level) for _, level, part in log)


def test_a_search_in_the_warm_up_samples_is_refused():
    def stream():
        return search.Bisection("test", -4.0, 4.0, 3, lambda part: part[0] >= 4)

    with pytest.raises(ValueError, match="not valid"):
        search.Schedule([stream(), stream(), stream()], rounds=3)
    with pytest.raises(ValueError, match="not valid"):
        search.Schedule([search.Levels([0.0]), stream(), stream()], rounds=3)
    search.Schedule([search.Levels([0.0]), stream(), stream()], rounds=3, warmup=[4.5])


def test_a_schedule_that_peeks_too_early_fails():
    converter = Converter()

    def greedy(sample, parts):
        return parts[sample - 1][0] if sample else 0.0

    with pytest.raises(IndexError):
        converter.run(5, greedy)


def test_a_short_answer_fails():
    schedule = search.Schedule([search.Levels([0.0])] * 3, rounds=2)
    with pytest.raises(ValueError):
        schedule.finish([(4, 0)] * 5)
