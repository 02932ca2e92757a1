"""Merged-finger netlist of the drawn fine array."""

import collections
import os
import re
import sys

# Largest relative difference of capacitance between two nets, or of a junction total
TOLERANCE = 1e-3

KIT_DEVICE = re.compile(r"^sky130_fd_pr__\w+$", re.IGNORECASE)
MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
JUNCTIONS = ("ad", "as", "pd", "ps")
MULTIPLIERS = ("m", "mult")
LINE_WIDTH = 100


class ExtractionError(ValueError):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise ExtractionError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


class Mosfet:
    def __init__(self, name, drain, gate, source, body, model, params, where):
        self.name = name
        self.drain, self.gate, self.source, self.body = drain, gate, source, body
        self.model = model.lower()
        for key in ("w", "l"):
            if key not in params:
                raise ExtractionError(f"{where}: {name} has no {key}")
        self.size = (params["w"], params["l"])
        self.width, self.length = number(params["w"], where), number(params["l"], where)
        self.count = number(params.get("m", "1"), where)
        self.mult = number(params.get("mult", "1"), where)
        if self.count < 1 or self.count != int(self.count):
            raise ExtractionError(f"{where}: {name} has m={params['m']}, not a whole number of devices")
        self.junctions = {key: number(params.get(key, "0"), where) for key in JUNCTIONS}
        self.extras = tuple(sorted((key, number(value, where)) for key, value in params.items()
                                   if key not in ("w", "l") + JUNCTIONS + MULTIPLIERS))

    def key(self):
        """Model, size and nets, with drain and source taken as interchangeable."""
        return (self.model, self.width, self.length, self.gate, self.body,
                tuple(sorted((self.drain, self.source))), self.extras)

    def junction_totals(self):
        """Junction area and perimeter on each channel net, over every copy."""
        totals = collections.Counter()
        for kind, drain_key, source_key in (("area", "ad", "as"), ("perimeter", "pd", "ps")):
            totals[(kind, self.drain)] += self.junctions[drain_key] * self.count
            totals[(kind, self.source)] += self.junctions[source_key] * self.count
        return totals


class Netlist:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.mosfets = []
        self.devices = []
        self.capacitors = []
        self.elements = []


