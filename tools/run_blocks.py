#!/usr/bin/env python3
"""Block bench runner"""

import argparse
import concurrent.futures
import csv
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "blocks"
BUILD = ROOT / "build" / "blocks"

# Corners: MOS and diode section, passive and HBT section, temperature, supply
CORNERS = {
    "tt": ("tt", "typ", 27, 1.20),
    "ss_hot": ("ss", "wcs", 85, 1.08),
    "ss_cold": ("ss", "wcs", -40, 1.08),
    "ff_cold": ("ff", "bcs", -40, 1.32),
    "ff_hot": ("ff", "bcs", 85, 1.32),

    # Crossings of the specification's ranges, run only when named
    "ff_hot_low": ("ff", "bcs", 85, 1.08),
    "ss_bcs_hot": ("ss", "bcs", 85, 1.08),
    "ss_bcs_cold": ("ss", "bcs", -40, 1.08),
    "ff_wcs_hot": ("ff", "wcs", 85, 1.32),
    "ff_wcs_cold": ("ff", "wcs", -40, 1.32),
}
CROSSINGS = ["ff_hot_low", "ss_bcs_hot", "ss_bcs_cold", "ff_wcs_hot", "ff_wcs_cold"]
DEFAULT_CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
MAX_JOBS = 3
TIMEOUT_S = 3600

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) =(.*)$")
CORNER_LINE = re.compile(r"^\*\s*corners:(.*)$", re.IGNORECASE)
FAILURE = re.compile(r"^Error|[Tt]imestep too small|simulation\(s\) aborted")


class BenchError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    return pathlib.Path(root)


def header(corner, root):
    """Model sections, cells, temperature and supply of one corner."""
    if corner not in CORNERS:
        raise BenchError(f"unknown corner {corner}")
    mos, passive, temp, vdd = CORNERS[corner]
    models = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    cells = root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    lines = [
        f"* corner {corner}: {mos}, {passive}, {vdd:.2f} V, {temp} C",
        f".lib {models}/cornerMOSlv.lib mos_{mos}",
        f".lib {models}/cornerMOShv.lib mos_{mos}",
        f".lib {models}/cornerRES.lib res_{passive}",
        f".lib {models}/cornerCAP.lib cap_{passive}",
        f".lib {models}/cornerHBT.lib hbt_{passive}",
        f".lib {models}/cornerDIO.lib dio_{mos}",
        f".include {cells}",
        f".temp {temp}",
        f".param vdd={vdd:g}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit(root):
    """The kit's ngspice settings, on one thread, with the project on the source path."""
    ngspice = root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    lines = [
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set numdgt=10",
    ]
    for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        lines.append(f"osdi {ngspice}/osdi/{model}.osdi")
    lines.append(f"setcs sourcepath = ( $sourcepath {ngspice}/models {ROOT} )")
    return "\n".join(lines) + "\n"


def deck_corners(text):
    for line in text.splitlines():
        match = CORNER_LINE.match(line.strip())
        if match:
            corners = match.group(1).split()
            unknown = [c for c in corners if c not in CORNERS]
            if unknown or not corners:
                raise BenchError(f"bad corners line: {line.strip()}")
            return corners
    return list(DEFAULT_CORNERS)


def chosen_corners(listed, asked):
    """The deck's corners that were asked for, and every crossing asked for, listed by the deck or not."""
    if not asked:
        return list(listed)
    unknown = [c for c in asked if c not in CORNERS]
    if unknown:
        raise BenchError(f"unknown corner {unknown[0]}")
    crossings = [c for c in asked if c in CROSSINGS and c not in listed]
    return [c for c in listed if c in asked] + crossings


def run_deck(text, header_text):
    """Put the corner header below the title line."""
    title, _, body = text.partition("\n")
    return f"{title}\n{header_text}{body}"


def parse_figures(output):
    """Figures printed as `name = number`; a line of that form that is not a finite number is refused."""
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()

        # Skip meas reports, which pad the value with two spaces
        if value.startswith("  "):
            continue
        value = value.strip()
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"unreadable figure line: {line.strip()!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"unreadable figure line: {line.strip()!r}")
        if name in figures:
            raise BenchError(f"figure {name} printed twice")
        figures[name] = number
    if not figures:
        raise BenchError("no figures printed")
    return figures


def failures(output):
    return [line.strip() for line in output.splitlines() if FAILURE.search(line.strip())]


def simulate(deck, corner, build, root):
    name = deck.stem
    work = build / name / corner
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(spiceinit(root))
    (work / "deck.sp").write_text(run_deck(deck.read_text(), header(corner, root)))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, env=env,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} at {corner}: ngspice ran over {TIMEOUT_S} s") from None
    (work / "stdout.log").write_text(result.stdout)
    (work / "stderr.log").write_text(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name} at {corner}: ngspice exited with {result.returncode}, see {work}/stderr.log")
    errors = failures(result.stdout + "\n" + result.stderr)
    if errors:
        raise BenchError(f"{name} at {corner}: {errors[0]}")
    try:
        return parse_figures(result.stdout)
    except BenchError as error:
        raise BenchError(f"{name} at {corner}: {error}") from None


