# ----------------------------------------------------------------------------
# merge.py     parallel transistors of an extracted netlist merged
# ----------------------------------------------------------------------------
"""Merge the parallel transistors of a flat extracted subcircuit.

Magic writes every finger of a drawn array as a device of its own.  Fingers
with the same gate, bulk, model, width and length whose drain and source
join the same two nets (in either order) become one device with m and mult
set to their count.  m multiplies the currents and charges, so each merged
device takes the mean of its fingers' ad, as, pd and ps.  mult scales the
kit's mismatch by 1 / sqrt(l w mult), which gives the merged device the
spread of its fingers' sum.  Resistors, capacitors and every other line are
kept as written.

    python3 layout/merge.py EXTRACTED MERGED
"""

import re
import sys
from pathlib import Path

AREAS = ("ad", "as", "pd", "ps")


def is_transistor(fields):
    return (len(fields) >= 6 and fields[0][0] in "Xx"
            and re.search(r"__[np]fet_", fields[5]) is not None)


def parameters(fields):
    found = {}
    for field in fields:
        key, sep, value = field.partition("=")
        if not sep:
            raise ValueError(f"a transistor parameter without a value: {field}")
        found[key.lower()] = value
    return found


def merge_lines(lines):
    """Lines of a netlist with its parallel transistors merged."""
    out, groups, order = [], {}, []
    for line in lines:
        fields = line.split()
        if not is_transistor(fields):
            out.append(line)
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        params = parameters(fields[6:])
        if "m" in params or "mult" in params or "nf" in params:
            raise ValueError(f"{name} carries m, mult or nf already")
        key = (min(drain, source), max(drain, source), gate, bulk, model, params["w"], params["l"])
        if key not in groups:
            groups[key] = []
            order.append(key)
            out.append(key)
        groups[key].append((name, drain, source, params))

    merged = []
    for item in out:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        fingers = groups[item]
        name, drain, source, params = fingers[0]
        gate, bulk, model = item[2:5]
        count = len(fingers)
        sizes = " ".join(f"{key}={sum(float(f[3][key]) for f in fingers) / count:.6g}"
                         for key in AREAS)
        line = f"{name} {drain} {gate} {source} {bulk} {model} {sizes} w={params['w']} l={params['l']}"
        merged.append(line + (f" m={count} mult={count}" if count > 1 else ""))
    return merged, sum(len(f) for f in groups.values()), len(groups)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 layout/merge.py EXTRACTED MERGED")
    source, target = Path(argv[1]), Path(argv[2])
    lines = source.read_text().splitlines()
    if not lines or not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{source} holds no subcircuit")
    merged, fingers, devices = merge_lines(lines[1:])
    title = f"{lines[0]}, parallel transistors merged by layout/merge.py"
    target.write_text("\n".join([title] + merged) + "\n")
    print(f"{target}: {fingers} transistors merged into {devices}")


if __name__ == "__main__":
    main(sys.argv)
