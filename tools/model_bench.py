#!/usr/bin/env python3
"""Model and agreement benches"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import gen_benches
import spectrum

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL_SOURCES = ["rtl/control.sv", "model/muxsampler.sv"]
DRAWN = ["bootswitch", "sampcap", "amp"]

# Typical parameters for the logic bench, written by tools/model_params.py
TYPICAL_PARAMS = ROOT / "tests" / "cases" / "model" / "tt.params"

# Tolerance of the transistor record. The spurs compared lie near -90 dBc, where the
# channel benches' 3e-4 and even 1e-4 still move the record (doc/convergence.md).
AGREEMENT_RELTOL = "3e-5"

# The sfdr bench's clock rises first at 6010 ns and the model's at 50 ns; the model's record
# starts at the sfdr bench's first held sample
TIME_SHIFT_NS = gen_benches.FIRST_EDGE - 50.0
FIRST_SAMPLE_NS = gen_benches.sample_time(gen_benches.FIRST_TRACK + gen_benches.RECORD_SETTLE) - TIME_SHIFT_NS


class BenchError(RuntimeError):
    pass


def work_folder(path):
    folder = pathlib.Path(path or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model")
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def run(command, work, log_name, timeout):
    print(f"model_bench: {' '.join(str(part) for part in command)}", file=sys.stderr)
    with open(work / log_name, "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=timeout)
        log.write(result.stdout)
    if result.returncode != 0:
        print(result.stdout[-3000:], file=sys.stderr)
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {work / log_name}")
    return result.stdout


def figures_of(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def source_of_core(netlist_path):
    """'extracted' when every drawn block comes from its layout, else 'schematic'."""
    schematic = spectrum.schematic_cells(pathlib.Path(netlist_path).read_text(), DRAWN, ROOT / "netlist")
    return "schematic" if schematic else "extracted"


# Parameters from the block benches at the run's corner
def extract_parameters(work, params):
    if params:
        path = pathlib.Path(params).resolve()
        if not path.is_file():
            raise BenchError(f"no parameter file {path}")
        return path
    run([sys.executable, "tools/model_params.py", "--dir", str(work)], work, "model_params.log", 1800)
    path = work / "model.params"
    if not path.is_file():
        raise BenchError("tools/model_params.py wrote no model.params")
    return path


def compile_model(work, top, testbench, params):
    image = work / f"{top}.vvp"
    run(["iverilog", "-g2012", f'-P{top}.ParamFile="{params}"', "-o", str(image),
         *MODEL_SOURCES, testbench], work, f"{top}.compile.log", 300)
    return image


def model_record(work, image, name, points, signal_bin, extra=()):
    record = work / f"{name}.txt"
    output = run(["vvp", "-n", str(image), f"+points={points}", f"+bin={signal_bin}",
                  f"+record={record}", f"+time_shift={TIME_SHIFT_NS}", f"+first_sample={FIRST_SAMPLE_NS}",
                  f"+vdd={os.environ.get('SIGNOFF_VDD', '1.2')}", *extra], work, f"{name}.log", 1800)
    return figures_of(output), spectrum.read_record(record)


def model_sfdr(work, image, name, points, signal_bin):
    _, samples = model_record(work, image, name, points, signal_bin)
    value, signal, spur_bin = spectrum.sfdr(samples, points, signal_bin)
    print(f"model_bench: {name} {value:.2f} dB, tone {signal:.4f} V, largest spur in bin {spur_bin}",
          file=sys.stderr)
    return value


def model_bench(work, params):
    params = extract_parameters(work, params)
    image = compile_model(work, "record_tb", "model/tb/record_tb.sv", params)

    # Spectra of 64 and 1024 held samples
    sfdr_64 = model_sfdr(work, image, "record_64", 64, 31)
    sfdr_1024 = model_sfdr(work, image, "record_1024", 1024, 497)

    # Offset after calibration, input at vref
    figures, samples = model_record(work, image, "calibration", 8, 1, ["+calibrate", "+amplitude=0"])
    offset = sum(samples) / len(samples)
    for key in ("cal_cycles", "cal_clip"):
        if key not in figures:
            raise BenchError(f"calibration run printed no {key}")

    print(f"sfdr_1024_db = {sfdr_1024:.3f}")
    print(f"sfdr_64_db = {sfdr_64:.3f}")
    print(f"offset_mv = {offset * 1e3:.4f}")
    print(f"cal_cycles = {figures['cal_cycles']:.0f}")
    print(f"cal_clip = {figures['cal_clip']:.0f}")


# The transistor channel's sfdr record, with the cells of this run
def transistor_record(work):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the run's header and cells")
    deck_lines = (ROOT / "benches" / "sfdr.sp").read_text().splitlines()
    link = work / "control_cosim.vvp"
    if not link.exists():
        link.symlink_to(ROOT / "build" / "rtl" / "control_cosim.vvp")

    # Put the run's corner and cells ahead of the bench, and keep ngspice on one thread
    body = []
    for line in deck_lines[1:]:
        if line.startswith(".include netlist/"):
            line = f".include {ROOT / line.split()[1]}"
        line = line.replace('"$ROOT/build/rtl/control_cosim.vvp"', '"./control_cosim.vvp"')
        body.append(line)
        if line.strip() == ".control":
            body.append("set num_threads=1")
    deck = work / "transistor.sp"
    deck.write_text("\n".join([deck_lines[0], f".include {header}", f".option reltol={AGREEMENT_RELTOL}",
                               f".include {netlist}", *body]) + "\n")

    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True,
                            timeout=3600)
    (work / "transistor.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|error:", result.stdout, re.MULTILINE):
        raise BenchError(f"ngspice failed on the transistor record, see {work / 'transistor.log'}")
    return [value * 1e-9 for value in spectrum.read_record(work / "held.txt")]


def agreement_bench(work, params):
    params = extract_parameters(work, params)
    image = compile_model(work, "record_tb", "model/tb/record_tb.sv", params)
    model = model_sfdr(work, image, "record_64", 64, 31)

    samples = transistor_record(work)
    transistor, signal, spur_bin = spectrum.sfdr(samples, 64, 31)
    source = source_of_core(os.environ["SIGNOFF_NETLIST"])
    print(f"model_bench: {source} channel {transistor:.2f} dB, largest spur in bin {spur_bin}", file=sys.stderr)

    print(f"model_sfdr_db = {model:.3f}")
    print(f"{source}_sfdr_db = {transistor:.3f}")
    print(f"sfdr_delta_db = {abs(model - transistor):.3f}")


# The logic bench and reset test around the model
def logic_bench(work, params, tenths):
    params = pathlib.Path(params).resolve() if params else TYPICAL_PARAMS
    if not params.is_file():
        raise BenchError(f"no parameter file {params}")
    image = compile_model(work, "logic_tb", "rtl/tb/logic_tb.sv", params)
    output = run(["vvp", "-n", str(image), *(["+tenths"] if tenths else [])], work, "logic_tb.log", 7200)
    for line in output.splitlines():
        if line.startswith(("logic_tb:", "FAIL")):
            print(line, file=sys.stderr)
    figures = figures_of(output)
    for key in ("failures", "unknown_outputs"):
        if key not in figures:
            raise BenchError(f"logic_tb printed no {key}")
        print(f"{key} = {figures[key]:.0f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Benches of the channel's real-number model")
    parser.add_argument("bench", choices=["model", "agreement", "logic"])
    parser.add_argument("--dir", default=None, help="work folder (default $SIGNOFF_DIR)")
    parser.add_argument("--params", default=None, help="parameter file in place of the block benches")
    parser.add_argument("--tenths", action="store_true",
                        help="logic: sweep the raw offset in tenths of a search step")
    args = parser.parse_args(argv)
    work = work_folder(args.dir)
    try:
        if args.bench == "model":
            model_bench(work, args.params)
        elif args.bench == "agreement":
            agreement_bench(work, args.params)
        else:
            logic_bench(work, args.params, args.tenths)
    except (BenchError, spectrum.RecordError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
