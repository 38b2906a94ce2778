#!/usr/bin/env python3
"""Wire resistance check of the drawn amplifier"""

import argparse
import hashlib
import pathlib
import re
import shlex
import subprocess
import sys
import tomllib

import run_blocks

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "rc"
AMP_CONFIG = "signoff/amp.toml"
CHANNEL_CONFIG = "signoff/muxsampler.toml"
CI_NETLIST = ROOT / "build" / "extracted" / "amp.spice"
RC_NETLIST = "build/rc/extracted/amp.spice"
CELL = "amp"

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
OFFSET_BENCH = "amp_offset"
OFFSET_DECK = "benches/blocks/amp_offset.sp"
LOOP_BENCH = "amp_loop"
STABILITY_BENCH = "stability"
STABILITY_ROW = "stability_fast_hot_low"
SHARE_MAX_MV = 0.3
NETLISTS = ["schematic", "c", "rc"]
NETLIST_NAMES = {"schematic": "schematic", "c": "C extraction", "rc": "RC extraction"}

HEADER = re.compile(r"^\s*\[")
NAME = re.compile(r'^\s*name\s*=\s*"([^"]*)"')
PARASITIC_KEY = re.compile(r"^\s*(parasitics|extracted)\s*=")


class CheckError(Exception):
    pass


