# Finger merging of extracted netlists

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import merge_fingers  # noqa: E402

FINGERS = [
    "* amp, extracted by Magic",
    ".subckt amp d g s b",
    "X0 d g s b sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0",
    "X1 s g d b sg13_lv_pmos ad=0.38p pd=2.38u as=0.2p ps=1.5u w=2u l=0.5u pre_layout=0",
    "X2 d g2 s b sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.5u pre_layout=0",
    "Cw0 d s 1e-15",
    "X4 d s cap_cmim l=10u w=10u",
    ".ends amp",
]


def parameters(line):
    return dict(item.split("=") for item in line.split()[6:])


def test_fingers_of_both_orientations_merge_with_summed_junctions():
    merged = merge_fingers.merge(FINGERS)
    devices = [line for line in merged if line.startswith("X") and "mos" in line]
    assert len(devices) == 2
    first = parameters(devices[0])
    assert devices[0].split()[:6] == ["X0", "d", "g", "s", "b", "sg13_lv_pmos"]
    assert first["ng"] == "2"
    assert float(first["w"].rstrip("u")) == pytest.approx(4.0)
    # X1 has its drain on s: its as belongs to node d
    assert float(first["ad"].rstrip("p")) == pytest.approx(0.38 + 0.2)
    assert float(first["as"].rstrip("p")) == pytest.approx(0.68 + 0.38)
    assert float(first["pd"].rstrip("u")) == pytest.approx(2.38 + 1.5)


def test_other_gate_stays_apart():
    merged = merge_fingers.merge(FINGERS)
    assert any(line.startswith("X2 d g2 s b") and "w=1u" in line for line in merged)


@pytest.mark.parametrize("finger, differ", [
    ("X3 d g s b sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.5u pre_layout=0", "w"),
    ("X3 s g d b sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=0.3u pre_layout=0", "l"),
    ("X3 d g s b sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=0.5u pre_layout=1", "pre_layout"),
])
def test_parallel_fingers_that_differ_are_refused(finger, differ):
    # A finger of another width among equal ones, in either order, must not be averaged in
    for lines in (FINGERS[:3] + [finger], FINGERS[:2] + [finger] + FINGERS[2:3]):
        with pytest.raises(merge_fingers.NetlistError, match=f"differs in {differ}"):
            merge_fingers.merge(lines)


def test_dummies_of_two_sizes_on_one_rail_merge_by_size():
    dummies = [
        "X0 vss vss vss vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=10u l=1u pre_layout=0",
        "X1 vss vss vss vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.5u pre_layout=0",
        "X2 vss vss vss vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=10u l=1u pre_layout=0",
        "X3 vss vss vss vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.5u pre_layout=0",
    ]
    merged = merge_fingers.merge(dummies)
    assert len(merged) == 2
    assert "w=20u l=1u ng=2" in merged[0]
    assert "w=8u l=0.5u ng=2" in merged[1]


def test_capacitors_and_order_are_kept():
    merged = merge_fingers.merge(FINGERS)
    assert merged[0] == FINGERS[0] and merged[-1] == ".ends amp"
    assert "Cw0 d s 1e-15" in merged and "X4 d s cap_cmim l=10u w=10u" in merged


@pytest.mark.parametrize("line", [
    "X0 d g s b sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u",
    "X0 d g s b sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u ng=2",
    "X0 d g s b sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2x l=0.5u",
    "X0 d g s b sg13_lv_nmos ad pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u",
])
def test_garbled_finger_fails(line):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([line])


def test_cli_refuses_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
