"""Fine array in its core surroundings: auto-zero residual, bias recovery, decision margin."""

import math
import os
import sys

from . import waveform

LSB = 15.625e-3
PREAMPS = range(11)
END_LEVEL_LSB = 30
DECISION_INPUT_LSB = 0.1
NEAR_LSB = 0.5
DECISION_WINDOW = 10e-9

VECTORS = (["clk", "stb_a", "lin_a", "az_a", "inp_source", "inn_source",
            "xfine_a.crst_hold", "xfine_a.az_b", "xfine_a.trkh_b", "xfine_a.vbias", "xfine_a.vlatch", "r5", "vhp", "vhn", "vcmr"]
           + [f"xfine_a.ap{j}" for j in PREAMPS] + [f"xfine_a.an{j}" for j in PREAMPS]
           + [f"pa{j}" for j in PREAMPS] + [f"na{j}" for j in PREAMPS]
           + [f"fa{j}" for j in PREAMPS] + [f"fab{j}" for j in PREAMPS])


class MeasureError(ValueError):
    pass


def supply_of(columns):
    supply = max(columns["clk"])
    if supply < 1.0:
        raise MeasureError("the clock never reaches a logic high")
    return supply


def autozero_residuals(time, columns, supply):
    """Return [(time, input_lsb, worst_mv)] at every end of auto-zero whose start is recorded.

    The residual is the largest |ap - an| over the preamplifiers when az falls.
    """
    rises = waveform.crossings(time, columns["az_a"], supply / 2, rising=True)
    falls = waveform.crossings(time, columns["az_a"], supply / 2, rising=False)
    rows = []
    for fall in falls:
        if not any(rise < fall for rise in rises):
            continue
        worst = max(abs(waveform.value_at(time, columns[f"xfine_a.ap{j}"], fall)
                        - waveform.value_at(time, columns[f"xfine_a.an{j}"], fall)) for j in PREAMPS)
        level = (waveform.value_at(time, columns["inp_source"], fall)
                 - waveform.value_at(time, columns["inn_source"], fall)) / LSB
        rows.append((fall, level, worst * 1e3))
    if not rows:
        raise MeasureError("no complete auto-zero phase in the record")
    return rows


def recovery(time, values, quiet, starts, ends, lead=0.1e-9):
    """Worst deviation, in percent, of a bias node when each reset ends.

    The level is the node `lead` before the last `quiet` instant, after a
    cycle without a disturbance. Each reset that starts inside the record is
    sampled `lead` before it ends, one cycle after it began.
    """
    if not starts or not quiet:
        raise MeasureError("no reset starts in the record")
    level = waveform.value_at(time, values, quiet[-1] - lead)
    if level <= 0:
        raise MeasureError("bias node at or below ground")
    worst = None
    for start in starts:
        later = [end for end in ends if end > start]
        if not later:
            continue
        deviation = abs(waveform.value_at(time, values, later[0] - lead) - level) / level * 100
        worst = deviation if worst is None else max(worst, deviation)
    if worst is None:
        raise MeasureError("no reset ends inside the record")
    return worst


def bias_recovery(time, columns, supply):
    """Return (vbias_pct, vlatch_pct), both sampled just before auto-zero ends.

    vbias is disturbed when auto-zero starts and ends, and its level is read
    before auto-zero starts. vlatch is disturbed by the strobe's end and by the
    coupling reset, and its level is read before the strobe. Auto-zero ends
    half a nanosecond before the coupling reset opens, and its own charge
    would otherwise be counted as a slow recovery.
    """
    half = supply / 2
    starts = waveform.crossings(time, columns["az_a"], half, rising=True)
    ends = waveform.crossings(time, columns["az_a"], half, rising=False)
    vbias = recovery(time, columns["xfine_a.vbias"], starts, starts, ends)
    strobes = waveform.crossings(time, columns["stb_a"], half, rising=True)
    vlatch = recovery(time, columns["xfine_a.vlatch"], strobes,
                      waveform.crossings(time, columns["xfine_a.crst_hold"], half, rising=True), ends)
    return vbias, vlatch


def first_after(edges, when):
    later = [edge for edge in edges if edge > when]
    return later[0] if later else None


def disturbance_after(time, columns, supply, strobe):
    """First event after the strobe that moves the latch inputs, and its name."""
    half = supply / 2
    events = [
        ("lines open", waveform.crossings(time, columns["lin_a"], half, rising=False)),
        ("coupling reset", waveform.crossings(time, columns["xfine_a.crst_hold"], half, rising=True)),
        ("auto-zero", waveform.crossings(time, columns["xfine_a.az_b"], half, rising=False)),
        ("held-node switches", waveform.crossings(time, columns["xfine_a.trkh_b"], half, rising=False)),
    ]
    found = [(first_after(edges, strobe), name) for name, edges in events]
    found = [(when, name) for when, name in found if when is not None]
    if not found:
        raise MeasureError(f"nothing disturbs the array after the strobe at {strobe * 1e9:.2f} ns")
    return min(found)