def with_cell_key(text, cell, key, value):
    """The configuration with one key set in the [[cell]] table of a cell, and any other parasitics key dropped."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if HEADER.match(line)] + [len(lines)]
    for start, end in zip(starts, starts[1:]):
        if lines[start].strip() != "[[cell]]":
            continue
        body = lines[start + 1:end]
        names = [index for index, line in enumerate(body) if NAME.match(line)]
        if not names or NAME.match(body[names[0]]).group(1) != cell:
            continue
        body = [line for line in body if not PARASITIC_KEY.match(line)]
        names = [index for index, line in enumerate(body) if NAME.match(line)]
        body.insert(names[0] + 1, f'{key} = "{value}"')
        lines[start + 1:end] = body
        return "\n".join(lines) + "\n"
    raise CheckError(f"no [[cell]] table for {cell}")


def with_bench(text, bench, deck):
    if any(entry.get("name") == bench for entry in tomllib.loads(text).get("bench", [])):
        return text
    return text.rstrip("\n") + f'\n\n[[bench]]\nname = "{bench}"\ndeck = "{deck}"\n'


def write_config(name, source, text):
    """Write a configuration copy and check that it reads back."""
    path = BUILD / name
    path.write_text(f"# Written by tools/rc_check.py from {source}; edits are lost on the next run\n{text}")
    try:
        tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path} does not read back: {error}") from None
    return str(path.relative_to(ROOT))


def cell_entry(text, cell):
    for entry in tomllib.loads(text).get("cell", []):
        if entry.get("name") == cell:
            return entry
    raise CheckError(f"no [[cell]] table for {cell}")


def row_minimum(config, figure=None, row=None):
    """The lower limit of a specification row, found by its figure or its name."""
    for spec in tomllib.loads((ROOT / config).read_text()).get("spec", []):
        if (figure and spec.get("figure") == figure) or (row and spec.get("name") == row):
            if "min" not in spec:
                raise CheckError(f"{config}: row {spec['name']} has no lower limit")
            return spec
    raise CheckError(f"{config}: no row for {figure or row}")


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest() if path.is_file() else None


class Runner:
    def __init__(self, jobs):
        self.jobs = jobs
        self.commands = []
        self.failures = []

    def run(self, label, command):
        """Run one command from the project root, with its output in a log beside its runs."""
        log = BUILD / "logs" / f"{label}.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        line = shlex.join(command)
        self.commands.append((label, line))
        print(f"rc_check: {label}: {line}", flush=True)
        with open(log, "w") as handle:
            result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        print(f"rc_check: {label}: exit {result.returncode}, log {log.relative_to(ROOT)}", flush=True)
        return result.returncode, log

    def simulate(self, label, config, bench, corners, extra=()):
        """One signoff sim call, and the figures of each of its runs by run folder."""
        out = BUILD / "runs" / label
        command = ["signoff", "sim", config, bench, "--corner", ",".join(corners),
                   "-j", str(self.jobs), "--out", str(out.relative_to(ROOT)), *extra]
        status, log = self.run(label, command)

        figures = {}
        for run_log in sorted((out / "spec" / bench).glob("*/run.log")):
            where = run_log.parent.name
            text = run_log.read_text(errors="replace")
            errors = run_blocks.failures(text)
            try:
                if errors:
                    raise run_blocks.BenchError(errors[0])
                figures[where] = run_blocks.parse_figures(text)
            except run_blocks.BenchError as error:
                self.failures.append(f"{label} at {where}: {error}, see {run_log.relative_to(ROOT)}")

        # A row that signoff finds missed also ends it with 1, so a run without figures is the failure
        for corner in corners:
            if not any(where == corner or where.startswith(corner + "_") for where in figures):
                self.failures.append(f"{label} at {corner}: no figures (signoff exit {status}), see {log.relative_to(ROOT)}")
        return figures


def number(value):
    return "failed" if value is None else f"{value:.4g}"


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract the drawn amplifier with wire resistance and simulate it")
    parser.add_argument("--jobs", type=int, default=2, help="cores for each signoff call, at most 2")
    args = parser.parse_args(argv)
    jobs = max(1, min(args.jobs, 2))
    runner = Runner(jobs)
    BUILD.mkdir(parents=True, exist_ok=True)

    try:
        amp_text = (ROOT / AMP_CONFIG).read_text()
        channel_text = (ROOT / CHANNEL_CONFIG).read_text()
        loop_row = row_minimum(AMP_CONFIG, figure=f"{LOOP_BENCH}.phase_margin_deg")
        stability_row = row_minimum(CHANNEL_CONFIG, row=STABILITY_ROW)
        stability_corner = stability_row["corners"][0]
        stability_at = stability_row.get("at", {})

        # Write the configuration copies
        extract_config = write_config("extract.toml", AMP_CONFIG, with_cell_key(amp_text, CELL, "parasitics", "rc"))
        c_config = write_config("amp_c.toml", AMP_CONFIG, with_bench(amp_text, OFFSET_BENCH, OFFSET_DECK))
        rc_text = with_bench(with_cell_key(amp_text, CELL, "extracted", RC_NETLIST), OFFSET_BENCH, OFFSET_DECK)
        rc_config = write_config("amp_rc.toml", AMP_CONFIG, rc_text)
        channel_config = write_config("muxsampler.toml", CHANNEL_CONFIG,
                                      with_cell_key(channel_text, CELL, "extracted", RC_NETLIST))
        if cell_entry((ROOT / extract_config).read_text(), CELL).get("parasitics") != "rc":
            raise CheckError(f"{extract_config} does not ask for resistance")
        for config in (extract_config, c_config, rc_config, channel_config):
            status, log = runner.run(f"validate_{pathlib.Path(config).stem}", ["signoff", "validate", config])
            if status:
                raise CheckError(f"{config} is not valid, see {log.relative_to(ROOT)}")
    except (CheckError, OSError, KeyError, IndexError, tomllib.TOMLDecodeError) as error:
        print(f"rc_check: {error}", file=sys.stderr)
        return 2

    # Extract with resistance beside CI's own netlist
    ci_digest = digest(CI_NETLIST)
    status, log = runner.run("extract", ["signoff", "extract", "-j", str(jobs), extract_config, CELL,
                                         "--to", str(pathlib.Path(RC_NETLIST).parent),
                                         "--out", "build/rc/signoff/extract"])
    netlist = ROOT / RC_NETLIST
    if status or not netlist.is_file():
        runner.failures.append(f"extract: signoff extract exited {status}, see {log.relative_to(ROOT)}")
        resistors = devices = 0
    else:
        lines = netlist.read_text().splitlines()
        resistors = sum(1 for line in lines if line[:1] in "Rr")
        devices = sum(1 for line in lines if line[:1] in "Xx")
        print(f"rc_check: {RC_NETLIST}: {devices} devices, {resistors} wire resistors", flush=True)
        if not resistors:
            runner.failures.append(f"extract: {RC_NETLIST} holds no wire resistor")

    results = {}
    if not runner.failures:
        # Offset on the three netlists
        results[(OFFSET_BENCH, "schematic")] = runner.simulate("offset_schematic", c_config, OFFSET_BENCH, CORNERS,
                                                               ["--schematic"])
        results[(OFFSET_BENCH, "c")] = runner.simulate("offset_c", c_config, OFFSET_BENCH, CORNERS)
        results[(OFFSET_BENCH, "rc")] = runner.simulate("offset_rc", rc_config, OFFSET_BENCH, CORNERS)

        # Loop of the amplifier alone, the schematic and C extraction beside it
        results[(LOOP_BENCH, "schematic")] = runner.simulate("loop_schematic", c_config, LOOP_BENCH, CORNERS,
                                                             ["--schematic"])
        results[(LOOP_BENCH, "c")] = runner.simulate("loop_c", c_config, LOOP_BENCH, CORNERS)
        results[(LOOP_BENCH, "rc")] = runner.simulate("loop_rc", rc_config, LOOP_BENCH, CORNERS)

        # Channel stability at the row's crossing
        at = [item for name, value in stability_at.items() for item in ("--at", f"{name}={value}")]
        results[(STABILITY_BENCH, "rc")] = runner.simulate("stability_rc", channel_config, STABILITY_BENCH,
                                                           [stability_corner], at)

    if digest(CI_NETLIST) != ci_digest:
        runner.failures.append(f"{CI_NETLIST.relative_to(ROOT)} changed during the check")

    # Tabulate the figures
    def figure(bench, netlist, where, name):
        runs = results.get((bench, netlist), {})
        for folder, values in runs.items():
            if folder == where or folder.startswith(where + "_"):
                return values.get(name)
        return None

    sections = []
    verdicts = []
    header = ["Figure", "Netlist"] + CORNERS
    for bench in (OFFSET_BENCH, LOOP_BENCH):
        names = []
        for netlist in NETLISTS:
            for values in results.get((bench, netlist), {}).values():
                names += [name for name in values if name not in names]
        rows = []
        for name in names:
            for netlist in NETLISTS:
                rows.append([name, NETLIST_NAMES[netlist]] +
                            [number(figure(bench, netlist, corner, name)) for corner in CORNERS])
        sections.append((bench, header, rows))

    # Layout share of the offset and the drift
    rows = []
    for name in ("offset_mv", "offset_cold_mv", "offset_hot_mv", "drift_uv_per_c"):
        for netlist in ("c", "rc"):
            cells = []
            for corner in CORNERS:
                extracted = figure(OFFSET_BENCH, netlist, corner, name)
                schematic = figure(OFFSET_BENCH, "schematic", corner, name)
                share = None if extracted is None or schematic is None else extracted - schematic
                cells.append(number(share))
                if name == "offset_mv" and netlist == "rc":
                    met = share is not None and abs(share) <= SHARE_MAX_MV
                    verdicts.append((f"layout share of the offset, {corner}", number(share), "mV",
                                     f"within +/-{SHARE_MAX_MV:g}", met))
            rows.append([name, f"{NETLIST_NAMES[netlist]} minus schematic"] + cells)
    sections.append(("layout share", header, rows))

    for corner in CORNERS:
        margin = figure(LOOP_BENCH, "rc", corner, "phase_margin_deg")
        met = margin is not None and margin >= loop_row["min"]
        verdicts.append((f"{LOOP_BENCH} phase margin, RC extraction, {corner}", number(margin), "deg",
                         f"at least {loop_row['min']:g}", met))

    where = ", ".join([stability_corner] + [f"{name} {value}" for name, value in stability_at.items()])
    rows = []
    for values in results.get((STABILITY_BENCH, "rc"), {}).values():
        rows = [[name, NETLIST_NAMES["rc"], number(value)] for name, value in values.items()]
    sections.append((STABILITY_BENCH, ["Figure", "Netlist", where], rows))
    margin = figure(STABILITY_BENCH, "rc", stability_corner, "phase_margin_deg")
    met = margin is not None and margin >= stability_row["min"]
    verdicts.append((f"{STABILITY_ROW}, RC extraction, {where}", number(margin), "deg",
                     f"at least {stability_row['min']:g}", met))

    # Print and keep the report
    report = [f"Wire resistance check of {CELL}: {RC_NETLIST} with {devices} devices and {resistors} wire resistors", ""]
    for title, head, rows in sections:
        report += [f"### {title}", "", markdown(head, rows), ""]
    report += ["### Limits", "",
               markdown(["Check", "Figure", "Unit", "Limit", "Status"],
                        [[name, value, unit, limit, "met" if met else "missed"]
                         for name, value, unit, limit, met in verdicts]),
               "", "### Commands", ""]
    report += [f"    {line}" for _, line in runner.commands]
    text = "\n".join(report) + "\n"
    (BUILD / "table.md").write_text(text)
    print()
    print(text)

    missed = [name for name, _, _, _, met in verdicts if not met]
    if runner.failures:
        print(f"rc_check: {len(runner.failures)} runs failed:", file=sys.stderr)
        for failure in runner.failures:
            print(f"  {failure}", file=sys.stderr)
        return 1
    if missed:
        print(f"rc_check: every run finished, {len(missed)} of {len(verdicts)} limits missed: {'; '.join(missed)}")
        return 1
    print(f"rc_check: every run finished and every limit is met, table in {(BUILD / 'table.md').relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
