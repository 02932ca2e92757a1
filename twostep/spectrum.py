"""SNDR of a coherent record of output codes."""

import cmath
import math


def power_spectrum(samples):
    """One-sided power of each DFT bin 0 .. N/2 of a real record."""
    count = len(samples)
    spectrum = []
    for bin_index in range(count // 2 + 1):
        total = sum(value * cmath.exp(-2j * math.pi * bin_index * index / count)
                    for index, value in enumerate(samples))
        power = abs(total) ** 2 / count ** 2
        if 0 < bin_index < count / 2:
            power *= 2
        spectrum.append(power)
    return spectrum


def sndr_db(samples, signal_bin):
    """Signal power in signal_bin over every other bin but DC, in dB."""
    count = len(samples)
    if count < 8 or signal_bin <= 0 or signal_bin >= count / 2:
        raise ValueError(f"signal bin {signal_bin} does not fit a record of {count}")
    spectrum = power_spectrum(samples)
    signal = spectrum[signal_bin]
    noise = sum(spectrum[1:]) - signal
    if signal <= 0:
        raise ValueError("no signal in the signal bin")
    if noise <= 0:
        return math.inf
    return 10 * math.log10(signal / noise)
