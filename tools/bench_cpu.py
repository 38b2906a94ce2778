#!/usr/bin/env python3
"""CPU time of each bench of a sign-off run"""

import argparse
import collections
import pathlib
import sys

RUN_FILES = ("run.log", "command.log", "post.log")


class TimesError(Exception):
    pass


def run_folders(top):
    """Folders of single runs: those that hold a simulator or command log."""
    return sorted({path.parent for name in RUN_FILES for path in top.rglob(name)})


def span(folder):
    """Seconds from the first to the last write of a run's files."""
    # Leave links out: a run links the logic's image built before it, with that file's date
    times = [path.lstat().st_mtime for path in folder.rglob("*") if path.is_file() and not path.is_symlink()]
    if not times:
        raise TimesError(f"{folder}: no files")
    return max(times) - min(times)


def bench_of(folder, top):
    parts = folder.relative_to(top).parts
    if len(parts) < 2:
        raise TimesError(f"{folder}: not a run of a bench")
    return parts[1] if parts[0] == "spec" else "/".join(parts[:2])


def totals(top):
    seconds, runs = collections.defaultdict(float), collections.Counter()
    folders = run_folders(top)
    if not folders:
        raise TimesError(f"{top}: no runs")
    for folder in folders:
        name = bench_of(folder, top)
        seconds[name] += span(folder)
        runs[name] += 1
    return seconds, runs


def main(argv=None):
    parser = argparse.ArgumentParser(description="time of each bench's runs in a signoff run folder")
    parser.add_argument("folders", nargs="+", type=pathlib.Path, help="build/signoff/NAME of each configuration")
    args = parser.parse_args(argv)

    # Each run is one ngspice or tool thread, so with no more runs than cores its span is its CPU time
    try:
        rows = []
        for top in args.folders:
            seconds, runs = totals(top)
            rows += [(f"{top.name}.{name}", runs[name], seconds[name]) for name in seconds]
    except (OSError, TimesError) as error:
        print(f"bench_cpu: {error}", file=sys.stderr)
        return 1
    width = max(len(name) for name, _, _ in rows)
    for name, count, total in sorted(rows, key=lambda row: -row[2]):
        print(f"{name:<{width}}  {count:3d} runs  {total:8.0f} s")
    print(f"{'all benches':<{width}}  {sum(row[1] for row in rows):3d} runs  {sum(row[2] for row in rows):8.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
