# ----------------------------------------------------------------------------
# merge_fingers.py   merge parallel MOS fingers of an extracted netlist
# ----------------------------------------------------------------------------
"""Merges the fingers of each extracted MOS, and the rows of each resistor.

Magic extracts every finger of a wide RF device as its own instance. Fingers
that share their gate, body, model, length and pair of diffusion nets become
one instance with the summed width, finger count and junction areas, and
the extraction's pre_layout flag. A resistor drawn as rows in series becomes
one resistor of the summed length, and the capacitance of each inner node
moves to the nearer end. Each capacitor under MIN_CAP is folded, half to
each of its signal nodes, into one capacitor from that node to vss: the extraction
holds hundreds of sub-femtofarad couplings, which add under a tenth of its
capacitance but slow a whole-circuit transient many times over.

With --fold-only, every finger and resistor segment stays as drawn and only
the small capacitors are folded.
"""

import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
MIN_CAP = 1e-15
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([munpf]?)", text.lower())
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    items, groups = [], OrderedDict()
    for line in lines:
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "Xx" and fields[5] in MOS_MODELS:
            drain, gate, source, body, model = fields[1:6]
            params = dict(field.split("=", 1) for field in fields[6:])
            if "w" not in params or "l" not in params:
                raise ValueError(f"MOS without w or l: {line}")
            key = (tuple(sorted((drain, source))), gate, body, model, params["l"])
            if key not in groups:
                groups[key] = []
                items.append(key)
            groups[key].append((fields[0], drain, source, params))
        else:
            items.append(line)

    merged = []
    for item in items:
        if isinstance(item, str):
            merged.append(item)
            continue
        fingers = groups[item]
        name, drain, source, first = fingers[0]
        _, gate, body, model, length = item
        total = {key: sum(value(params.get(key, "0")) for *_, params in fingers)
                 for key in ("w", "ad", "as", "pd", "ps")}
        count = sum(int(params.get("ng", "1")) for *_, params in fingers)
        merged.append(
            f"{name} {drain} {gate} {source} {body} {model}"
            f" w={total['w'] * 1e6:.6g}u l={length} ng={count}"
            f" ad={total['ad'] * 1e12:.6g}p as={total['as'] * 1e12:.6g}p"
            f" pd={total['pd'] * 1e6:.6g}u ps={total['ps'] * 1e6:.6g}u"
            f" pre_layout={first.get('pre_layout', '1')}")
    return merged


def merge_resistor_rows(lines, ports):
    rows, others = {}, {}
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0][0] not in "XxCcRr":
            continue
        if len(fields) >= 5 and fields[4] == "rsil":
            rows[index] = fields
        elif fields[0][0] in "Xx":
            for node in fields[1:]:
                if "=" in node:
                    break
                others[node] = others.get(node, 0) + 1
    touching = {}
    for index, fields in rows.items():
        for node in fields[1:3]:
            touching.setdefault(node, []).append(index)

    def inner(node):
        pair = touching.get(node, [])
        return (len(pair) == 2 and node not in ports and not others.get(node)
                and rows[pair[0]][3] == rows[pair[1]][3]
                and rows[pair[0]][5:] != [] and
                [f for f in rows[pair[0]][5:] if f.startswith("w=")] ==
                [f for f in rows[pair[1]][5:] if f.startswith("w=")])

    moved, dropped, chains, seen = {}, set(), [], set()
    for start in rows:
        if start in seen:
            continue
        ends = [node for node in rows[start][1:3] if not inner(node)]
        if len(ends) == 0:
            continue
        chain, nodes, node, index = [start], [], ends[0], start
        seen.add(start)
        node = rows[index][2] if rows[index][1] == node else rows[index][1]
        while inner(node):
            nodes.append(node)
            index = [i for i in touching[node] if i != index][0]
            seen.add(index)
            chain.append(index)
            node = rows[index][2] if rows[index][1] == node else rows[index][1]
        if len(chain) > 1:
            chains.append((chain, ends[0], node, nodes))
    replace = {}
    for chain, first, last, nodes in chains:
        length = sum(value(f.split("=", 1)[1]) for i in chain for f in rows[i][5:] if f.startswith("l="))
        head = rows[chain[0]]
        width = [f for f in head[5:] if f.startswith("w=")][0]
        replace[chain[0]] = f"{head[0]} {first} {last} {head[3]} rsil l={length * 1e6:.6g}u {width}"
        dropped.update(chain[1:])
        for position, node in enumerate(nodes):
            moved[node] = first if position < len(nodes) / 2 else last
    merged = []
    for index, line in enumerate(lines):
        if index in dropped:
            continue
        if index in replace:
            merged.append(replace[index])
            continue
        fields = line.split()
        if fields and fields[0][0] in "Cc" and (fields[1] in moved or fields[2] in moved):
            fields[1] = moved.get(fields[1], fields[1])
            fields[2] = moved.get(fields[2], fields[2])
            if fields[1] == fields[2]:
                continue
            line = " ".join(fields)
        merged.append(line)
    return merged


def fold_small_capacitors(lines, ground, least=MIN_CAP):
    kept, folded = [], {}
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Cc" and value(fields[3]) < least:
            nodes = [node for node in fields[1:3] if node != ground]
            for node in nodes:
                folded[node] = folded.get(node, 0.0) + value(fields[3]) / len(nodes)
            continue
        kept.append(line)
    ends = [index for index, line in enumerate(kept) if line.lower().startswith(".ends")]
    extra = [f"Cfold{number} {node} {ground} {total * 1e15:.6g}f"
             for number, (node, total) in enumerate(folded.items())]
    return kept[:ends[-1]] + extra + kept[ends[-1]:]


def main(source, target, fold_only=False):
    with open(source) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"{source}: no subcircuit")
    with open(target, "w") as handle:
        if fold_only:
            handle.write(f"* {source} with its small capacitors folded, generated by layout/merge_fingers.py\n")
            handle.write("\n".join(fold_small_capacitors(lines, "vss")) + "\n")
            return
        handle.write(f"* merged fingers of {source}, generated by layout/merge_fingers.py\n")
        ports = set()
        for line in lines:
            if line.lower().startswith(".subckt"):
                ports.update(line.split()[2:])
        merged = fold_small_capacitors(merge_resistor_rows(merge(lines), ports), "vss")
        handle.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    arguments = [argument for argument in sys.argv[1:] if argument != "--fold-only"]
    if len(arguments) != 2:
        raise SystemExit("usage: merge_fingers.py [--fold-only] EXTRACTED OUTPUT")
    main(*arguments, fold_only="--fold-only" in sys.argv[1:])
