#!/usr/bin/env python3
# ============================================================================
# lump_pex.py        extracted netlist with small couplings lumped
# ============================================================================
# Magic's extraction of the biquad holds about 2,000 coupling capacitors,
# most of them tens of aF between the units' internal nets, and they fill
# the sparse matrix: one test-mode sweep took 12 minutes of CPU against two
# with them lumped. A coupling that touches an unnamed internal net (net_*)
# and is under the threshold goes to ground at both ends, so each net keeps
# its whole capacitance. Every coupling between named nets is kept, because
# the two sides of a node couple twice as strongly for a differential signal.
# Capacitors to a supply go to vss, where the rails are decoupled.
import argparse
import collections
import re
import sys

GROUND = "vss"
SUPPLIES = {"vss", "vf", "0", "gnd"}
THRESHOLD = 1e-15
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)", text.lower())
    if not match:
        raise ValueError(f"cannot read capacitance '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def lump(lines, threshold=THRESHOLD):
    """The netlist's lines with its capacitors merged and small internal
    couplings lumped, and (kept, lumped) counts of couplings."""
    caps = collections.defaultdict(float)
    body, kept, lumped = [], 0, 0
    ends = 0
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if fields and fields[0][0] in "cC":
            if len(fields) < 4:
                raise ValueError(f"line {number}: capacitor without a value: {line.strip()}")
            a, b = (GROUND if n in SUPPLIES else n for n in fields[1:3])
            value = farads(fields[3])
            if value < 0:
                raise ValueError(f"line {number}: negative capacitance")
            if a == b:
                continue
            internal = a.startswith("net_") or b.startswith("net_")
            if GROUND not in (a, b) and internal and value < threshold:
                caps[(a, GROUND)] += value
                caps[(b, GROUND)] += value
                lumped += 1
            else:
                caps[tuple(sorted((a, b)))] += value
                kept += GROUND not in (a, b)
            continue
        if line.lower().startswith(".ends"):
            ends += 1
            for index, ((a, b), value) in enumerate(sorted(caps.items())):
                body.append(f"cl{index} {a} {b} {value:.6g}\n")
            caps.clear()
        body.append(line if line.endswith("\n") else line + "\n")
    if ends != 1:
        raise ValueError(f"expected one subcircuit, found {ends}")
    return body, kept, lumped


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--threshold", type=float, default=THRESHOLD)
    args = parser.parse_args()
    with open(args.source) as handle:
        body, kept, lumped = lump(handle.readlines(), args.threshold)
    with open(args.target, "w") as handle:
        handle.write(f"* lumped by layout/lump_pex.py from {args.source}: "
                     f"{kept} couplings kept, {lumped} under {args.threshold:g} F lumped\n")
        handle.writelines(body)
    print(f"{args.target}: {kept} couplings kept, {lumped} lumped")


if __name__ == "__main__":
    sys.exit(main())
