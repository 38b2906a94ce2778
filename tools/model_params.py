#!/usr/bin/env python3
"""Model parameters from block simulations"""

import argparse
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
ORDER = ["caps", "switch", "loop", "trim", "held", "comparator", "strobe"]

GRID_V = [0.3, 0.45, 0.6, 0.75, 0.9]
PSR_FREQ = [0.1e6, 0.5e6, 1.09375e6, 2e6, 5e6]
TRIM_BITS = 7
MID = 0.6

# The bias's zero-current state leaves nanoamperes in its core, so a run under 1 uA was unbiased.
BIASED = ["caps", "loop", "trim", "held", "comparator", "strobe"]
BIAS_FLOOR = 1e-6

RESULT = re.compile(r"^([a-z][a-z0-9_]*)(?:@(\S+))?\s*=\s*(.*)$")
FAILURE = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|solution failed|failed!",
                     re.IGNORECASE)

# What each parameter is, written above it in the file, and where a nearby measurement stands in
NOTES = {
    "grid_v": "Input and output levels of every five-value table (V).",
    "r_pad": "Series rppd of pad_esd, 10 mV from pad to the switch input (Ohm).",
    "c_pad": "Pad node to ground with the switch input moving with it: clamps, rppd body, wire (F).",
    "c_in": "Switch input in0 in track, channel 0 on and x held at vcm: Cs, plate a, the switch (F).",
    "r_on": "Bootstrapped switch in track, 20 uA through it, end of each on-phase (Ohm).",
    "c_a": "Plate a to ground with every switch on it open and x moving with it, so Cs is out: "
           "off mux switches, S_flip, S_cal, sampcap bottom plate, wires (F).",
    "c_s": "Sampling capacitor Cs from x to a, with the a-x wire coupling (F).",
    "c_sa": "Summing-node parasitic Cpx in hold, less c_inn: x and inn joined by S_sum, moving with "
            "out. It holds c_x, c_ls (f is on vref through the recharge switches), S_sum and the "
            "inn wire (F).",
    "c_x": "Plate x to ground with S_bp and S_sum open and a moving with it: sampcap top plate, "
           "S_bp and S_sum junctions, wires (F).",
    "c_inn": "Amplifier input at inn, from the loop-break injection at 1 MHz with out at 0.6 V (F).",
    "c_ls": "Level-shift capacitor Cls from inn to f, in hold (F).",
    "r_bp": "Bottom-plate switch S_bp on, 5 mV from x to vcm (Ohm).",
    "a0": "Amplifier gain, out over inn at 100 Hz, hold loop broken at inn (V/V).",
    "f_unity": "Hold-loop unity-gain frequency, loop broken at inn with c_inn on the return (Hz).",
    "phase_margin": "Hold-loop phase margin (deg).",
    "slew_up": "Mean out slope between 20% and 80% of the hold step from the park level to 0.9 V (V/s).",
    "slew_down": "Mean out slope between 20% and 80% of the hold step from the park level to 0.3 V (V/s).",
    "v_os": "Amplifier input offset, inn minus vcm at trim code 64 with out near 0.6 V, "
            "mismatch as the header sets it (V).",
    "trim_bit": "Change of the input offset with each trim bit set alone from code 0, bit 0 first (V).",
    "v_held": "Held output minus the DC input 3 ns before the next track, trim code 64, "
              "phases from ideal sources through standard cells, so charge injection is in it (V).",
    "cmp_offset": "Comparator input, out minus vref, at which the decision changes, inputs straight, "
                  "found to 10 uV (V).",
    "cmp_kick": "Largest excursion of out during a strobe, signed (V).",
    "cmp_delay": "Strobe to cmp at 1 mV overdrive, the slower of both signs (s).",
    "psr_freq": "Supply ripple frequencies (Hz).",
    "psr_gain": "Out over vdd ripple in the closed hold loop with out at 0.6 V (V/V).",
}
STAND_INS = {
    "c_sa": "The amplifier cannot be taken off the summing node of the channel, so c_inn from the "
            "hold-loop deck is subtracted from the whole summing node.",
    "cmp_kick": "In the channel out is held by the amplifier. The kick is taken on a floating 2 pF, "
                "which bounds it.",
    "psr_gain": "A held sample also takes in the ripple present when S_bp opens, and a transient "
                "at 0.1 MHz would need 10 us of the channel, so the hold loop's small-signal "
                "transfer stands in.",
}
ORDERED = ["grid_v", "r_pad", "c_pad", "c_in", "r_on", "c_a", "c_s", "c_sa", "c_x", "c_inn", "c_ls",
           "r_bp", "a0", "f_unity", "phase_margin", "slew_up", "slew_down", "v_os", "trim_bit",
           "v_held", "cmp_offset", "cmp_kick", "cmp_delay", "psr_freq", "psr_gain"]
