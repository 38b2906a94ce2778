#!/usr/bin/env python3
"""Solver tolerance study"""

import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gen_benches  # noqa: E402
import spectrum  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
STUDY = ROOT / "build" / "study"
REFERENCE = "3e-5"
TOLERANCES = ["3e-5", "3e-4", "1e-3"]
CASES = [("sfdr", "tt"), ("sfdr", "ss_cold"), ("calibration", "tt"), ("calibration", "ss_cold")]

# Benches too long to repeat at 3e-5, compared between the two coarser tolerances alone
SCREENS = [("psrr", "ss_cold"), ("crosstalk", "tt")]
SCREEN_TOLERANCES = ["3e-4", "1e-3"]
FLOOR_POST = ("python3 tools/spectrum.py bin floor.txt --points 64 --bin 7 --scale 1e-9 --reference 0.3 "
              "--ratio level --name floor_dbc")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


class StudyError(Exception):
    pass


def study_config():
    """The channel's configuration with the studied benches alone."""
    text = (ROOT / "signoff" / "muxsampler.toml").read_text()
    head = text.split("[[bench]]", 1)[0]
    benches = re.findall(r"\[\[bench\]\]\nname = \"(?:sfdr|calibration|psrr|crosstalk)\"\n(?:[^\[\n][^\n]*\n)*", text)
    if len(benches) != 4:
        raise StudyError("signoff/muxsampler.toml: sfdr, calibration, psrr and crosstalk benches not found")

    # Drop a deck's own tolerance, so that -D reltol sets it. The crosstalk bench also takes a
    # floor record with the aggressor at DC, which states the simulator's floor.
    decks = STUDY / "decks"
    decks.mkdir(parents=True, exist_ok=True)
    studied = []
    for bench in benches:
        deck = re.search(r'^deck = "(\S+)"$', bench, re.MULTILINE).group(1)
        text = (ROOT / deck).read_text()
        if "crosstalk" in deck:
            text = gen_benches.crosstalk_deck(floor=True).text()
            bench = bench.replace('--name crosstalk_dbc"', '--name crosstalk_dbc && ' + FLOOR_POST + '"')
        text = re.sub(r"^(\.option method=gear) reltol=\S+$", r"\1", text, flags=re.MULTILINE)
        copy = decks / pathlib.Path(deck).name
        copy.write_text(text)
        studied.append(bench.replace(f'deck = "{deck}"', f'deck = "{copy.relative_to(ROOT)}"'))
    path = STUDY / "study.toml"
    path.write_text(head + "".join("[[bench]]" + bench.split("[[bench]]", 1)[-1] + "\n" for bench in studied))
    return path


def folder(bench, corner, tolerance):
    return STUDY / f"{bench}_{corner}_{tolerance}"


def run_one(config, bench, corner, tolerance):
    out = folder(bench, corner, tolerance)
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0",
               "-D", f"reltol={tolerance}", "--out", str(out)]
    print("study: " + " ".join(command), flush=True)
    with open(f"{out}.log", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    pathlib.Path(f"{out}.time").write_text(f"cpu_s {usage.ru_utime:.2f} {usage.ru_stime:.2f}\n")
    return bench, corner, tolerance, os.waitstatus_to_exitcode(status)


def run(jobs):
    STUDY.mkdir(parents=True, exist_ok=True)
    config = study_config()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_one, config, bench, corner, tolerance)
                   for bench, corner in CASES for tolerance in TOLERANCES]
        futures += [pool.submit(run_one, config, bench, corner, tolerance)
                    for bench, corner in SCREENS for tolerance in SCREEN_TOLERANCES]
        for future in concurrent.futures.as_completed(futures):
            print("study: finished %s %s %s, exit %d" % future.result(), flush=True)


def figures(bench, corner, tolerance):
    runs = sorted((folder(bench, corner, tolerance) / "spec" / bench).glob(f"{corner}*/"))
    runs = [path for path in runs if path.name == corner]
    if not runs:
        raise StudyError(f"no run of {bench} at {corner} with reltol {tolerance}")
    values = {}
    for log in ("run.log", "post.log"):
        path = runs[0] / log
        if path.exists():
            values.update({name: float(value) for name, value in FIGURE.findall(path.read_text())
                           if re.fullmatch(r"[-+0-9.eE]+", value)})
    # A run started by hand without a time record has no CPU figure
    time = pathlib.Path(f"{folder(bench, corner, tolerance)}.time")
    if time.exists():
        fields = time.read_text().split()
        values["cpu_s"] = float(fields[fields.index("cpu_s") + 1]) + float(fields[fields.index("cpu_s") + 2])
    if bench == "sfdr":
        values["record"] = np.array(spectrum.read_record(runs[0] / "held.txt")) * 1e-9
    return values


