"""Code errors of the convert bench: 16 conversions after 3 warm-up samples."""

import os
import sys

from . import encoder, record

WARMUP = 3
MEASURED = 16


def code_errors(reads, inputs, warmup=WARMUP, measured=MEASURED):
    """Return [(sample, ideal, code)] for the measured samples."""
    codes = encoder.pair(reads)
    rows = []
    for sample in range(warmup, warmup + measured):
        edge = sample + 2
        if edge >= len(codes):
            raise ValueError(f"the record ends before sample {sample} is converted")
        rows.append((sample, encoder.ideal_code(inputs[sample]), codes[edge]))
    return rows


def worst_error(rows):
    if not rows:
        raise ValueError("no conversion to judge")
    return max(abs(code - ideal) for _, ideal, code in rows)


def undecided_outputs(reads, warmup=WARMUP, measured=MEASURED):
    """[(sample, names)] for measured samples whose code was sliced from undecided outputs."""
    found = []
    for sample in range(warmup, warmup + measured):
        edge = sample + 2
        if edge >= len(reads):
            raise ValueError(f"the record ends before sample {sample} is converted")
        names = encoder.undecided_outputs(reads[edge - 1], reads[edge])
        if names:
            found.append((sample, names))
    return found


def main(folder=None):
    folder = folder or os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "convert.txt")
    print(f"reading {path}")
    reads, inputs = record.encoder_reads(path)
    rows = code_errors(reads, inputs)
    for sample, ideal, code in rows:
        print(f"sample {sample:2d}: input code {ideal:2d}, output code {code:2d}, error {code - ideal:+d}")
    unsure = undecided_outputs(reads)
    for sample, names in unsure:
        print(f"sample {sample:2d}: undecided {' '.join(names)}")
    print(f"max_code_error_lsb = {worst_error(rows)}")
    print(f"undecided_outputs = {sum(len(names) for _, names in unsure)}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"convert: {error}", file=sys.stderr)
        sys.exit(1)