POSITIVE = {"r_pad", "c_pad", "c_in", "r_on", "c_a", "c_s", "c_sa", "c_x", "c_inn", "c_ls", "r_bp",
            "a0", "f_unity", "phase_margin", "slew_up", "slew_down", "cmp_delay", "psr_gain"}


class ParameterError(Exception):
    pass


def parse_results(text, source):
    """Scalars as name = value, table entries as name@key = value; a line starting with * is a comment."""
    scalars = {}
    tables = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = RESULT.match(line)
        if not match:
            raise ParameterError(f"{source} line {number}: unreadable line {line!r}")
        name, key, value = match.groups()
        value = value.strip()
        if not value:
            raise ParameterError(f"{source}: no value for {name}" + (f" at {key}" if key else ""))
        try:
            number_value = float(value)
        except ValueError:
            raise ParameterError(f"{source} line {number}: {value!r} is no number") from None
        if not math.isfinite(number_value):
            raise ParameterError(f"{source} line {number}: {name} is {value}")
        if key is None:
            if name in scalars:
                raise ParameterError(f"{source}: {name} given twice")
            scalars[name] = number_value
        else:
            entries = tables.setdefault(name, {})
            if key in entries:
                raise ParameterError(f"{source}: {name} at {key} given twice")
            entries[key] = number_value
    return scalars, tables


def failures(log):
    return [line.strip() for line in log.splitlines() if FAILURE.search(line)]


def scalar(results, deck, name):
    if deck not in results:
        raise ParameterError(f"no results from deck {deck}")
    scalars, _ = results[deck]
    if name not in scalars:
        raise ParameterError(f"{deck}: {name} is missing")
    return scalars[name]


def table(results, deck, name, keys):
    """Entries of a table in the order of keys, matched as numbers."""
    if deck not in results:
        raise ParameterError(f"no results from deck {deck}")
    _, tables = results[deck]
    entries = tables.get(name)
    if not entries:
        raise ParameterError(f"{deck}: {name} is missing")
    found = {}
    for key, value in entries.items():
        try:
            number = float(key)
        except ValueError:
            raise ParameterError(f"{deck}: {name} has the key {key!r}, which is no number") from None
        matches = [k for k in keys if math.isclose(number, k, rel_tol=1e-6, abs_tol=1e-9)]
        if not matches:
            raise ParameterError(f"{deck}: {name} at {key} is off the grid")
        found[matches[0]] = value
    missing = [k for k in keys if k not in found]
    if missing:
        raise ParameterError(f"{deck}: {name} is missing at {', '.join(f'{k:g}' for k in missing)}")
    return [found[k] for k in keys]


def collect(results):
    """The parameter file's values, in its order, from the parsed deck results."""
    grid = GRID_V
    c_inn = table(results, "loop", "c_inn", grid)[grid.index(MID)]
    params = {
        "grid_v": list(grid),
        "r_pad": [scalar(results, "caps", "r_pad")],
        "c_pad": table(results, "caps", "c_pad", grid),
        "c_in": table(results, "caps", "c_in", grid),
        "r_on": table(results, "switch", "r_on", grid),
        "c_a": [scalar(results, "caps", "c_a")],
        "c_s": [scalar(results, "caps", "c_s")],
        "c_sa": [scalar(results, "caps", "c_summing") - c_inn],
        "c_x": [scalar(results, "caps", "c_x")],
        "c_inn": [c_inn],
        "c_ls": [scalar(results, "caps", "c_ls")],
        "r_bp": [scalar(results, "caps", "r_bp")],
        "a0": table(results, "loop", "a0", grid),
        "f_unity": table(results, "loop", "f_unity", grid),
        "phase_margin": table(results, "loop", "phase_margin", grid),
        "slew_up": [scalar(results, "held", "slew_up")],
        "slew_down": [scalar(results, "held", "slew_down")],
        "v_os": [scalar(results, "trim", "v_os")],
        "trim_bit": table(results, "trim", "trim_bit", list(range(TRIM_BITS))),
        "v_held": table(results, "held", "v_held", grid),
        "cmp_offset": [scalar(results, "comparator", "cmp_offset")],
        "cmp_kick": [scalar(results, "strobe", "cmp_kick")],
        "cmp_delay": [scalar(results, "strobe", "cmp_delay")],
        "psr_freq": table(results, "loop", "psr_freq", PSR_FREQ),
        "psr_gain": table(results, "loop", "psr_gain", PSR_FREQ),
    }

    # Check the bias, the simulated frequencies and the signs
    for deck in BIASED:
        current = scalar(results, deck, "ibias")
        if not current >= BIAS_FLOOR:
            raise ParameterError(f"{deck}: bias current {current:g} A, under {BIAS_FLOOR:g} A, so the run was unbiased")
    for asked, simulated in zip(PSR_FREQ, params["psr_freq"]):
        if not math.isclose(asked, simulated, rel_tol=1e-5):
            raise ParameterError(f"loop: ripple simulated at {simulated:g} Hz, not {asked:g} Hz")
    for name in POSITIVE:
        bad = [value for value in params[name] if not value > 0]
        if bad:
            raise ParameterError(f"{name} is not positive: {bad[0]:g}")
    return {name: params[name] for name in ORDERED}


