"""An ideal model of the core's outputs at the encoder's falling edges, for tests."""

from twostep import CODES


def thermometer(count, length):
    return [1 if index < count else 0 for index in range(length)]


def ideal_reads(codes, first_array_a=True, coarse_error=None):
    """Reads at falling edges 0 .. len(codes) + 1 for samples whose ideal codes are given.

    coarse_error maps a sample to a coarse decision error in subranges; the
    fine code then lands in the overrange, as it does in the circuit.
    """
    coarse_error = coarse_error or {}
    coarse, fine = [], []
    for sample, code in enumerate(codes):
        code = min(max(code, 0), CODES - 1)
        subrange = min(max(code // 8 + coarse_error.get(sample, 0), 0), 7)
        coarse.append(subrange)
        fine.append(code - 8 * subrange)
    reads = []
    for edge in range(len(codes) + 2):
        # array of sample s is A when s has the parity of the first A sample
        selected = edge - 1
        p = 1 if (selected % 2 == 0) == first_array_a else 0
        register = coarse[edge - 1] if 0 <= edge - 1 < len(codes) else 0
        converted = fine[edge - 2] + 2 if 0 <= edge - 2 < len(codes) else 0
        stale = fine[edge - 3] + 2 if 0 <= edge - 3 < len(codes) else 0
        other_bits = thermometer(converted, 11)
        selected_bits = thermometer(stale, 11)
        reads.append({
            "coarse": thermometer(register, 7),
            "p": p,
            "fine_a": selected_bits if p else other_bits,
            "fine_b": other_bits if p else selected_bits,
        })
    return reads