def logical_lines(text):
    lines = []
    for line_number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ExtractionError(f"line {line_number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((line_number, stripped))
    return lines


def parse(text, origin="netlist"):
    """One flat subcircuit: kit devices, capacitors and two-terminal elements."""
    netlist = None
    ended = False
    for line_number, line in logical_lines(text):
        where = f"{origin} line {line_number}"
        words = line.split()
        head = words[0].lower()

        # Subcircuit frame
        if head == ".subckt":
            if netlist is not None:
                raise ExtractionError(f"{where}: a second .subckt; the netlist must be flat")
            if len(words) < 3:
                raise ExtractionError(f"{where}: .subckt without ports")
            netlist = Netlist(words[1], words[2:])
            continue
        if head == ".ends":
            if netlist is None or ended:
                raise ExtractionError(f"{where}: .ends without .subckt")
            ended = True
            continue
        if head == ".end" and ended:
            continue
        if netlist is None or ended:
            raise ExtractionError(f"{where}: {words[0]} outside the subcircuit")

        # Kit devices
        if head.startswith("x"):
            positional = [word for word in words if "=" not in word]
            params = {}
            for word in words:
                if "=" in word:
                    key, value = word.split("=", 1)
                    if not key or not value:
                        raise ExtractionError(f"{where}: malformed parameter {word!r}")
                    params[key.lower()] = value
            if len(positional) < 4:
                raise ExtractionError(f"{where}: {words[0]} has no nets or model")
            model = positional[-1]
            nets = positional[1:-1]
            if not KIT_DEVICE.match(model):
                raise ExtractionError(f"{where}: {words[0]} names {model}, not a device of the kit")
            if MOSFET.match(model):
                if len(nets) != 4:
                    raise ExtractionError(f"{where}: MOSFET {words[0]} has {len(nets)} nets, not 4")
                netlist.mosfets.append(Mosfet(words[0], *nets, model, params, where))
            else:
                if any(number(value, where) <= 0 for value in params.values()):
                    raise ExtractionError(f"{where}: {words[0]} has a parameter that is not positive")
                netlist.devices.append((words[0], tuple(nets), model, params))
            continue

        # Capacitors and other two-terminal elements
        if head[0] in "cr":
            if len(words) != 4:
                raise ExtractionError(f"{where}: {words[0]} needs two nets and a value")
            value = number(words[3], where)
            if head[0] == "c":
                netlist.capacitors.append((words[0], words[1], words[2], value))
            else:
                netlist.elements.append((words[0], words[1], words[2], value))
            continue
        raise ExtractionError(f"{where}: unsupported element {words[0]}")

    if netlist is None:
        raise ExtractionError(f"{origin}: no .subckt")
    if not ended:
        raise ExtractionError(f"{origin}: no .ends")
    if not netlist.mosfets:
        raise ExtractionError(f"{origin}: no MOSFET")
    return netlist


def read(path):
    with open(path) as handle:
        return parse(handle.read(), path)


def merge(netlist):
    """Each group of parallel fingers as one instance with m=N mult=N."""
    groups = {}
    for finger in netlist.mosfets:
        if finger.mult != finger.count:
            raise ExtractionError(f"{finger.name}: m={finger.count:g} with mult={finger.mult:g}")
        groups.setdefault(finger.key(), []).append(finger)

    merged = []
    for fingers in groups.values():
        first = fingers[0]
        count = sum(finger.count for finger in fingers)

        # Orient every finger on the first one's drain before the junctions are summed
        totals = dict.fromkeys(JUNCTIONS, 0.0)
        for finger in fingers:
            swapped = finger.drain != first.drain
            for key, other in (("ad", "as"), ("as", "ad"), ("pd", "ps"), ("ps", "pd")):
                totals[key] += finger.junctions[other if swapped else key] * finger.count
        merged.append((first, count, {key: totals[key] / count for key in JUNCTIONS}))
    return merged


def _wrapped(words):
    lines, current = [], ""
    for word in words:
        if current and len(current) + 1 + len(word) > LINE_WIDTH:
            lines.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    lines.append(current)
    return "\n".join(lines)


def write(netlist, merged):
    lines = [f"* {netlist.name}, extracted by Magic, with parallel fingers merged",
             _wrapped([".subckt", netlist.name] + netlist.ports)]
    for first, count, junctions in merged:
        words = [first.name, first.drain, first.gate, first.source, first.body, first.model]
        words += [f"{key}={junctions[key]:.6g}" for key in JUNCTIONS]
        words += [f"w={first.size[0]}", f"l={first.size[1]}"]
        words += [f"{key}={value:g}" for key, value in first.extras]
        if count > 1:
            words += [f"m={count:g}", f"mult={count:g}"]
        lines.append(" ".join(words))
    for name, nets, model, params in netlist.devices:
        lines.append(" ".join([name, *nets, model] + [f"{key}={value}" for key, value in params.items()]))
    for name, first, second, value in netlist.capacitors:
        lines.append(f"{name} {first} {second} {value:.6g}")
    for name, first, second, value in netlist.elements:
        lines.append(f"{name} {first} {second} {value:.6g}")
    lines.append(f".ends {netlist.name}")
    return "\n".join(lines) + "\n"


def _capacitance(netlist):
    pairs = collections.Counter()
    for _, first, second, value in netlist.capacitors:
        pairs[tuple(sorted((first, second)))] += value
    return pairs


def _devices(netlist):
    counts, junctions = collections.Counter(), collections.Counter()
    for mosfet in netlist.mosfets:
        counts[mosfet.key()] += mosfet.count
        for (kind, net), total in mosfet.junction_totals().items():
            junctions[(mosfet.key(), kind, net)] += total
    for _, nets, model, params in netlist.devices:
        described = tuple(sorted((key, value) for key, value in params.items() if key not in MULTIPLIERS))
        counts[(model.lower(), nets, described)] += int(number(params.get("m", "1"), model))
    for name, first, second, value in netlist.elements:
        counts[(name[0].lower(), tuple(sorted((first, second))), value)] += 1
    return counts, junctions


def _describe(key):
    if len(key) == 7:
        model, width, length, gate, body, channel, extras = key
        return f"{model} w={width:g} l={length:g} gate {gate} body {body} channel {channel[0]}-{channel[1]}"
    return " ".join(str(part) for part in key)


def _differs(first, second):
    return abs(first - second) > TOLERANCE * max(abs(first), abs(second))


def compare(reference, candidate):
    """Every difference of the candidate from the reference, as plain sentences."""
    differences = []

    # Frame
    if reference.name != candidate.name or reference.ports != candidate.ports:
        differences.append(f"subcircuit {candidate.name} ({' '.join(candidate.ports)}) is not "
                           f"{reference.name} ({' '.join(reference.ports)})")
    for mosfet in candidate.mosfets:
        if mosfet.mult != mosfet.count:
            differences.append(f"{mosfet.name} has m={mosfet.count:g} but mult={mosfet.mult:g}")

    # Devices and their total multiplicity
    reference_counts, reference_junctions = _devices(reference)
    candidate_counts, candidate_junctions = _devices(candidate)
    for key in sorted(set(reference_counts) | set(candidate_counts), key=str):
        if reference_counts[key] != candidate_counts[key]:
            differences.append(f"{_describe(key)}: {reference_counts[key]:g} in the reference, "
                               f"{candidate_counts[key]:g} in the candidate")

    # Junctions on each channel net
    for key in sorted(set(reference_junctions) | set(candidate_junctions), key=str):
        if _differs(reference_junctions[key], candidate_junctions[key]):
            device, kind, net = key
            differences.append(f"{_describe(device)}: junction {kind} on {net} is "
                               f"{reference_junctions[key]:.6g} in the reference, "
                               f"{candidate_junctions[key]:.6g} in the candidate")

    # Capacitance between every pair of nets
    reference_pairs, candidate_pairs = _capacitance(reference), _capacitance(candidate)
    for pair in sorted(set(reference_pairs) | set(candidate_pairs)):
        if _differs(reference_pairs[pair], candidate_pairs[pair]):
            differences.append(f"capacitance {pair[0]} to {pair[1]}: {reference_pairs[pair] * 1e15:.5g} fF in the "
                               f"reference, {candidate_pairs[pair] * 1e15:.5g} fF in the candidate")
    return differences


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m twostep.extraction MAGIC_NETLIST MERGED_NETLIST")
    source, target = argv[1], argv[2]

    # Remove the last build first, so that a failed merge leaves no netlist to simulate
    if os.path.exists(target):
        os.remove(target)

    # Merge the fingers of Magic's netlist
    extracted = read(source)
    merged = merge(extracted)
    print(f"extraction: {source}: {len(extracted.mosfets)} MOSFETs, {len(extracted.devices)} other devices, "
          f"{len(extracted.capacitors)} capacitors")
    folder = os.path.dirname(target)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(target, "w") as handle:
        handle.write(write(extracted, merged))
    print(f"extraction: wrote {target} with {len(merged)} MOSFET instances")

    # Read the written netlist back and hold it against Magic's
    differences = compare(extracted, read(target))
    if differences:
        for line in differences[:20]:
            print(f"extraction: {line}", file=sys.stderr)
        os.remove(target)
        raise ExtractionError(f"{target} differs from {source} in {len(differences)} places")
    pairs = len(_capacitance(extracted))
    print(f"extraction: devices, multiplicities, junctions and the capacitance of {pairs} net pairs agree")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ExtractionError) as error:
        print(f"extraction: {error}", file=sys.stderr)
        sys.exit(1)
