#!/usr/bin/env python3
"""CPU cost of a full-circuit clock cycle"""

import argparse
import pathlib
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import gen_benches  # noqa: E402

CYCLES = 4
WORK = ROOT / "build" / "cost"


def cost_deck(cycles):
    """Power up, restore a code, then run the channel for some cycles on pad0."""
    deck = gen_benches.Deck("cost", "cycle cost run")
    gen_benches.channel(deck, rst_release=gen_benches.fall(0) + 20, trim_load=1, trim_in=64,
                        pads=["DC 0.6"] * 4)
    deck.control.insert(0, f"tran {gen_benches.STEP:g}n {gen_benches.rise(cycles):g}n")
    deck.control.append('echo "cycles = %d"' % cycles)
    return deck


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU seconds of one full-circuit clock cycle")
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args(argv)

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    config = WORK / "cost.toml"
    config.write_text(
        'include = "signoff/muxsampler.limits.toml"\n'
        "[library]\n"
        'cells = ["pad_esd", "bootswitch", "sampcap", "th_switches", "amp", "bias", "trimdac", '
        '"comparator", "clkgen"]\n'
        'schematic = "netlist/{cell}.spice"\n'
        "[[bench]]\n"
        'name = "cost"\n'
        'deck = "build/cost/cost.sp"\n'
    )

    status = 0
    for corner in args.corners:
        seconds = {}
        # Subtract a run that stops at the first clock edge: power-up and reset cost the same in both
        for cycles in (0, CYCLES):
            print(f"cycle_cost: {corner}, {cycles} cycles", flush=True)
            (WORK / "cost.sp").write_text(cost_deck(cycles).text())
            subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "cost", "--corner", corner,
                            "-j", "1"], cwd=ROOT, capture_output=True, text=True)
            runs = sorted((ROOT / "build" / "signoff").glob(f"cost.sim.cost/spec/cost/{corner}/run.log.cmd"))
            if not runs:
                print(f"cycle_cost: {corner}: signoff left no run", file=sys.stderr)
                return 1
            # Rerun the same deck alone, with the simulator settings that signoff gave it
            shutil.copy(ROOT / "build" / "signoff" / "cost.sim.cost" / "spice" / ".spiceinit", runs[0].parent)
            before = child_seconds()
            result = subprocess.run(runs[0].read_text().strip(), shell=True, capture_output=True, text=True)
            seconds[cycles] = child_seconds() - before
            if result.returncode != 0 or f"cycles = {cycles}" not in result.stdout:
                print(f"cycle_cost: {corner}: ngspice failed", file=sys.stderr)
                return 1
        print(f"cpu_s_power_up_{corner} = {seconds[0]:.1f}")
        print(f"cpu_s_per_cycle_{corner} = {(seconds[CYCLES] - seconds[0]) / CYCLES:.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
