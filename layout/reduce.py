"""Reduce Magic's extracted netlist of a drawn block for the channel's long transients.

python3 layout/reduce.py build/extracted/csa.spice build/reduced/csa.spice [--ground VSS] [--coupling 0.5f]
"""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def merge_parallel(devices):
    """Writes identical parallel transistors as one instance with m, the first one's name.

    Magic writes every finger as a transistor of its own. Fingers with the same model, the same
    drain, gate, source and bulk in that order, and the same parameters (width, length,
    junctions) become one instance with m = their count, which the kit's model passes to its
    multiplier: the same currents, charges and noise, and the kit scales the threshold mismatch
    with m times the area, which is the spread of the fingers' mean. A finger drawn the other way
    round, or with other junctions (the ends of a row), stays an instance of its own, so nothing
    is averaged.
    """
    merged, order = {}, []
    for line in devices:
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) != 5 or "mos" not in nodes[4]:
            order.append(line)
            continue
        if any(word.lower().startswith("m=") for word in words[1:]):
            raise ValueError(f"a multiplier already: {line}")
        key = tuple(words[1:])
        if key not in merged:
            merged[key] = [words[0], 0]
            order.append(key)
        merged[key][1] += 1
    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
        else:
            name, count = merged[item]
            out.append(" ".join((name,) + item + ((f"m={count}",) if count > 1 else ())))
    return out


def reduce(lines, ground="VSS", coupling=0.5e-15):
    """Returns the reduced netlist's lines.

    Every capacitance is kept, as a coupling or as a load to ground. The pieces that Magic leaves
    unconnected (resistor bodies, tied to 0 by Rfloat) are removed: each one's capacitance is
    shared between the two nets that it couples to most, which are the ends of its resistor.
    Couplings under `coupling` become loads to ground on both of their nets, and the loads to
    ground of each net are summed into one capacitor. Identical parallel fingers become one
    instance with a multiplier (merge_parallel).
    """
    head, devices, tail = [], [], []
    caps = defaultdict(float)
    floating = set()
    seen_subckt = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        first = words[0]
        if first.lower() == ".subckt":
            seen_subckt = True
            head.append(line)
        elif first.lower() == ".ends":
            tail.append(line)
        elif first.startswith("Cw"):
            if len(words) != 4:
                raise ValueError(f"unparsed coupling: {line}")
            a, b = sorted(words[1:3])
            caps[(a, b)] += value(words[3])
        elif first.startswith("Rfloat"):
            if len(words) != 4 or words[2] != "0":
                raise ValueError(f"unparsed tie: {line}")
            floating.add(words[1])
        elif first.startswith("*") or not seen_subckt:
            head.append(line)
        else:
            devices.append(line)
    if not head or not tail:
        raise ValueError("no subcircuit in the netlist")

    devices = merge_parallel(devices)
    used = {word for line in devices for word in line.split()[1:]}
    if floating & used:
        raise ValueError(f"a tied piece feeds a device: {sorted(floating & used)}")

    # resistor bodies onto their ends
    for piece in sorted(floating):
        touching = {}
        for (a, b), c in list(caps.items()):
            if piece in (a, b):
                other = b if a == piece else a
                touching[other] = touching.get(other, 0.0) + c
                del caps[(a, b)]
        ends = sorted((net for net in touching if net != ground and net not in floating),
                      key=lambda net: -touching[net])[:2]
        if not ends:
            raise ValueError(f"piece {piece} couples to no net")
        total = sum(touching.values())
        for net in ends:
            caps[tuple(sorted((net, ground)))] += total / len(ends)

    # small couplings to ground, then one load a net
    loads = defaultdict(float)
    kept = []
    for (a, b), c in sorted(caps.items()):
        if ground in (a, b):
            loads[b if a == ground else a] += c
        elif c < coupling:
            loads[a] += c
            loads[b] += c
        else:
            kept.append((a, b, c))

    out = head + ["* reduced by layout/reduce.py: small couplings and resistor bodies as loads"] + devices
    out += [f"Cc{index} {a} {b} {c:.6g}" for index, (a, b, c) in enumerate(kept)]
    out += [f"Cg{index} {net} {ground} {c:.6g}" for index, (net, c) in enumerate(sorted(loads.items())) if net != ground]
    return out + tail


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--ground", default="VSS")
    parser.add_argument("--coupling", default="0.5f")
    args = parser.parse_args()
    lines = Path(args.source).read_text().splitlines()
    reduced = reduce(lines, args.ground, value(args.coupling))
    target = Path(args.target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(reduced) + "\n")
    total = lambda rows, prefix: sum(value(r.split()[3]) for r in rows if r.split()[0].startswith(prefix))
    print(f"{target}: {total(lines, 'Cw') * 1e15:.1f} fF extracted, "
          f"{(total(reduced, 'Cc') + total(reduced, 'Cg')) * 1e15:.1f} fF kept")


if __name__ == "__main__":
    sys.exit(main())