def table(results, corners_of):
    """One block of rows a deck, one column a corner."""
    lines = []
    for name, corners in corners_of.items():
        names = []
        for corner in corners:
            for figure in results.get((name, corner), {}):
                if figure not in names:
                    names.append(figure)
        width = max([len(f) for f in names] + [6])
        lines.append(f"{name}")
        lines.append("  " + "figure".ljust(width) + "".join(c.rjust(12) for c in corners))
        for figure in names:
            cells = []
            for corner in corners:
                value = results.get((name, corner), {}).get(figure)
                cells.append(("failed" if value is None else f"{value:.4g}").rjust(12))
            lines.append("  " + figure.ljust(width) + "".join(cells))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the block benches at their corners")
    parser.add_argument("decks", nargs="*", help="deck names (default: every deck in benches/blocks)")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help="ngspice runs at once, at most 3")
    parser.add_argument("--corners", nargs="+",
                        help="run only these of each deck's corners, and any crossing corner named here")
    parser.add_argument("--build", type=pathlib.Path, default=BUILD, help="work folder")
    args = parser.parse_args(argv)

    try:
        root = pdk_root()
        if args.decks:
            decks = [DECKS / (d if d.endswith(".sp") else d + ".sp") for d in args.decks]
        else:
            decks = sorted(DECKS.glob("*.sp"))
        missing = [str(d) for d in decks if not d.is_file()]
        if missing or not decks:
            raise BenchError("no such deck: " + (", ".join(missing) or str(DECKS)))
        corners_of = {}
        for deck in decks:
            corners_of[deck.stem] = chosen_corners(deck_corners(deck.read_text()), args.corners)
    except BenchError as error:
        print(f"run_blocks: {error}", file=sys.stderr)
        return 2

    jobs = [(deck, corner) for deck in decks for corner in corners_of[deck.stem]]
    if not jobs:
        print("run_blocks: none of these decks runs at the corners asked for", file=sys.stderr)
        return 2
    print(f"run_blocks: {len(jobs)} runs of {len(decks)} decks, {min(args.jobs, MAX_JOBS)} at once", flush=True)
    args.build.mkdir(parents=True, exist_ok=True)

    results = {}
    errors = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(args.jobs, MAX_JOBS))) as pool:
        futures = {pool.submit(simulate, deck, corner, args.build, root): (deck.stem, corner)
                   for deck, corner in jobs}
        for future in concurrent.futures.as_completed(futures):
            name, corner = futures[future]
            try:
                results[(name, corner)] = future.result()
                print(f"run_blocks: {name} at {corner}: {len(results[(name, corner)])} figures", flush=True)
            except BenchError as error:
                errors.append(str(error))
                print(f"run_blocks: FAILED {error}", flush=True)

    # Write every figure that was read
    with open(args.build / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["deck", "corner", "figure", "value"])
        for deck, corner in jobs:
            for figure, value in results.get((deck.stem, corner), {}).items():
                writer.writerow([deck.stem, corner, figure, repr(value)])

    print()
    print(table(results, corners_of))
    if errors:
        print(f"\nrun_blocks: {len(errors)} of {len(jobs)} runs failed:", file=sys.stderr)
        for error in sorted(errors):
            print(f"  {error}", file=sys.stderr)
        return 1
    print(f"\nrun_blocks: {len(jobs)} runs passed, figures in {args.build / 'figures.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
