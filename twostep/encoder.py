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
    return [None if index == 0 else part(reads[index - 1], read) for index, read in enumerate(reads)]


def part(previous, read):
    """(m, f) of the sample whose fine count is read at this edge."""
    if len(previous["coarse"]) != 7:
        raise ValueError(f"expected 7 coarse bits, got {len(previous['coarse'])}")
    return thermometer_count(previous["coarse"]), fine_code(read[converting_array(read)])


def converting_array(read):
    """The fine array that the encoder reads: the one that p does not select."""
    return "fine_b" if read["p"] else "fine_a"


def undecided_outputs(previous, read):
    """Outputs sliced into this edge's code that sat in the undecided band."""
    return (previous["undecided"]["coarse"] + read["undecided"]["p"]
            + read["undecided"][converting_array(read)])


def ideal_code(differential_volts, lsb=1.0 / 64):
    """Code of an ideal converter: code c starts at (c - 32) LSB."""
    code = int((differential_volts / lsb) // 1) + CODES // 2
    return min(max(code, 0), CODES - 1)
