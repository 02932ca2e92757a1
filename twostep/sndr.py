"""SNDR of the sndr bench: 64 coherent samples at 4.375 MHz after 4 settling samples."""

import os
import sys

from . import encoder, record, spectrum

SETTLING = 4
COUNT = 64
SIGNAL_BIN = 7


def record_codes(reads, settling=SETTLING, count=COUNT):
    """The codes of samples settling .. settling + count - 1."""
    codes = encoder.pair(reads)
    if len(codes) < settling + count + 2:
        raise ValueError(f"the record holds {len(codes) - 2} conversions, {settling + count} are needed")
    return [codes[sample + 2] for sample in range(settling, settling + count)]


def undecided_count(reads, settling=SETTLING, count=COUNT):
    """Outputs in the undecided band that were sliced into the measured codes."""
    total = 0
    for sample in range(settling, settling + count):
        edge = sample + 2
        if edge >= len(reads):
            raise ValueError(f"the record ends before sample {sample} is converted")
        total += len(encoder.undecided_outputs(reads[edge - 1], reads[edge]))
    return total


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sndr.txt")
    print(f"reading {path}")
    reads, _ = record.encoder_reads(path)
    codes = record_codes(reads)
    print("codes: " + " ".join(str(code) for code in codes))
    print(f"sndr_db = {spectrum.sndr_db(codes, SIGNAL_BIN):.2f}")
    print(f"undecided_outputs = {undecided_count(reads)}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"sndr: {error}", file=sys.stderr)
        sys.exit(1)