def wrap(text, width=96):
    lines = []
    line = "#"
    for word in text.split():
        if len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "#"
        line += " " + word
    lines.append(line)
    return lines


def format_params(params, heading):
    lines = ["# muxsampler model parameters",
             "# Written by tools/model_params.py from the decks in benches/model; do not edit."]
    lines += [f"# {line}" for line in heading]
    for name, values in params.items():
        lines.append("")
        lines += wrap(NOTES[name])
        if name in STAND_INS:
            lines += wrap(STAND_INS[name])
        lines.append(" ".join([name] + [f"{value:.6g}" for value in values]))
    return "\n".join(lines) + "\n"


def read_params(text):
    """Parameter file back into a dict of value lists."""
    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, *values = line.split()
        if not values:
            raise ParameterError(f"line {number}: {name} has no value")
        if name in params:
            raise ParameterError(f"line {number}: {name} given twice")
        numbers = [float(value) for value in values]
        if not all(math.isfinite(value) for value in numbers):
            raise ParameterError(f"line {number}: {name} holds a value that is not finite")
        params[name] = numbers
    return params


def corner_heading(header_path):
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    process = os.environ.get("SIGNOFF_PROCESS", "?")
    vdd = os.environ.get("SIGNOFF_VDD", "?")
    temp = os.environ.get("SIGNOFF_TEMP", "?")
    mismatch = "_mismatch" in header_path.read_text()
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    return [f"Corner {corner}: process {process}, {vdd} V, {temp} C.",
            f"Mismatch {'on, seed ' + seed if mismatch else 'off'}."]


def run_deck(name, work):
    deck = DECKS / f"{name}.sp"
    if not deck.is_file():
        raise ParameterError(f"no deck {deck}")
    output = work / f"{name}.out"
    log = work / f"{name}.log"
    for stale in (output, log):
        if stale.exists():
            stale.unlink()
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, env=env,
                                capture_output=True, text=True)
    except OSError as error:
        raise ParameterError(f"{name}: ngspice did not start ({error})") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ParameterError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    errors = failures(result.stdout + "\n" + result.stderr)
    if errors:
        raise ParameterError(f"{name}: {errors[0]} (see {log})")
    if not output.is_file():
        raise ParameterError(f"{name}: ngspice wrote no {output.name}, see {log}")
    return parse_results(output.read_text(), output.name)


def inputs(work):
    """The header, the netlist and the kit's ngspice settings, or the reason they are missing."""
    paths = {}
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(variable)
        if not value:
            raise ParameterError(f"{variable} is not set")
        path = pathlib.Path(value)
        if not path.is_file():
            raise ParameterError(f"{variable} names {path}, which does not exist")
        paths[variable] = path
    places = [pathlib.Path(os.environ["SPICE_USERINIT_DIR"])] if os.environ.get("SPICE_USERINIT_DIR") else []
    places += [work, pathlib.Path.home()]
    if not any((place / ".spiceinit").is_file() for place in places):
        raise ParameterError("no .spiceinit loads the kit's OSDI models (SPICE_USERINIT_DIR, the work folder or home)")
    return paths


def figures(params, results):
    middle = GRID_V.index(MID)
    return [
        ("r_on_mid_ohm", params["r_on"][middle]),
        ("a0_mid_db", 20 * math.log10(params["a0"][middle])),
        ("f_unity_min_mhz", min(params["f_unity"]) / 1e6),
        ("trim_lsb_mv", params["trim_bit"][0] * 1e3),
        ("v_held_mid_mv", params["v_held"][middle] * 1e3),
        ("ibias_ua", min(scalar(results, deck, "ibias") for deck in BIASED) * 1e6),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulate the blocks and write the model's parameter file")
    parser.add_argument("--dir", type=pathlib.Path, help="work folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        work = args.dir or (pathlib.Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
        if work is None:
            raise ParameterError("no work folder: give --dir or set SIGNOFF_DIR")
        work = work.resolve()
        work.mkdir(parents=True, exist_ok=True)
        paths = inputs(work)
        target = work / "model.params"
        if target.exists():
            target.unlink()

        # Run the decks one at a time
        results = {}
        for name in ORDER:
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            print(f"model_params: running {name}", flush=True)
            results[name] = run_deck(name, work)
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            spent = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
            print(f"model_params: {name} done, {spent:.1f} s of CPU", flush=True)

        params = collect(results)
        text = format_params(params, corner_heading(paths["SIGNOFF_HEADER"]))
        if read_params(text) != {name: [float(f"{v:.6g}") for v in values] for name, values in params.items()}:
            raise ParameterError("the parameter file does not read back")
        target.write_text(text)
    except ParameterError as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model_params: wrote {target}, {usage.ru_utime + usage.ru_stime:.1f} s of CPU in all", flush=True)
    for name, value in figures(params, results):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
