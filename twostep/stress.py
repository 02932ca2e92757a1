"""Terminal voltages of every MOSFET from the stress bench record."""

import os
import sys

import numpy

from . import waveform
from .netlist import logical_lines, subcircuits

# Bootstrapped nodes of the core, each of which the bench must lift above the supply
REQUIRED_LIFTED = (
    [f"xcore.xth.{kind}_{side}" for kind in ("gate", "boost") for side in ("p", "n", "s")]
    + [f"xcore.cgate_{side}" for side in ("cm", "p", "n")]
    + [f"xcore.xcoarse_driver.boost_{side}" for side in ("cm", "p", "n")]
    + [f"xcore.xfine_{array}.{name}" for array in "ab"
       for name in ("boost_p", "boost_n", "boost_p_top", "boost_n_top")]
)

# Any other node that rises this far above the supply counts as lifted too. A logic
# edge overshoots by up to 0.2 V, a bootstrapped node by a third of the supply or more.
LIFT_MARGIN = 0.3
SKIPPED_EDGES = 1
GROUND = {"0", "gnd"}
PAIRS = (("gate", "source"), ("gate", "drain"), ("drain", "source"))


def read_netlist(path, kit_root=None):
    """Logical lines of a deck and of every include outside the kit, in order."""
    folder = os.path.dirname(os.path.abspath(path))
    with open(path) as handle:
        text = handle.read()
    lines = []
    control = False
    for line in logical_lines(text):
        lower = line.lower()
        if lower.startswith(".control"):
            control = True
            continue
        if lower.startswith(".endc"):
            control = False
            continue
        if control:
            continue
        if lower.startswith(".include") or lower.startswith(".inc "):
            target = line.split(None, 1)[1].strip().strip("'\"")
            if kit_root and os.path.abspath(target).startswith(os.path.abspath(kit_root)):
                continue
            if "libs.tech" in target:
                continue
            if not os.path.isabs(target):
                target = os.path.join(folder, target)
            lines.extend(read_netlist(target, kit_root))
            continue
        lines.append(line)
    return lines


def is_mosfet_model(name):
    return name.startswith("sky130_fd_pr__") and "fet" in name


def instance_words(line):
    """Name, nodes and model of an instance line, parameters dropped."""
    words = []
    for word in line.split():
        if word.lower() == "params:":
            continue
        if "=" in word:
            continue
        words.append(word.lower())
    if len(words) < 3:
        raise ValueError(f"cannot read instance: {line}")
    return words[0], words[1:-1], words[-1]


def mosfets(lines):
    """Every MOSFET of a flat list of netlist lines, as (path, drain, gate, source, body).

    Node names follow ngspice: a node inside instance x1 of instance xcore is
    xcore.x1.node, ports take the node of the line above, and ground stays 0.
    An instance of a subcircuit that the netlist does not define, other than a
    kit device, cannot be mapped and fails.
    """
    definitions, outside = subcircuits(lines, nested=False)
    bodies = {name: [line for line in body if line[0].lower() in "xm"]
              for name, (_, body) in definitions.items()}
    ports = {name: header for name, (header, _) in definitions.items()}
    top = [line for line in outside if line[0].lower() in "xm"]
    globals_ = set(GROUND)
    for line in outside + [line for _, body in definitions.values() for line in body]:
        words = line.lower().split()
        if words[0] == ".global":
            globals_.update(words[1:])

    found = []

    def walk(body, prefix, mapping, depth):
        if depth > 50:
            raise ValueError("subcircuits nest too deep")

        def node(name):
            if name in globals_:
                return name
            if name in mapping:
                return mapping[name]
            return prefix + name

        for line in body:
            name, nodes, model = instance_words(line)
            path = prefix + name
            if name[0] == "m":
                if len(nodes) < 4:
                    raise ValueError(f"MOSFET {path} has fewer than four nodes")
                found.append((path, *[node(each) for each in nodes[:4]]))
            elif is_mosfet_model(model) and model not in bodies:
                if len(nodes) != 4:
                    raise ValueError(f"MOSFET {path} has {len(nodes)} nodes")
                found.append((path, *[node(each) for each in nodes]))
            elif model in bodies:
                if len(nodes) != len(ports[model]):
                    raise ValueError(f"{path} gives {len(nodes)} nodes to {model}, "
                                     f"which has {len(ports[model])} ports")
                inner = dict(zip(ports[model], [node(each) for each in nodes]))
                walk(bodies[model], path + ".", inner, depth + 1)
            elif model.startswith("sky130_fd_pr__"):
                continue
            else:
                raise ValueError(f"cannot map {path}: no subcircuit {model}")

    walk(top, "", {}, 0)
    return found


