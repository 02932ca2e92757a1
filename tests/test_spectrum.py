import math

import pytest

from twostep import spectrum

COUNT = 64
CYCLES = 7


def quantised_sine(amplitude_codes, bits_lost=0):
    step = 2 ** bits_lost
    return [step * math.floor((31.5 + amplitude_codes * math.sin(2 * math.pi * CYCLES * index / COUNT)) / step + 0.5)
            for index in range(COUNT)]


def test_ideal_six_bit_sine_is_near_the_quantisation_limit():
    result = spectrum.sndr_db(quantised_sine(31.5 * 10 ** (-0.5 / 20)), CYCLES)
    assert 35.0 < result < 40.0


def test_losing_a_bit_costs_about_six_db():
    full = spectrum.sndr_db(quantised_sine(31.0), CYCLES)
    lost = spectrum.sndr_db(quantised_sine(31.0, bits_lost=1), CYCLES)
    assert 4.0 < full - lost < 8.5


def test_a_known_noise_ratio():
    # a tone of amplitude 1 plus a tone of amplitude 0.1 in another bin: 20 dB
    samples = [math.sin(2 * math.pi * CYCLES * index / COUNT) + 0.1 * math.sin(2 * math.pi * 3 * index / COUNT)
               for index in range(COUNT)]
    assert spectrum.sndr_db(samples, CYCLES) == pytest.approx(20.0, abs=1e-6)
    assert spectrum.sndr_db(samples, 3) == pytest.approx(-20.0, abs=1e-6)


def test_the_signal_bin_must_fit():
    with pytest.raises(ValueError):
        spectrum.sndr_db([0.0] * COUNT, 40)
    with pytest.raises(ValueError):
        spectrum.sndr_db([0.0] * COUNT, CYCLES)


def test_record_codes_skips_settling_and_pipeline():
    from pipeline import ideal_reads
    from twostep import sndr

    codes = quantised_sine(31.0)
    reads = ideal_reads([0, 1, 2, 3] + codes)
    assert sndr.record_codes(reads) == codes
    with pytest.raises(ValueError):
        sndr.record_codes(reads[:-1])


def test_sndr_counts_only_undecided_outputs_read_into_measured_codes():
    from pipeline import ideal_reads
    from twostep import sndr

    reads = ideal_reads([32] * (sndr.SETTLING + sndr.COUNT))
    assert sndr.undecided_count(reads) == 0
    # a fine latch of the array read at the first measured edge, and one before the record starts
    edge = sndr.SETTLING + 2
    array = "fine_b" if reads[edge]["p"] else "fine_a"
    reads[edge]["undecided"][array] = ["fa3"]
    reads[1]["undecided"]["fine_a"] = ["fa0"]
    reads[1]["undecided"]["fine_b"] = ["fb0"]
    assert sndr.undecided_count(reads) == 1
    with pytest.raises(ValueError):
        sndr.undecided_count(reads[:edge + 10])
