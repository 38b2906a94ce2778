#!/usr/bin/env python3
"""Merge the fingers of an extracted netlist"""

import argparse
import re
import sys

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+0-9.eE]+)([fpnum]?)$")
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def number(text):
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"cannot read the value '{text}'")
    return float(match[1]) * UNITS[match[2]]


def merge(lines):
    """Lines of one netlist with the parallel fingers of each MOS device merged into one instance."""
    out, groups = [], {}
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or not line.startswith("X") or not MOS.match(fields[5]):
            out.append(line)
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        params = {}
        for item in fields[6:]:
            key, _, value = item.partition("=")
            if not value:
                raise NetlistError(f"{name}: cannot read '{item}'")
            params[key] = value
        if int(number(params.get("ng", "1"))) != 1 or "m" in params:
            raise NetlistError(f"{name}: a finger must have ng=1 and no m")
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in params:
                raise NetlistError(f"{name}: no {key}")

        # Swap drain and source so both orientations of a finger fall into one group
        swapped = source < drain
        first, second = (source, drain) if swapped else (drain, source)
        key = (first, gate, second, bulk, model)
        shape = {k: (number(v) if k in ("w", "l") else v) for k, v in params.items() if k not in JUNCTION}

        # Dummies with drain and source on one net pass no current, so those of each size merge
        # among themselves: a row's end dummies often match two different rows.
        if drain == source:
            key += tuple(sorted(shape.items()))
        if key not in groups:
            groups[key] = {"name": name, "w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0,
                           "l": params["l"], "shape": shape,
                           "rest": {k: v for k, v in params.items() if k not in ("w", "l") + JUNCTION}}
            out.append(key)
        group = groups[key]

        # Refuse parallel fingers that differ in anything but their count: merging would
        # average their widths or lengths into a device that was never drawn.
        if shape != group["shape"]:
            differ = sorted(k for k in set(shape) | set(group["shape"]) if shape.get(k) != group["shape"].get(k))
            raise NetlistError(f"{name} is parallel to {group['name']} but differs in {', '.join(differ)}")
        group["w"] += number(params["w"])
        group["ng"] += 1
        drain_side, source_side = ("as", "ps"), ("ad", "pd")
        if not swapped:
            drain_side, source_side = source_side, drain_side
        group["ad"] += number(params[drain_side[0]])
        group["pd"] += number(params[drain_side[1]])
        group["as"] += number(params[source_side[0]])
        group["ps"] += number(params[source_side[1]])

    text = []
    for entry in out:
        if isinstance(entry, str):
            text.append(entry)
            continue
        group = groups[entry]
        first, gate, second, bulk, model = entry[:5]
        rest = " ".join(f"{k}={v}" for k, v in group["rest"].items())
        text.append(f"{group['name']} {first} {gate} {second} {bulk} {model} w={group['w'] * 1e6:.6g}u "
                    f"l={group['l']} ng={group['ng']} ad={group['ad'] * 1e12:.6g}p as={group['as'] * 1e12:.6g}p "
                    f"pd={group['pd'] * 1e6:.6g}u ps={group['ps'] * 1e6:.6g}u {rest}".rstrip())
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge parallel MOS fingers of a Magic extraction")
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            lines = handle.read().splitlines()
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    before = sum(1 for line in lines if line.startswith("X") and len(line.split()) > 5 and MOS.match(line.split()[5]))
    after = sum(1 for line in merged if line.startswith("X") and len(line.split()) > 5 and MOS.match(line.split()[5]))
    with open(args.output, "w") as handle:
        handle.write("* Written by tools/merge_fingers.py from " + args.netlist + "\n")
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {before} fingers into {after} devices, {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
