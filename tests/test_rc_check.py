# Configuration copies of the wire resistance check

import pathlib
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import rc_check  # noqa: E402


def cell(text, name):
    return next(entry for entry in tomllib.loads(text)["cell"] if entry["name"] == name)


# Set one parasitics key in the amplifier's table of each configuration
@pytest.mark.parametrize("config", ["signoff/amp.toml", "signoff/muxsampler.toml"])
def test_amp_cell_takes_the_rc_netlist(config):
    original = (ROOT / config).read_text()
    text = rc_check.with_cell_key(original, "amp", "extracted", rc_check.RC_NETLIST)
    amp = cell(text, "amp")
    assert amp["extracted"] == rc_check.RC_NETLIST
    assert "parasitics" not in amp

    # Leave every other cell and bench as it was
    before, after = tomllib.loads(original), tomllib.loads(text)
    assert [c for c in before["cell"] if c["name"] != "amp"] == [c for c in after["cell"] if c["name"] != "amp"]
    assert before["bench"] == after["bench"]


# Replace an existing key rather than add a second one
def test_extracted_key_is_replaced():
    text = '[[cell]]\nname = "bootswitch"\nlayout = "b.gds"\n\n[[cell]]\n# drawn\nname = "amp"\nextracted = "old.spice"\n'
    text = rc_check.with_cell_key(text, "amp", "parasitics", "rc")
    assert cell(text, "amp") == {"name": "amp", "parasitics": "rc"}
    assert cell(text, "bootswitch") == {"name": "bootswitch", "layout": "b.gds"}
    with pytest.raises(rc_check.CheckError):
        rc_check.with_cell_key(text, "comparator", "parasitics", "rc")


# Add the offset deck once
def test_offset_bench_is_added_once():
    text = rc_check.with_bench((ROOT / "signoff/amp.toml").read_text(), rc_check.OFFSET_BENCH, rc_check.OFFSET_DECK)
    assert rc_check.with_bench(text, rc_check.OFFSET_BENCH, rc_check.OFFSET_DECK) == text
    decks = [bench["deck"] for bench in tomllib.loads(text)["bench"]]
    assert decks.count(rc_check.OFFSET_DECK) == 1
    assert (ROOT / rc_check.OFFSET_DECK).is_file()
