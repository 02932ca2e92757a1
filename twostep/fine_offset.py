"""Residual offset and gain of the fine preamplifiers from the fine_offset record."""

import math
import os
import re
import sys

from . import netlist, waveform

INTERNAL_LSB = 0.0131
PREAMPS = range(11)
READ_LEAD = 0.2e-9
SAMPLE_LEAD = 0.3e-9
FIT_SPAN_LSB = 2.2
LEVEL_SPLIT = 0.2
LEVELS = ("mid", "low", "high")

LOAD_MODEL = "sky130_fd_pr__pfet_01v8"
LOAD_GATE = "pgate"
LOAD_OUTPUT = re.compile(r"^x([pn])(\d+)$")
SHOW_MARK = "loads at"
SHOW_NAME = re.compile(r"^m\.xarray\.([^.]+)\.")
SHOW_LEAD = 1e-9
END_LEVELS = ("low", "high")

VECTORS = (["stb", "trkh", "vhp", "vhn", "vcmr"] + [f"r{j}" for j in PREAMPS]
           + [f"op{j}" for j in PREAMPS] + [f"on{j}" for j in PREAMPS])


class MeasureError(ValueError):
    pass


def conversions(time, columns, held=("vhp", "vhn"), outputs=("op", "on")):
    """One entry per strobe after the first: the level name and, per preamplifier, (residue_v, output_v).

    The residue is the held difference when the array samples less the line's
    threshold (line - vcmr) just before the strobe. The array samples when
    auto-zero ends, just before the last fall of trkh, so the difference is read
    SAMPLE_LEAD ahead of that fall. The trkh edge and the gate lines that follow
    it kick the held nodes by up to 20 mV for about 0.3 ns, after the gate side
    has been isolated. The level follows from line 5 against vcmr: its subrange
    is the low end, the middle or the high end. `held` names the array's held
    nodes and `outputs` the prefixes of its preamplifier outputs.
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
        sampled = taken[-1] - SAMPLE_LEAD
        difference = (waveform.value_at(time, columns[held_p], sampled)
                      - waveform.value_at(time, columns[held_n], sampled))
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


def load_sources(text, cell="fine_array"):
    """{instance: (preamplifier, side)} for the PMOS load sources of the cell in a netlist.

    A load source is a pfet_01v8 with its gate on pgate between vdd and a
    preamplifier output (xpN or xnN), in either orientation; a drawn load may
    be split into several instances.
    """
    inside = False
    found = {}
    for line in netlist.logical_lines(text):
        fields = line.lower().split()
        if fields[0] == ".subckt":
            inside = fields[1] == cell
            continue
        if fields[0] == ".ends":
            inside = False
            continue
        if not inside or not fields[0].startswith("x") or len(fields) < 6:
            continue
        drain, gate, source, model = fields[1], fields[2], fields[3], fields[5]
        if model != LOAD_MODEL or gate != LOAD_GATE or "vdd" not in (drain, source):
            continue
        output = LOAD_OUTPUT.match(source if drain == "vdd" else drain)
        if output:
            found[fields[0]] = (int(output.group(2)), output.group(1))
    wanted = {(j, side) for j in PREAMPS for side in "pn"}
    missing = wanted - set(found.values())
    if missing:
        raise MeasureError(f"no load source found for {len(missing)} preamplifier outputs in {cell}")
    return found


def shown_devices(text):
    """[(time, {instance: (vds, vdsat)})] from the blocks of ngspice's show that follow each 'loads at'.

    show truncates device names, so an instance is taken from the name only
    where its full name survives.
    """
    blocks = []
    names = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if line.startswith(SHOW_MARK):
            blocks.append((float(fields[-1]), {}))
            names = []
            continue
        if not blocks:
            continue
        devices = blocks[-1][1]
        if fields[0] == "device":
            names = []
            for name in fields[1:]:
                match = SHOW_NAME.match(name.lower())
                names.append(match.group(1) if match else None)
        elif fields[0] in ("vds", "vdsat") and names:
            if len(fields) - 1 != len(names):
                raise MeasureError(f"show printed {len(fields) - 1} values for {len(names)} devices")
            for name, value in zip(names, fields[1:]):
                if name is None:
                    continue
                entry = devices.setdefault(name, {})
                entry[fields[0]] = float(value)
    return [(when, {name: (entry["vds"], entry["vdsat"]) for name, entry in devices.items()
                    if "vds" in entry and "vdsat" in entry})
            for when, devices in blocks]


def at_balance(points):
    """Value at zero residue from (residue, value) pairs: linear between the pair that brackets zero, else the nearest."""
    if not points:
        raise MeasureError("no load reading near a threshold")
    ordered = sorted(points)
    for (x0, y0), (x1, y1) in zip(ordered, ordered[1:]):
        if x0 <= 0 <= x1 and x1 > x0:
            return y0 + (y1 - y0) * (0 - x0) / (x1 - x0)
    return min(ordered, key=lambda point: abs(point[0]))[1]


def load_margin(found, strobes, shown, loads, levels=END_LEVELS):
    """{level: [(preamplifier, side, margin_v)]}: vds - vdsat of every load source at its own threshold.

    Each show block belongs to the conversion whose strobe follows it within
    SHOW_LEAD. A side split into several instances keeps its worst one.
    """
    if len(found) != len(strobes):
        raise MeasureError("conversions and strobes do not pair up")
    readings = {level: {} for level in levels}
    for (level, points), strobe in zip(found, strobes):
        if level not in readings:
            continue
        blocks = [devices for when, devices in shown if 0 <= strobe - when <= SHOW_LEAD]
        if not blocks:
            continue
        devices = blocks[-1]
        worst = {}
        for name, (j, side) in loads.items():
            if name not in devices:
                raise MeasureError(f"load source {name} is not in the show block before {strobe * 1e9:.2f} ns")
            vds, vdsat = devices[name]
            margin = abs(vds) - vdsat
            worst[(j, side)] = min(margin, worst.get((j, side), margin))
        for (j, side), margin in worst.items():
            readings[level].setdefault((j, side), []).append((points[j][0], margin))
    result = {}
    for level in levels:
        if not readings[level]:
            raise MeasureError(f"no load reading at the {level} level")
        result[level] = [(j, side, at_balance(values)) for (j, side), values in sorted(readings[level].items())]
    return result


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments not in ([], ["--offsets-only"]):
        raise ValueError(f"unknown arguments: {' '.join(arguments)}")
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

    # the fine_block bench has no load readings, and says so by its argument
    if arguments:
        return

    # load headroom at each end level, from the netlist that was simulated
    with open(os.path.join(folder, "cells.spice")) as handle:
        loads = load_sources(handle.read())
    with open(os.path.join(folder, "run.log")) as handle:
        shown = shown_devices(handle.read())
    strobes = waveform.crossings(time, columns["stb"], max(columns["stb"]) / 2, rising=True)[1:]
    margins = load_margin(found, strobes, shown, loads)
    for level, values in margins.items():
        j, side, worst = min(values, key=lambda value: value[2])
        print(f"{level}: smallest load vds - vdsat {worst:.4f} V (preamplifier {j}, {side} side)")
    print(f"load_margin_v = {min(value[2] for values in margins.values() for value in values):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"fine_offset: {error}", file=sys.stderr)
        sys.exit(1)
