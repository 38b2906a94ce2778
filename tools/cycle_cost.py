#!/usr/bin/env python3
"""CPU cost of a full-circuit clock cycle"""

import argparse
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import gen_benches  # noqa: E402

CYCLES = 8
WORK = ROOT / "build" / "cost"
CONFIG = ROOT / "signoff" / "muxsampler.toml"
USAGE = {
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Transient iterations",
    "analysis_s": "Total analysis time (seconds)",
    "load_s": "Transient load time",
    "factor_s": "Transient factor time",
    "solve_s": "Transient solve time",
    "equations": "Circuit Equations",
}


class CostError(Exception):
    pass


def cost_deck(cycles):
    """Power up, restore a code, then run the channel for some cycles on pad0."""
    deck = gen_benches.Deck("cost", "cycle cost run")
    gen_benches.channel(deck, rst_release=gen_benches.fall(0) + 20, trim_load=1, trim_in=64,
                        pads=["DC 0.6"] * 4)
    deck.control.insert(0, f"tran {gen_benches.STEP:g}n {gen_benches.rise(cycles):g}n")
    deck.control += [f'echo "cycles = {cycles}"', "rusage all"]
    return deck


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return str(value).lower() if isinstance(value, bool) else str(value)


def write_config(work, variant, swaps):
    """The channel's cells and solver settings from signoff/muxsampler.toml, with one bench."""
    channel = tomllib.loads(CONFIG.read_text())
    cells = {cell["name"]: dict(cell) for cell in channel.get("cell", [])}
    for name, path in swaps.items():
        # A swapped cell is simulated from the given schematic, never from a layout
        cells[name] = {"name": name, "schematic": str(path)}
    lines = ['include = "signoff/muxsampler.limits.toml"', "[vars]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in channel.get("vars", {}).items()]
    lines += ["[spice]"] + [f"{key} = {toml_value(value)}" for key, value in channel.get("spice", {}).items()]
    lines += ["[library]"] + [f"{key} = {toml_value(value)}" for key, value in channel["library"].items()]
    for cell in cells.values():
        lines += ["[[cell]]"] + [f"{key} = {toml_value(value)}" for key, value in cell.items()]
    lines += ["[[bench]]", 'name = "cost"', f'deck = "{(work / "cost.sp").relative_to(ROOT)}"']
    path = work / f"cost_{variant}.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def usage_of(log):
    found = {}
    for key, label in USAGE.items():
        match = re.search(rf"^{re.escape(label)} = (\S+)", log, re.MULTILINE)
        if not match:
            raise CostError(f"no '{label}' in the run's log")
        found[key] = float(match[1])
    return found


def device_counts(cells_path):
    """Evaluated devices (MOS and poly resistors) of each subcircuit, with its children."""
    bodies, current = {}, None
    for line in cells_path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            current = fields[1].lower()
            bodies[current] = []
        elif fields[0].lower() == ".ends":
            current = None
        elif current and fields[0][0] in "Xx":
            bodies[current].append([field for field in fields[1:] if "=" not in field][-1].lower())

    def count(name):
        return sum(count(child) if child in bodies else 1 for child in bodies[name]
                   if child in bodies or re.match(r"sg13_|rppd|rhigh|rsil", child))
    return {name: count(name) for name in bodies}


def channel_devices(counts, netlist):
    """Devices of each block instance in the channel's top netlist."""
    shares = {}
    lines = []
    for line in netlist.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        fields = line.split(";")[0].split()
        if fields and fields[0][0] in "Xx":
            cell = [field for field in fields[1:] if "=" not in field][-1].lower()
            if cell in counts:
                label = "logic buffers" if cell.startswith("sg13g2_") else cell
                shares[label] = shares.get(label, 0) + counts[cell]
    return shares


def run(config, corner, cycles, work):
    (work / "cost.sp").write_text(cost_deck(cycles).text())
    result = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "cost", "--corner", corner,
                             "-j", "1"], cwd=ROOT, capture_output=True, text=True)
    folder = ROOT / "build" / "signoff" / f"{config.stem}.sim.cost" / "spec" / "cost" / corner
    log = folder / "run.log"
    if result.returncode != 0 or not log.exists() or f"cycles = {cycles}" not in log.read_text():
        raise CostError(f"{corner}, {cycles} cycles: the run failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return usage_of(log.read_text()), folder


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU seconds, time points and devices of one full-circuit clock cycle")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="clocked cycles after the power-up")
    parser.add_argument("--swap", action="append", default=[], metavar="CELL=SCHEMATIC",
                        help="simulate a cell from another schematic")
    parser.add_argument("--variant", default="channel", help="name of this run's folder and figures")
    args = parser.parse_args(argv)

    swaps = {}
    for item in args.swap:
        name, _, path = item.partition("=")
        if not path or not pathlib.Path(path).exists():
            print(f"cycle_cost: cannot read the swap '{item}'", file=sys.stderr)
            return 1
        swaps[name] = pathlib.Path(path).resolve()
    work = WORK / args.variant
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    config = write_config(work, args.variant, swaps)

    for corner in args.corners:
        try:
            # Subtract a run that stops at the first clock edge: power-up and reset cost the same in both
            print(f"cycle_cost: {args.variant} at {corner}, power-up only", flush=True)
            base, _ = run(config, corner, 0, work)
            print(f"cycle_cost: {args.variant} at {corner}, {args.cycles} cycles", flush=True)
            full, folder = run(config, corner, args.cycles, work)
        except CostError as error:
            print(f"cycle_cost: {error}", file=sys.stderr)
            return 1
        per = {key: (full[key] - base[key]) / args.cycles for key in USAGE if key != "equations"}
        points = per["accepted"] + per["rejected"]
        label = f"{args.variant}_{corner}"
        print(f"cpu_s_power_up_{label} = {base['analysis_s']:.1f}")
        print(f"cpu_s_per_cycle_{label} = {per['analysis_s']:.2f}")
        print(f"accepted_per_cycle_{label} = {per['accepted']:.0f}")
        print(f"rejected_per_cycle_{label} = {per['rejected']:.0f}")
        print(f"iterations_per_point_{label} = {per['iterations'] / points:.2f}")
        print(f"cpu_ms_per_point_{label} = {per['analysis_s'] / points * 1e3:.2f}")
        print(f"cpu_us_per_iteration_{label} = {per['analysis_s'] / per['iterations'] * 1e6:.0f}")
        print(f"load_share_{label} = {per['load_s'] / per['analysis_s']:.3f}")
        print(f"equations_{label} = {full['equations']:.0f}")
        shares = channel_devices(device_counts(folder / "cells.spice"), ROOT / "netlist" / "muxsampler.spice")
        total = sum(shares.values())
        for name, count in sorted(shares.items(), key=lambda item: -item[1]):
            print(f"devices_{label}_{name.replace(' ', '_')} = {count} ({count / total:.1%})")
        print(f"devices_{label} = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