def decision_time(time, outp, outn, strobe, supply):
    """Time from the strobe until the outputs are VDD/2 apart, and the sign; None if undecided."""
    index = next((k for k, when in enumerate(time) if when >= strobe), None)
    if index is None:
        return None
    for k in range(max(index, 1), len(time)):
        if time[k] > strobe + DECISION_WINDOW:
            break
        apart = outp[k] - outn[k]
        if abs(apart) >= supply / 2:
            before = outp[k - 1] - outn[k - 1]
            fraction = 1.0
            if abs(apart) != abs(before):
                fraction = (supply / 2 - abs(before)) / (abs(apart) - abs(before))
                fraction = min(max(fraction, 0.0), 1.0)
            when = time[k - 1] + fraction * (time[k] - time[k - 1])
            return max(when, strobe) - strobe, 1 if apart > 0 else -1
    return None


def conversion_points(inputs, decisions):
    """Residues in LSB and decision times of one conversion.

    inputs are the latch input differences at the strobe, one per preamplifier
    in threshold order; adjacent thresholds are one LSB apart, so the step
    between neighbours of the smallest input is the preamplifier gain times
    one LSB. Returns (step, [(residue_lsb, time, sign_ok)]).
    """
    if len(inputs) != len(decisions) or len(inputs) < 3:
        raise MeasureError("a conversion needs at least three preamplifiers")
    nearest = min(range(len(inputs)), key=lambda j: abs(inputs[j]))
    low, high = max(nearest - 1, 0), min(nearest + 1, len(inputs) - 1)
    step = abs(inputs[high] - inputs[low]) / (high - low)
    if step <= 0:
        raise MeasureError("the preamplifier outputs do not step between thresholds")
    points = []
    for value, decision in zip(inputs, decisions):
        if decision is None:
            points.append((value / step, None, None))
            continue
        delay, sign = decision
        points.append((value / step, delay, sign == (1 if value > 0 else -1)))
    return step, points


def slowest_decision(points, floor=DECISION_INPUT_LSB, near=NEAR_LSB):
    """Slowest decision of the latches whose input is at least `floor` LSB.

    Decisions slow down as the input falls, so the slowest one sits at the
    smallest input above the floor; one of them must lie below `near` for the
    figure to stand for a decision at the floor. A latch that never decides
    counts as the whole window.
    """
    chosen = [(abs(residue), DECISION_WINDOW if delay is None else delay)
              for residue, delay, _ in points if abs(residue) >= floor]
    if not any(size <= near for size, _ in chosen):
        raise MeasureError(f"no latch input between {floor} and {near} LSB")
    return max(delay for _, delay in chosen)


def decision_margin(time, columns, supply):
    """Return (margin_ns, decision_ns, gain_step_mv, wrong, rows) over the strobes of array A.

    A strobe counts once the array has ended an auto-zero before it.
    """
    half = supply / 2
    strobes = waveform.crossings(time, columns["stb_a"], half, rising=True)
    sampled = waveform.crossings(time, columns["az_a"], half, rising=False)
    strobes = [strobe for strobe in strobes
               if strobe + DECISION_WINDOW < time[-1] and any(end < strobe for end in sampled)]
    if not strobes:
        raise MeasureError("no strobe of array A in the record")
    points, steps, rows, wrong = [], [], [], 0
    for strobe in strobes:
        inputs = [waveform.value_at(time, columns[f"pa{j}"], strobe)
                  - waveform.value_at(time, columns[f"na{j}"], strobe) for j in PREAMPS]
        decisions = [decision_time(time, columns[f"fa{j}"], columns[f"fab{j}"], strobe, supply)
                     for j in PREAMPS]
        step, found = conversion_points(inputs, decisions)
        steps.append(step)
        points.extend(found)
        wrong += sum(1 for residue, _, ok in found if ok is False and abs(residue) >= 0.3)
        disturbance, name = disturbance_after(time, columns, supply, strobe)
        rows.append((strobe, disturbance - strobe, name))
    decision = slowest_decision(points)
    margin = min(delay for _, delay, _ in rows) - decision
    return margin * 1e9, decision * 1e9, sorted(steps)[len(steps) // 2] * 1e3, wrong, rows


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "fine_array.txt")
    print(f"reading {path}")
    time, columns = waveform.read_wrdata(path, VECTORS)
    supply = supply_of(columns)

    residuals = autozero_residuals(time, columns, supply)
    for when, level, worst in residuals:
        print(f"auto-zero ends at {when * 1e9:7.2f} ns, input {level:+6.2f} LSB: worst |ap - an| {worst:.3f} mV")
    ends = [worst for _, level, worst in residuals if abs(level) >= END_LEVEL_LSB]
    if not ends:
        raise MeasureError("no auto-zero phase with the input at either end of the range")
    print(f"autozero_residual_mv = {max(ends):.4f}")

    vbias, vlatch = bias_recovery(time, columns, supply)
    print(f"vbias_recovery_pct = {vbias:.4f}")
    print(f"vlatch_recovery_pct = {vlatch:.4f}")
    print(f"bias_recovery_pct = {max(vbias, vlatch):.4f}")

    margin, decision, step, wrong, rows = decision_margin(time, columns, supply)
    for strobe, delay, name in rows:
        print(f"strobe at {strobe * 1e9:7.2f} ns: {name} {delay * 1e9:.3f} ns later")
    print(f"slowest decision at {DECISION_INPUT_LSB} LSB or more: {decision:.3f} ns after the strobe")
    print(f"latch_input_step_mv = {step:.3f}")
    print(f"wrong_decisions = {wrong}")
    print(f"latch_decision_margin_ns = {margin:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"fine_array: {error}", file=sys.stderr)
        sys.exit(1)