def read_raw(path):
    """Time and node voltages of a binary ngspice rawfile, as (time, {node: column}, matrix)."""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path} is not a binary rawfile")
    header = data[:marker].decode("latin-1").splitlines()
    variables, points, flags, reading = [], None, None, False
    for line in header:
        if reading:
            fields = line.split()
            if len(fields) >= 3:
                variables.append((fields[1].lower(), fields[2].lower()))
            continue
        if line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:"):
            flags = line.split(":")[1].strip()
        elif line.startswith("Variables:"):
            reading = True
    if flags != "real" or points is None or not variables:
        raise ValueError(f"{path}: unreadable header")
    count = len(variables)
    values = numpy.frombuffer(data, dtype="<f8", offset=marker + len("Binary:\n"))
    if values.size < points * count:
        raise ValueError(f"{path} is truncated: {values.size} of {points * count} values")
    matrix = values[:points * count].reshape(points, count)
    if variables[0][0] != "time":
        raise ValueError(f"{path}: the first vector is not time")
    columns = {}
    for index, (name, kind) in enumerate(variables):
        if kind == "voltage" and name.startswith("v(") and name.endswith(")"):
            columns[name[2:-1]] = index
    return matrix[:, 0], columns, matrix


def scan(devices, time, columns, matrix, first):
    """Peak of each terminal pair of every device from sample `first` on.

    Returns a list of (device, peak, pair, when) and the peak of every node. A
    device whose terminal has no recorded voltage fails the scan.
    """
    if first >= len(time):
        raise ValueError("nothing left of the record to judge")
    window = matrix[first:]

    def column(node, device):
        if node in GROUND:
            return -1
        if node not in columns:
            raise ValueError(f"cannot map {device}: node {node} is not in the record")
        return columns[node]

    index = numpy.array([[column(node, path) for node in (drain, gate, source)]
                         for path, drain, gate, source, _ in devices], dtype=int)
    padded = numpy.concatenate([window, numpy.zeros((window.shape[0], 1))], axis=1)
    index[index < 0] = padded.shape[1] - 1
    drain, gate, source = (padded[:, index[:, k]] for k in range(3))
    across = {
        ("gate", "source"): numpy.abs(gate - source),
        ("gate", "drain"): numpy.abs(gate - drain),
        ("drain", "source"): numpy.abs(drain - source),
    }
    results = []
    peaks = numpy.stack([across[pair].max(axis=0) for pair in PAIRS])
    instants = numpy.stack([across[pair].argmax(axis=0) for pair in PAIRS])
    for number, device in enumerate(devices):
        which = int(peaks[:, number].argmax())
        results.append((device, float(peaks[which, number]), PAIRS[which],
                        float(time[first + instants[which, number]])))
    # the kit's MOSFETs add internal body nodes, named after the device
    node_peaks = {node: float(window[:, col].max()) for node, col in columns.items()
                  if not node.startswith("m.")}
    return results, node_peaks


def lifted_nodes(node_peaks, supply, required=REQUIRED_LIFTED, margin=LIFT_MARGIN):
    """The required nodes, each of which must rise above the supply, and any node more
    than `margin` above it."""
    for node in required:
        if node not in node_peaks:
            raise ValueError(f"lifted node {node} is not in the record")
        if node_peaks[node] <= supply:
            raise ValueError(f"lifted node {node} peaks at {node_peaks[node]:.3f} V, "
                             f"never above the {supply:.3f} V supply")
    return set(required) | {node for node, peak in node_peaks.items() if peak > supply + margin}


def figures(results, lifted):
    """Worst pair over every MOSFET, and over those with a terminal on a lifted node."""
    if not results:
        raise ValueError("no MOSFET in the netlist")
    worst_all = max(peak for _, peak, _, _ in results)
    on_lifted = [peak for device, peak, _, _ in results if set(device[1:]) & lifted]
    if not on_lifted:
        raise ValueError("no MOSFET touches a lifted node")
    return worst_all, max(on_lifted)


def main(folder=None):
    folder = folder or os.environ.get("SIGNOFF_DIR", ".")
    deck = os.path.join(folder, "run.sp")
    print(f"reading {deck}")
    devices = mosfets(read_netlist(deck, os.environ.get("PDK_ROOT")))
    print(f"{len(devices)} MOSFETs in the netlist")
    raw = os.path.join(folder, "stress.raw")
    print(f"reading {raw}")
    time, columns, matrix = read_raw(raw)
    for name in ("clk", "vdd"):
        if name not in columns:
            raise ValueError(f"no vector {name} in the record")
    supply = float(numpy.median(matrix[:, columns["vdd"]]))
    clock = matrix[:, columns["clk"]]
    edges = waveform.crossings(list(time), list(clock), supply / 2, rising=True)
    if len(edges) <= SKIPPED_EDGES:
        raise ValueError("the record ends before the judged cycles")
    first = int(numpy.searchsorted(time, edges[SKIPPED_EDGES]))
    results, node_peaks = scan(devices, time, columns, matrix, first)
    lifted = lifted_nodes(node_peaks, supply)
    print(f"{len(lifted)} lifted nodes: " + " ".join(sorted(lifted)))
    ranked = sorted(results, key=lambda item: -item[1])
    for device, peak, pair, when in ranked[:12]:
        print(f"{device[0]}: {peak:.3f} V {pair[0]} to {pair[1]} at {when * 1e9:.2f} ns")
    for level in (1.98, 2.1, 2.2):
        count = sum(1 for _, peak, _, _ in results if peak > level)
        print(f"MOSFETs past {level} V: {count}")
    worst_all, worst_lifted = figures(results, lifted)
    print(f"mosfet_stress_v = {worst_all:.4f}")
    print(f"lifted_stress_v = {worst_lifted:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, IndexError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
