"""Phase margins of the core's feedback loops from the stability bench's AC records."""

import cmath
import math
import os
import sys

from . import waveform


def complex_columns(path, names):
    """Frequencies and {name: complex values} from a wrdata file of NAME_re NAME_im pairs."""
    columns_wanted = [f"{name}_{part}" for name in names for part in ("re", "im")]
    frequency, columns = waveform.read_wrdata(path, columns_wanted)
    values = {name: [complex(re, im) for re, im in zip(columns[f"{name}_re"], columns[f"{name}_im"])]
              for name in names}
    return frequency, values


def loop_from_closed(closed):
    """Loop gain T = H / (1 - H) of a unity-feedback loop from its closed-loop gain H.

    This holds where the reference and the fed-back node drive the two gates of one
    differential pair, so that H = T / (1 + T).
    """
    loop = []
    for value in closed:
        if value == 1:
            raise ValueError("closed-loop gain of exactly 1 has no finite loop gain")
        loop.append(value / (1 - value))
    return loop


def unwrapped_phase_deg(values):
    phases, previous = [], None
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if previous is not None:
            while phase - previous > 180:
                phase -= 360
            while phase - previous < -180:
                phase += 360
        phases.append(phase)
        previous = phase
    return phases


def phase_margin(frequency, loop):
    """Unity-gain frequency and phase margin (degrees) at the last fall of |T| through 1."""
    if len(frequency) != len(loop) or len(loop) < 2:
        raise ValueError("the loop record is empty or its columns differ in length")
    magnitude = [abs(value) for value in loop]
    if magnitude[0] <= 1:
        raise ValueError(f"loop gain {magnitude[0]:.3g} at the lowest frequency is not above 1")
    phase = unwrapped_phase_deg(loop)
    crossing = None
    for index in range(1, len(loop)):
        if magnitude[index - 1] > 1 >= magnitude[index]:
            crossing = index
    if crossing is None:
        raise ValueError("the loop gain never falls through 1")
    low, high = crossing - 1, crossing
    share = math.log(magnitude[low]) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    unity = math.exp(math.log(frequency[low]) + share * (math.log(frequency[high]) - math.log(frequency[low])))
    phase_at = phase[low] + share * (phase[high] - phase[low])
    # Take the crossing phase in (-360, 0] and no reference from the lowest frequency,
    # because H / (1 - H) is not accurate where 1 - H is a common-mode error. An inverted
    # loop then shows a negative margin.
    phase_at = phase_at % 360 - 360 if phase_at % 360 else 0.0
    return unity, 180 + phase_at


def bias_loop_gain(closed_impedance, open_impedance):
    """Gain of the positive constant-gm loop from the nbias impedance, closed against open."""
    if closed_impedance <= 0 or open_impedance <= 0:
        raise ValueError("bias impedances must be positive")
    return 1 - open_impedance / closed_impedance


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    margins = {}

    path = os.path.join(folder, "stability_common.txt")
    print(f"reading {path}")
    frequency, values = complex_columns(path, ["select", "vcmr", "replica_track", "replica_hold"])
    loops = {
        "vcmr buffer": loop_from_closed([v / s for v, s in zip(values["vcmr"], values["select"])]),
        "vb loop in track": loop_from_closed([r / v for r, v in zip(values["replica_track"], values["vcmr"])]),
        "vb loop in hold": loop_from_closed([r / v for r, v in zip(values["replica_hold"], values["vcmr"])]),
    }
    for name, loop in loops.items():
        unity, margin = phase_margin(frequency, loop)
        print(f"{name}: dc loop gain {abs(loop[0]):.1f}, unity at {unity:.4g} Hz, margin {margin:.2f} deg")
        margins[name] = margin
    print(f"vcmr_buffer_margin_deg = {margins['vcmr buffer']:.3f}")
    print(f"vb_margin_deg = {min(margins['vb loop in track'], margins['vb loop in hold']):.3f}")

    path = os.path.join(folder, "stability_autozero.txt")
    print(f"reading {path}")
    frequency, values = complex_columns(path, ["returned", "injected"])
    loop = [-r / i for r, i in zip(values["returned"], values["injected"])]
    unity, margin = phase_margin(frequency, loop)
    print(f"coarse auto-zero loop: dc loop gain {abs(loop[0]):.1f}, unity at {unity:.4g} Hz, margin {margin:.2f} deg")
    margins["coarse auto-zero"] = margin
    print(f"autozero_margin_deg = {margin:.3f}")

    worst = min(margins, key=margins.get)
    print(f"worst loop: {worst}")
    print(f"phase_margin_deg = {margins[worst]:.3f}")

    path = os.path.join(folder, "stability_bias.txt")
    print(f"reading {path}")
    _, values = complex_columns(path, ["closed", "open"])
    gain = bias_loop_gain(values["closed"][0].real, values["open"][0].real)
    print(f"bias_loop_gain = {gain:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
