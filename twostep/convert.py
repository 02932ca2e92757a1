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


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "convert.txt")
    print(f"reading {path}")
    reads, inputs = record.encoder_reads(path)
    rows = code_errors(reads, inputs)
    worst = 0
    for sample, ideal, code in rows:
        error = code - ideal
        worst = max(worst, abs(error))
        print(f"sample {sample:2d}: input code {ideal:2d}, output code {code:2d}, error {error:+d}")
    print(f"max_code_error_lsb = {worst}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"convert: {error}", file=sys.stderr)
        sys.exit(1)
