# ----------------------------------------------------------------------------
# netlist.py         subcircuit text, instances and values
# ----------------------------------------------------------------------------

import re


class NetlistError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(text, name):
    """Ports and instance lines of one subcircuit."""
    body = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == name:
            body = []
            ports = [word for word in words[2:] if "=" not in word]
        elif keyword == ".ends" and body is not None:
            return ports, body
        elif body is not None:
            body.append(line)
    raise NetlistError(f"no subcircuit {name}")


def instances(body):
    return {line.split()[0]: line for line in body if not line.startswith(".")}


def renamed(line, name, nodes):
    """The instance line under a new name, its first len(nodes) nodes replaced."""
    words = line.split()
    return " ".join([name, *nodes, *words[1 + len(nodes):]])


def parameter(line, key):
    match = re.search(rf"\b{key}\s*=\s*([0-9.eE+-]+)([a-zA-Z]*)", line)
    if not match:
        raise NetlistError(f"no {key}= in: {line}")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise NetlistError(f"unknown suffix {suffix} in: {line}")
    return float(match.group(1)) * scale[suffix]


def write_subckt(name, ports, lines):
    return "\n".join([f".subckt {name} {' '.join(ports)}", *lines, f".ends {name}", ""])
