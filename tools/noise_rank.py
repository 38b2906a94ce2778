#!/usr/bin/env python3
"""Device contributions to the hold noise"""

import argparse
import math
import os
import pathlib
import re
import sys

TOTAL = re.compile(r"^v\(onoise_total(?:_(.*))?\)$")
TOLERANCE = 1e-3


class RankError(Exception):
    pass


def read_raw(path):
    """Names and values of a one-point ASCII rawfile."""
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise RankError(f"{path.name}: not an ASCII rawfile ({error})") from error
    names = []
    for line in lines[start:start + count]:
        fields = line.split("\t")
        if len(fields) < 4:
            raise RankError(f"{path.name}: unparsed variable line {line!r}")
        names.append(fields[2])
    values = []
    for line in lines[values_at:values_at + count]:
        try:
            values.append(float(line.split()[-1]))
        except (IndexError, ValueError) as error:
            raise RankError(f"{path.name}: unparsed value line {line!r}") from error
    if len(values) != count:
        raise RankError(f"{path.name}: {len(values)} values for {count} variables")
    return names, values


def device_powers(names, values):
    """Total output noise and each device's noise power (V^2), summed over its sources."""
    total = None
    sources = {}
    for name, value in zip(names, values):
        match = TOTAL.match(name)
        if not match:
            continue
        if match.group(1) is None:
            total = value
            continue
        path = re.sub(r"^[a-z]\.", "", match.group(1))
        parts = path.split(".")
        device = ".".join(parts[:-1]) if len(parts) > 1 else parts[0]
        sources.setdefault(device, []).append((parts[-1], value))
    if total is None:
        raise RankError("no onoise_total in the rawfile")
    powers = {}
    for device, entries in sources.items():
        # A device's own entry (the model instance, no source suffix) is not a noise figure:
        # only its sources, named INSTANCE_SOURCE, add up to the total.
        base = min((label for label, _ in entries), key=len)
        suffixed = [value for label, value in entries if label.startswith(base + "_")]
        if suffixed:
            powers[device] = sum(value * value for value in suffixed)
        else:
            powers[device] = sum(value * value for _, value in entries)
    summed = math.sqrt(sum(powers.values()))
    if total <= 0 or abs(summed - total) > TOLERANCE * total:
        raise RankError(f"device sources add up to {summed:.6g} V against the total {total:.6g} V")
    return total, powers


def read_cells(text):
    """Each subcircuit's devices, as {cell: {instance: (model, nets)}}, from SPICE text."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    cells = {"": {}}
    current = ""
    for line in joined:
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            cells[current] = {}
        elif head == ".ends":
            current = ""
        elif head[0] in "xmr":
            plain = [word.lower() for word in words[1:] if "=" not in word]
            if plain:
                cells[current][head] = (plain[-1], plain[:-1])
    return cells


def describe(device, cells):
    """The model and nets of a device path such as xhold_amp.x33, or '' when not found."""
    parts = device.lower().split(".")
    cell = ""
    for part in parts[:-1]:
        entry = cells.get(cell, {}).get(part)
        if entry is None:
            return ""
        cell = entry[0]
    entry = cells.get(cell, {}).get(parts[-1])
    if entry is None:
        return ""
    model, nets = entry
    return f"{model} ({' '.join(nets)})"


def is_pair(device, amp, cells):
    """True for a transistor of the hold amplifier whose gate is inp or inn."""
    parts = device.lower().split(".")
    if len(parts) != 2 or parts[0] != amp:
        return False
    top = cells[""].get(amp)
    if top is None:
        raise RankError(f"no instance {amp} in the deck")
    entry = cells.get(top[0], {}).get(parts[1])
    return entry is not None and "mos" in entry[0] and len(entry[1]) >= 2 and entry[1][1] in ("inp", "inn")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="the run folder")
    parser.add_argument("--amp", default="xhold_amp", help="instance of the hold amplifier")
    parser.add_argument("--ranked", type=int, default=10, help="devices to list")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.dir)
    try:
        raws = sorted(folder.glob("hold_*.raw"))
        if not raws:
            raise RankError(f"no hold_*.raw in {folder}")
        runs = []
        for raw in raws:
            total, powers = device_powers(*read_raw(raw))
            runs.append((total, raw.stem.removeprefix("hold_"), powers))
        total, level, powers = max(runs)
        text = ""
        for name in ("cells.spice", "run.sp"):
            if not (folder / name).exists():
                raise RankError(f"no {name} in {folder}")
            text += (folder / name).read_text() + "\n"
        cells = read_cells(text)
        if args.amp not in cells[""]:
            raise RankError(f"no instance {args.amp} in the deck")
    except (OSError, RankError) as error:
        print(f"noise_rank: {error}", file=sys.stderr)
        return 1

    power = total * total
    print(f"noise_rank: hold noise {total * 1e6:.1f} uV rms at out, held level {level} V, "
          f"{len(powers)} devices")
    ranked = sorted(powers.items(), key=lambda item: item[1], reverse=True)
    for rank, (device, share) in enumerate(ranked[:args.ranked], 1):
        print(f"noise_rank: {rank:2d}. {device} {describe(device, cells)}: "
              f"{math.sqrt(share) * 1e6:.1f} uV, {100 * share / power:.1f} %")
    blocks = {}
    for device, share in powers.items():
        block = device.split(".")[0] if "." in device else "bench"
        blocks[block] = blocks.get(block, 0.0) + share
    for block, share in sorted(blocks.items(), key=lambda item: item[1], reverse=True):
        if share / power >= 0.001:
            print(f"noise_rank: block {block}: {math.sqrt(share) * 1e6:.1f} uV, {100 * share / power:.1f} %")
    pair = sum(share for device, share in powers.items() if is_pair(device, args.amp, cells))
    if pair <= 0:
        print("noise_rank: no input pair device found in the hold amplifier", file=sys.stderr)
        return 1
    print(f"pair_noise_uv = {math.sqrt(pair) * 1e6:.2f}")
    print(f"pair_share_pct = {100 * pair / power:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
