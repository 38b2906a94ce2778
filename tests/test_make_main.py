# The main command on a clean tree

import pathlib
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_make_main_builds_every_drawn_block_it_simulates():
    # Take every file as missing, as in a fresh clone, and only print the commands
    result = subprocess.run(["make", "-n", "-B", "main"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    commands = result.stdout
    print(f"make -n -B main: {len(commands.splitlines())} commands")

    config = tomllib.loads((ROOT / "signoff" / "muxsampler.toml").read_text())
    needed = [cell[key] for cell in config.get("cell", []) for key in ("layout", "extracted") if key in cell]
    assert needed, "signoff/muxsampler.toml names no layout"
    for path in needed:
        print(f"make main: {path}")
        assert path in commands, f"make main does not build {path}"
    assert "signoff sim signoff/muxsampler.toml function --corner tt" in commands
