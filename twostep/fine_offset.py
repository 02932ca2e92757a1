"""Residual offset and gain of the fine preamplifiers from the fine_offset record."""

import math
import os
import sys

from . import waveform

INTERNAL_LSB = 0.0131
PREAMPS = range(11)
READ_LEAD = 0.2e-9
FIT_SPAN_LSB = 2.2
LEVEL_SPLIT = 0.2
LEVELS = ("mid", "low", "high")

VECTORS = (["stb", "trkh", "vhp", "vhn", "vcmr"] + [f"r{j}" for j in PREAMPS]
           + [f"op{j}" for j in PREAMPS] + [f"on{j}" for j in PREAMPS])


class MeasureError(ValueError):
    pass


def conversions(time, columns, held=("vhp", "vhn"), outputs=("op", "on")):
    """One entry per strobe after the first: the level name and, per preamplifier, (residue_v, output_v).

    The residue is the held difference when the array samples (the last fall of
    trkh) less the line's threshold (line - vcmr) just before the strobe. The
    level follows from line 5 against vcmr: its subrange is the low end, the
    middle or the high end. `held` names the array's held nodes and `outputs`
    the prefixes of its preamplifier outputs.
    """
    held_p, held_n = held
    out_p, out_n = outputs
    supply = max(columns["stb"])
    if supply < 1.0:
        raise MeasureError("the strobe never reaches a logic high")
    strobes = waveform.crossings(time, columns["stb"], supply / 2, rising=True)
    samples = waveform.crossings(time, columns["trkh"], supply / 2, rising=False)
    found = []
    for strobe in strobes[1:]:
        taken = [sample for sample in samples if sample < strobe]
        if not taken:
            raise MeasureError(f"no sample before the strobe at {strobe * 1e9:.2f} ns")
        difference = (waveform.value_at(time, columns[held_p], taken[-1])
                      - waveform.value_at(time, columns[held_n], taken[-1]))
        read = strobe - READ_LEAD

        def at(name):
            return waveform.value_at(time, columns[name], read)

        vcmr = at("vcmr")
        middle = at("r5") - vcmr
        level = "low" if middle < -LEVEL_SPLIT else "high" if middle > LEVEL_SPLIT else "mid"
        points = [(difference - (at(f"r{j}") - vcmr), at(f"{out_p}{j}") - at(f"{out_n}{j}"))
                  for j in PREAMPS]
        found.append((level, points))
    return found


def fit(points):
    """Least-squares gain and input-referred offset (volts) from (residue, output) pairs."""
    if len(points) < 2:
        raise MeasureError("a preamplifier needs two conversions near its threshold")
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread <= 0:
        raise MeasureError("the residues of a preamplifier do not differ")
    gain = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    if gain <= 0:
        raise MeasureError("a preamplifier output does not rise with its input")
    intercept = mean_y - gain * mean_x
    return gain, intercept / gain


def residual(offsets):
    """|mean| + 3 sigma (sample standard deviation) of the offsets."""
    if len(offsets) < 2:
        raise MeasureError("too few offsets for a spread")
    centre = sum(offsets) / len(offsets)
    sigma = math.sqrt(sum((value - centre) ** 2 for value in offsets) / (len(offsets) - 1))
    return abs(centre) + 3 * sigma


def measure(found, lsb=INTERNAL_LSB, span=FIT_SPAN_LSB, levels=LEVELS):
    """Return {level: (gains, offsets_lsb)} with one entry per preamplifier."""
    results = {}
    for level in levels:
        rows = [points for name, points in found if name == level]
        if not rows:
            raise MeasureError(f"no conversion at the {level} level")
        gains, offsets = [], []
        for j in PREAMPS:
            near = [row[j] for row in rows if abs(row[j][0]) <= span * lsb]
            gain, offset = fit(near)
            gains.append(gain)
            offsets.append(offset / lsb)
        results[level] = (gains, offsets)
    return results


def summary(results):
    """Figures of the bench: worst residual, each level's residual, smallest gain, worst gain change."""
    residuals = {level: residual(offsets) for level, (_, offsets) in results.items()}
    gains_mid = results["mid"][0]
    change = max(abs(results[level][0][j] / gains_mid[j] - 1)
                 for level in ("low", "high") for j in PREAMPS)
    return {
        "residual_mid_lsb": residuals["mid"],
        "residual_low_lsb": residuals["low"],
        "residual_high_lsb": residuals["high"],
        "residual_lsb": max(residuals.values()),
        "gain_min": min(min(gains) for gains, _ in results.values()),
        "gain_change_pct": 100 * change,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "fine_offset.txt")
    print(f"reading {path}")
    time, columns = waveform.read_wrdata(path, VECTORS)
    found = conversions(time, columns)
    print(f"{len(found)} conversions")
    results = measure(found)
    for level, (gains, offsets) in results.items():
        print(f"{level}: gain " + " ".join(f"{gain:.2f}" for gain in gains))
        print(f"{level}: offset LSB " + " ".join(f"{offset:+.3f}" for offset in offsets))
    for name, value in summary(results).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"fine_offset: {error}", file=sys.stderr)
        sys.exit(1)
