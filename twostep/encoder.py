"""Thermometer counting and coarse-fine pairing, as the encoder does it."""

from . import CODES


def thermometer_count(bits):
    """Number of comparators that fired; a bubble does not break the count."""
    return sum(1 for bit in bits if bit)


def fine_code(fine_bits):
    """Fine raw code f from the 11 fine comparators, -2 to 9."""
    if len(fine_bits) != 11:
        raise ValueError(f"expected 11 fine comparators, got {len(fine_bits)}")
    return thermometer_count(fine_bits) - 2


def combine(coarse, fine):
    """Output code D = clamp(8 m + f, 0, 63)."""
    return min(max(8 * coarse + fine, 0), CODES - 1)


def pair(reads):
    """Codes from the encoder's reads at successive falling clock edges.

    See pair_parts for the reads; returns the combined code of each sample.
    """
    return [None if parts is None else combine(*parts) for parts in pair_parts(reads)]


def pair_parts(reads):
    """Coarse subrange and fine raw code from the encoder's reads.

    Each read is a dict with 'coarse' (7 register bits, coarse of sample k-1),
    'p' (1 when array A is selected) and 'fine_a', 'fine_b' (11 bits each).
    At edge i the encoder takes the array that p does not select (sample i-2)
    and adds its count to the coarse value read at edge i-1 (also sample i-2).
    Returns a list whose entry i is (m, f) of sample i - 2, or None where
    the pipeline is not yet full.
    """
    parts = []
    for index, read in enumerate(reads):
        if index == 0:
            parts.append(None)
            continue
        if len(read["coarse"]) != 7:
            raise ValueError(f"expected 7 coarse bits, got {len(read['coarse'])}")
        fine_bits = read["fine_b"] if read["p"] else read["fine_a"]
        coarse = thermometer_count(reads[index - 1]["coarse"])
        parts.append((coarse, fine_code(fine_bits)))
    return parts


def ideal_code(differential_volts, lsb=1.0 / 64):
    """Code of an ideal converter: code c starts at (c - 32) LSB."""
    code = int((differential_volts / lsb) // 1) + CODES // 2
    return min(max(code, 0), CODES - 1)
