# Model parameter file tests

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import model_params  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model_params"
NAMES = ["grid_v", "r_pad", "c_pad", "c_in", "r_on", "c_a", "c_s", "c_sa", "c_x", "c_inn", "c_ls",
         "r_bp", "a0", "f_unity", "phase_margin", "slew_up", "slew_down", "v_os", "trim_bit",
         "v_held", "cmp_offset", "cmp_kick", "cmp_delay", "psr_freq", "psr_gain"]
TABLES = ["grid_v", "c_pad", "c_in", "r_on", "a0", "f_unity", "phase_margin", "v_held",
          "psr_freq", "psr_gain"]


def case_texts():
    return {deck: (CASES / f"{deck}.out").read_text() for deck in model_params.ORDER}


def parsed(texts):
    return {deck: model_params.parse_results(text, f"{deck}.out") for deck, text in texts.items()}


def spoiled(deck, old, new):
    texts = case_texts()
    assert old in texts[deck]
    texts[deck] = texts[deck].replace(old, new)
    return texts


# Write the whole file from the canned results and read it back
def test_canned_results_give_every_parameter(tmp_path):
    params = model_params.collect(parsed(case_texts()))
    text = model_params.format_params(params, ["Corner tt: process tt, 1.2 V, 27 C."])
    path = tmp_path / "model.params"
    path.write_text(text)
    back = model_params.read_params(path.read_text())

    assert list(back) == NAMES
    for name in TABLES:
        assert len(back[name]) == 5, name
    assert len(back["trim_bit"]) == 7
    for name in set(NAMES) - set(TABLES) - {"trim_bit"}:
        assert len(back[name]) == 1, name
    assert back["grid_v"] == [0.3, 0.45, 0.6, 0.75, 0.9]
    assert back["psr_freq"] == [0.1e6, 0.5e6, 1.09375e6, 2e6, 5e6]
    assert back["r_on"] == [43, 46, 49, 52, 55]
    assert back["trim_bit"][0] == pytest.approx(0.32e-3)
    assert back["c_inn"] == [pytest.approx(2.2e-14)]
    assert back["c_sa"] == [pytest.approx(8.7e-14 - 2.2e-14)]
    assert all(line.startswith("#") or not line or line.split()[0] in NAMES for line in text.splitlines())


# Refuse an empty, nan, infinite or garbled value
@pytest.mark.parametrize("deck, old, new", [
    ("caps", "c_in@0.6 = 1.16E-12", "c_in@0.6 = "),
    ("caps", "c_in@0.6 = 1.16E-12", "c_in@0.6 = nan"),
    ("switch", "r_on@0.9 = 55", "r_on@0.9 = inf"),
    ("loop", "a0@0.45 = 3700", "a0@0.45 = -nan"),
    ("strobe", "cmp_kick = -8.6E-05", "cmp_kick = -8.6E-05 V"),
    ("held", "slew_up = 5E+07", "slew_up 5E+07"),
])
def test_bad_value_fails(deck, old, new):
    with pytest.raises(model_params.ParameterError):
        model_params.collect(parsed(spoiled(deck, old, new)))


# Refuse a missing value, table entry or bias current, an off-grid level or an unbiased run
@pytest.mark.parametrize("deck, old, new", [
    ("comparator", "cmp_offset = 5E-06\n", ""),
    ("switch", "r_on@0.75 = 52\n", ""),
    ("trim", "trim_bit@6 = 0.0204\n", ""),
    ("held", "v_held@0.9 = 0.0044", "v_held@0.95 = 0.0044"),
    ("loop", "psr_freq@2e6 = 2E+06", "psr_freq@2e6 = 2.5E+06"),
    ("caps", "c_s = 1E-12", "c_s = -1E-12"),
    ("held", "ibias = 1.02E-05", "ibias = 3E-09"),
    ("strobe", "ibias = 1.02E-05\n", ""),
])
def test_missing_value_fails(deck, old, new):
    with pytest.raises(model_params.ParameterError):
        model_params.collect(parsed(spoiled(deck, old, new)))


def test_missing_deck_fails():
    results = parsed(case_texts())
    del results["strobe"]
    with pytest.raises(model_params.ParameterError):
        model_params.collect(results)


def test_value_given_twice_fails():
    text = case_texts()["caps"] + "r_pad = 200\n"
    with pytest.raises(model_params.ParameterError):
        model_params.parse_results(text, "caps.out")


# Read ngspice failures from a log, but not the warnings of a stepping that recovered
def test_failures_in_log():
    log = "\n".join([
        "Warning: Dynamic gmin stepping failed",
        "Note: Starting source stepping",
        " meas tran t_low when v(out)=0.66 cross=1 from=5.48e-07 failed!",
        "Error: The operating point could not be simulated successfully.",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-07, timestep = 1e-21: trouble with node xdut.x",
    ])
    found = model_params.failures(log)
    assert len(found) == 3
    assert not model_params.failures("Warning: Dynamic gmin stepping failed\nNote: Source stepping completed")


def test_parameter_file_with_nan_fails_to_read():
    with pytest.raises(model_params.ParameterError):
        model_params.read_params("# comment\nr_pad 199\nc_s nan\n")


# Fail with a message when the header or the netlist is missing
def test_script_without_header_fails(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)}
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "model_params.py"), "--dir", str(tmp_path)],
                            env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
    assert not (tmp_path / "model.params").exists()
