"""Models of the core's outputs for tests: ideal encoder reads, records and a pipelined converter."""

import math

from twostep import CODES, record, search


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
            "undecided": {group: [] for group in record.GROUPS},
        })
    return reads


def write_record(path, reads, inputs, supply=1.8, levels=None):
    """A wrdata record whose falling CLK edges carry the given reads and inputs.

    levels maps (edge, output name) to a level in volts that replaces the
    read's own bit there, to place an output in the undecided band.
    """
    levels = levels or {}
    period = 25e-9
    rows = []
    for edge, read in enumerate(reads):
        bits = dict(zip(record.COARSE, read["coarse"]))
        bits.update(zip(record.FINE_A, read["fine_a"]))
        bits.update(zip(record.FINE_B, read["fine_b"]))
        bits["p"] = read["p"]
        values = {name: levels.get((edge, name), supply * bit) for name, bit in bits.items()}
        values["inp_source"] = 1 + inputs[edge] / 2
        values["inn_source"] = 1 - inputs[edge] / 2
        # clock high from 1 ns to 13.5 ns of each cycle
        for offset, clock in ((0.0, 0.0), (1.05e-9, supply), (13.45e-9, supply), (13.55e-9, 0.0), (24.9e-9, 0.0)):
            values["clk"] = clock
            time = edge * period + offset
            rows.append(" ".join(f"{time:.6e} {values[name]:.6e}" for name in record.VECTORS))
    with open(path, "w") as handle:
        handle.write("\n".join(rows) + "\n")


class Converter:
    """A two-step converter that answers a sample's code only LATENCY samples later.

    Sample s goes to array s mod 2. Each array has its own offset and gain
    of the code transitions (T_c = gain (c - 32) + offset, in LSB); the
    coarse flash is shared, and coarse_shift moves coarse threshold m by
    that many LSB, so that the fine code runs into its overrange. The first
    conversion of each array is wrong, as in the core after its operating
    point.
    """

    WARMUP_PARTS = [(7, 9), (0, -2)]

    def __init__(self, offsets=(0.0, 0.0), gains=(1.0, 1.0), coarse_shift=None):
        self.offsets, self.gains = offsets, gains
        self.coarse_shift = coarse_shift or {}
        self.levels = []
        self.parts = []
        self.counts = []

    def part(self, sample, level):
        if sample < search.WARMUP:
            return self.WARMUP_PARTS[sample]
        return self.true_part(sample, level)

    def true_part(self, sample, level):
        array = sample % 2
        ideal = (level - self.offsets[array]) / self.gains[array]
        coarse = sum(1 for m in range(1, 8) if level >= 8 * m - 32 + self.coarse_shift.get(m, 0.0))
        fine = math.floor(ideal + 32) - 8 * coarse
        return coarse, min(max(fine, -2), 9)

    def run(self, count, choose):
        self.counts.append(count)
        parts = []
        for sample in range(count):
            known = parts[:max(sample - search.LATENCY + 1, 0)]
            level = choose(sample, known)
            self.levels.append(level)
            parts.append(self.part(sample, level))
        self.parts += parts
        return parts

    def subranges(self):
        return [self.true_part(sample, level)[0] for sample, level in enumerate(self.levels)]