def table():
    rows = ["| Bench | Corner | reltol | CPU time (s) | Figure | Held samples against 3e-5, mean (uV) | rms (uV) |",
            "|---|---|---|---:|---|---:|---:|"]
    for bench, corner in CASES:
        reference = figures(bench, corner, REFERENCE)
        for tolerance in TOLERANCES:
            values = figures(bench, corner, tolerance)
            if bench == "sfdr":
                figure = f"SFDR {spectrum.sfdr(values['record'], 64, 31)[0]:.2f} dB"
                difference = values["record"] - reference["record"]
            else:
                figure = f"offset {values['offset_mv']:.3f} mV, raw {values['raw_offset_mv']:.3f} mV"
                difference = np.array([values[f"trimmed{index}"] - reference[f"trimmed{index}"] for index in (0, 1)])
            cpu = f"{values['cpu_s']:.0f}" if "cpu_s" in values else "not measured"
            rows.append(f"| {bench} | {corner} | {tolerance} | {cpu} | {figure} | "
                        f"{difference.mean() * 1e6:.2f} | {np.sqrt((difference ** 2).mean()) * 1e6:.2f} |")
    rows += ["", "| Bench | Corner | reltol | CPU time (s) | Figures |", "|---|---|---|---:|---|"]
    for bench, corner in SCREENS:
        for tolerance in SCREEN_TOLERANCES:
            try:
                values = figures(bench, corner, tolerance)
            except StudyError as error:
                rows.append(f"| {bench} | {corner} | {tolerance} | | no figures: {error} |")
                continue
            names = ["psrr_db"] if bench == "psrr" else ["crosstalk_dbc", "floor_dbc"]
            shown = ", ".join(f"{name} {values[name]:.2f}" if name in values else f"{name} not printed"
                              for name in names)
            cpu = f"{values['cpu_s']:.0f}" if "cpu_s" in values else "not measured"
            rows.append(f"| {bench} | {corner} | {tolerance} | {cpu} | {shown} |")
    return "\n".join(rows)


# Settle study: how soon the held output is steady after the clock starts and after trim_load
SETTLE = STUDY / "settle"
SETTLE_CORNERS = ["tt", "ss_cold"]
CAL_HOLDS = range(0, 9)
RECORD_EARLY = range(3, 11)


def settle_decks():
    """The calibration deck with the held output of each early hold, and the sfdr deck with its
    early held samples against the same phase of the tone 64 cycles later."""
    calibration = gen_benches.calibration_deck()
    for cycle in CAL_HOLDS:
        calibration.control += [f"meas tran hold{cycle} find dout at={gen_benches.sample_time(cycle):g}n",
                                f"let hold{cycle}_uv = hold{cycle} * 1e6",
                                f'echo "hold{cycle}_uv = $&hold{cycle}_uv"']
    sfdr = gen_benches.sfdr_deck()
    stop = gen_benches.sample_time(RECORD_EARLY[-1] + gen_benches.POINTS) + 2
    sfdr.control = [f"tran {gen_benches.STEP:g}n {stop:g}n" if line.startswith("tran ") else line
                    for line in sfdr.control]
    for cycle in RECORD_EARLY:
        sfdr.control += [f"meas tran early{cycle} find dout at={gen_benches.sample_time(cycle):g}n",
                         f"meas tran late{cycle} find dout at={gen_benches.sample_time(cycle + gen_benches.POINTS):g}n",
                         f"let early{cycle}_uv = (early{cycle} - late{cycle}) * 1e6",
                         f'echo "early{cycle}_uv = $&early{cycle}_uv"']
    SETTLE.mkdir(parents=True, exist_ok=True)
    head = (ROOT / "signoff" / "muxsampler.toml").read_text().split("[[bench]]", 1)[0]
    benches = []
    for deck in (calibration, sfdr):
        path = SETTLE / f"{deck.name}.sp"
        path.write_text(deck.text())
        benches.append(f'[[bench]]\nname = "{deck.name}"\ndeck = "{path.relative_to(ROOT)}"\n')
    config = SETTLE / "settle.toml"
    config.write_text(head + "".join(benches))
    return config


def settle_run(jobs):
    config = settle_decks()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_settle_one, config, bench, corner)
                   for bench in ("calibration", "sfdr") for corner in SETTLE_CORNERS]
        for future in concurrent.futures.as_completed(futures):
            print("study: finished %s %s, exit %d" % future.result(), flush=True)


def run_settle_one(config, bench, corner):
    out = SETTLE / f"{bench}_{corner}"
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0", "--out", str(out)]
    print("study: " + " ".join(command), flush=True)
    with open(f"{out}.log", "w") as log:
        status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    return bench, corner, status


def settle_table():
    values = {}
    for bench in ("calibration", "sfdr"):
        for corner in SETTLE_CORNERS:
            logs = sorted((SETTLE / f"{bench}_{corner}" / "spec" / bench).glob(f"{corner}/run.log"))
            if not logs:
                raise StudyError(f"no settle run of {bench} at {corner}")
            values[bench, corner] = {name: float(value) for name, value in FIGURE.findall(logs[0].read_text())
                                     if re.fullmatch(r"[-+0-9.eE]+", value)}
    rows = ["| Hold after the clock starts | " + " | ".join(f"{corner}, out - vref (uV)" for corner in SETTLE_CORNERS)
            + " |", "|---:|" + "---:|" * len(SETTLE_CORNERS)]
    for cycle in CAL_HOLDS:
        rows.append(f"| {cycle} | " + " | ".join(f"{values['calibration', corner][f'hold{cycle}_uv']:.1f}"
                                                for corner in SETTLE_CORNERS) + " |")
    rows += ["", "| Held sample after trim_load | " + " | ".join(
        f"{corner}, against 64 cycles later (uV)" for corner in SETTLE_CORNERS) + " |",
        "|---:|" + "---:|" * len(SETTLE_CORNERS)]
    for cycle in RECORD_EARLY:
        rows.append(f"| {cycle} | " + " | ".join(f"{values['sfdr', corner][f'early{cycle}_uv']:.1f}"
                                                for corner in SETTLE_CORNERS) + " |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="solver tolerance and settle study of the channel benches")
    parser.add_argument("action", choices=["run", "table", "settle", "settle-table"])
    parser.add_argument("-j", "--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        if args.action == "settle":
            settle_run(args.jobs)
        if args.action in ("settle", "settle-table"):
            print(settle_table())
            return 0
        if args.action == "run":
            run(args.jobs)
        print(table())
    except (OSError, StudyError, spectrum.RecordError) as error:
        print(f"convergence: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
