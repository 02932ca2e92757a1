"""MOSFET count of a hierarchical SPICE netlist."""

import re

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)


def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subcircuits(lines, nested=True):
    """({name: (ports, body)}, lines outside every subcircuit) of logical netlist lines.

    A subcircuit defined twice must be the same text both times, and one copy is kept.
    Without `nested`, a subcircuit that opens inside another fails.
    """
    definitions, headers, outside, stack = {}, {}, [], []
    for line in lines:
        words = line.lower().split()
        if SUBCKT.match(line):
            if stack and not nested:
                raise ValueError(f"subcircuit {words[1]} opens inside {stack[-1][0]}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            stack.append((words[1], ports, words[2:], []))
        elif ENDS.match(line):
            if not stack:
                raise ValueError(".ends without .subckt")
            name, ports, header, body = stack.pop()
            if name in definitions and (headers[name], definitions[name][1]) != (header, body):
                raise ValueError(f"subcircuit {name} defined twice, differently")
            definitions[name], headers[name] = (ports, body), header
        elif stack:
            stack[-1][3].append(line)
        else:
            outside.append(line)
    if stack:
        raise ValueError(f"no .ends for subcircuit {stack[-1][0]}")
    return definitions, outside


def mosfet_count(texts, top, multipliers=True):
    """Kit MOSFETs under subcircuit `top`.

    With multipliers, a device with m = 4 counts as four; without, it counts as
    the one instance that the simulator solves.
    """
    lines = [line for text in texts for line in logical_lines(text)]
    bodies = {name: body for name, (_, body) in subcircuits(lines)[0].items()}
    if top.lower() not in bodies:
        raise ValueError(f"no subcircuit {top}")

    memo = {}

    def count(name):
        if name in memo:
            return memo[name]
        total = 0
        for line in bodies[name]:
            if not line.lower().startswith("x"):
                continue
            words = line.split()
            multiplier = 1
            model = None
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    if key.lower() == "m" and multipliers:
                        multiplier = int(float(value))
                else:
                    model = word.lower()
            if model is None:
                raise ValueError(f"no model or subcircuit in: {line}")
            if "fet" in model and model.startswith("sky130_fd_pr__"):
                total += multiplier
            elif model in bodies:
                total += multiplier * count(model)
        memo[name] = total
        return total

    return count(top.lower())
