#!/usr/bin/env python3
# ==============================================================================
# reduce_pex.py    merge parallel fingers of an extracted netlist
# ==============================================================================
"""Reduce Magic's flat netlist of a drawn block without changing its circuit.

Magic writes every MOS finger as a device of its own, so the 96-finger M1 costs
96 model evaluations a time step. Fingers that share all four nets and their
size become one device with m equal to their count, and their junction areas
and perimeters are averaged, so the sum over the fingers is kept. A MOS drawn
with its drain and source the other way round is turned to match, with its
areas swapped. The kit's MOS mismatch scales with 1/sqrt(m l w), so a merged
device draws the same spread as its fingers together.

Devices whose nets are all one (shorted dummies) are dropped, and so are
wire capacitors with both plates on one net. Parallel wire capacitors are
summed. Resistors, MIM capacitors and everything else are written unchanged.

    reduce_pex.py IN.spice OUT.spice
"""

import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
AREA_SWAP  = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE      = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value, suffix = float(match.group(1)), match.group(2).lower()
    if suffix == "":
        return value
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix[0] in SCALE:
        return value * SCALE[suffix[0]]
    raise NetlistError(f"unknown scale in {text!r}")


def split_device(line):
    tokens = line.split()
    plain = [t for t in tokens if "=" not in t]
    params = OrderedDict()
    for token in tokens[len(plain):]:
        if "=" not in token:
            raise NetlistError(f"value without a name in: {line}")
        key, value = token.split("=", 1)
        params[key.lower()] = value
    if len(plain) < 3:
        raise NetlistError(f"device with too few fields: {line}")
    return plain[0], plain[1:-1], plain[-1], params


# ------------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------------

def reduce_lines(lines):
    header, body, footer = [], [], []
    inside = False
    for raw in lines:
        line = raw.rstrip("\n")
        if line.startswith("+"):
            raise NetlistError("continuation lines are not expected in Magic's netlist")
        low = line.lower()
        if low.startswith(".subckt"):
            if inside:
                raise NetlistError("nested .subckt")
            inside = True
            header.append(line)
        elif low.startswith(".ends"):
            if not inside:
                raise NetlistError(".ends without .subckt")
            inside = False
            footer.append(line)
        elif not inside:
            (footer if footer else header).append(line)
        else:
            body.append(line)
    if inside or not footer:
        raise NetlistError("netlist has no complete .subckt")

    mos = OrderedDict()
    caps = OrderedDict()
    others = []
    counts = {"mos in": 0, "mos out": 0, "dropped": 0, "caps in": 0, "caps out": 0}

    for line in body:
        if not line.strip() or line.startswith("*"):
            continue
        kind = line[0].upper()
        if kind == "C":
            nets, value = line.split()[1:3], line.split()[3:]
            if len(value) != 1:
                raise NetlistError(f"capacitor line not understood: {line}")
            counts["caps in"] += 1
            if nets[0] == nets[1]:
                counts["dropped"] += 1
                continue
            key = tuple(sorted(nets))
            caps[key] = caps.get(key, 0.0) + number(value[0])
            continue
        if kind != "X":
            others.append(line)
            continue

        name, nets, model, params = split_device(line)
        if len(set(nets)) == 1:
            counts["dropped"] += 1
            continue
        if model not in MOS_MODELS:
            others.append(line)
            continue
        if len(nets) != 4:
            raise NetlistError(f"MOS without four nets: {line}")
        counts["mos in"] += 1

        drain, gate, source, bulk = nets
        if source < drain:
            drain, source = source, drain
            params = OrderedDict((AREA_SWAP.get(k, k), v) for k, v in params.items())
        fixed = tuple(sorted((k, v) for k, v in params.items()
                             if k not in ("ad", "as", "pd", "ps", "m")))
        key = (model, drain, gate, source, bulk, fixed)
        group = mos.setdefault(key, {"m": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0,
                                     "order": list(params)})
        multiple = number(params.get("m", "1"))
        group["m"] += multiple
        for area in ("ad", "as", "pd", "ps"):
            group[area] += multiple * number(params.get(area, "0"))

    out = list(header)
    for index, (key, group) in enumerate(mos.items()):
        model, drain, gate, source, bulk, fixed = key
        fixed = dict(fixed)
        fields = []
        for param in group["order"] + (["m"] if "m" not in group["order"] else []):
            if param in ("ad", "as", "pd", "ps"):
                fields.append(f"{param}={group[param] / group['m']:.6g}")
            elif param == "m":
                fields.append(f"m={group['m']:g}")
            else:
                fields.append(f"{param}={fixed[param]}")
        out.append(f"XM{index} {drain} {gate} {source} {bulk} {model} " + " ".join(fields))
        counts["mos out"] += 1
    out.extend(others)
    for index, ((first, second), value) in enumerate(caps.items()):
        out.append(f"Cw{index} {first} {second} {value:.6g}")
        counts["caps out"] += 1
    out.extend(footer)
    return out, counts


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines, counts = reduce_lines(handle.readlines())
    except (OSError, NetlistError) as error:
        print(f"reduce_pex: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[2]}: written by tools/reduce_pex.py from {argv[1]}\n")
        handle.write("\n".join(lines) + "\n")
    print(f"{argv[2]}: {counts['mos in']} MOS fingers into {counts['mos out']} devices, "
          f"{counts['caps in']} wire capacitors into {counts['caps out']}, "
          f"{counts['dropped']} shorted elements dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
