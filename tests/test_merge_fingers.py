"""Tests of tools/merge_fingers.py."""
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "merge_fingers.py"

spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)


def _devices(text):
    """{name: (nets, model, params)} of the X lines."""
    out = {}
    for line in merge.logical_lines(text):
        if line.startswith("X"):
            name, nets, model, params = merge.parse_instance(line)
            out[name] = (nets, model, {k: merge.spice_number(v) if k != "pre_layout" else v
                                       for k, v in params.items()})
    return out


@pytest.fixture(scope="module")
def merged():
    return merge.merge_netlist((CASES / "merge_fingers.spice").read_text())


def test_parallel_fingers_summed(merged):
    devices = _devices(merged)
    nets, model, params = devices["X0"]
    assert model == "sg13_hv_pmos"
    assert nets == ["OUT", "GP", "VDD", "VDD"]
    assert params["w"] == pytest.approx(12e-6, rel=1e-9)
    assert params["l"] == pytest.approx(0.5e-6, rel=1e-9)
    assert params["ng"] == 3
    assert params["pre_layout"] == "0"


def test_reversed_finger_junctions_follow_its_nets(merged):
    # X1 has its drain on VDD: its as (0.5p, on OUT) adds to the drain area
    params = _devices(merged)["X0"][2]
    assert params["ad"] == pytest.approx(0.76e-12 + 0.5e-12 + 0.76e-12, rel=1e-9)
    assert params["as"] == pytest.approx(1.36e-12 + 0.76e-12 + 0.76e-12, rel=1e-9)
    assert params["pd"] == pytest.approx(4.38e-6 + 3e-6 + 4.38e-6, rel=1e-9)
    assert params["ps"] == pytest.approx(8.68e-6 + 4.38e-6 + 4.38e-6, rel=1e-9)


def test_other_length_and_other_net_kept_apart(merged):
    devices = _devices(merged)
    assert devices["X3"][2]["l"] == pytest.approx(1e-6)
    assert devices["X3"][2]["w"] == pytest.approx(4e-6)
    assert devices["X4"][0] == ["RDS", "GP", "VDD", "VDD"]
    assert devices["X4"][2]["w"] == pytest.approx(4e-6)
    assert devices["X6"][0] == ["RDS", "OUT", "VSS", "VSS"]


def test_shorted_dummy_dropped_and_others_kept(merged):
    devices = _devices(merged)
    assert "X5" not in devices
    assert set(devices) == {"X0", "X3", "X4", "X6", "X7"}
    assert devices["X7"][1] == "cap_cmim"


def test_capacitors_kept(merged):
    caps = [line.split() for line in merged.splitlines() if line.startswith("C")]
    assert [c[:3] for c in caps] == [["Cw0", "OUT", "GP"], ["Cw1", "OUT", "VSS"],
                                     ["Cw2", "RDS", "VSS"]]
    assert sum(merge.spice_number(c[3]) for c in caps) == pytest.approx(4.25e-15)


def test_tie_orientation_independent_of_order():
    text = (".subckt t A B G V\n"
            "X0 A G B V sg13_hv_nmos w=2u l=1u ad=1p as=2p\n"
            "X1 B G A V sg13_hv_nmos w=2u l=1u ad=1p as=2p\n.ends t\n")
    swapped = (".subckt t A B G V\n"
               "X1 B G A V sg13_hv_nmos w=2u l=1u ad=1p as=2p\n"
               "X0 A G B V sg13_hv_nmos w=2u l=1u ad=1p as=2p\n.ends t\n")
    for netlist in (text, swapped):
        (nets, _, params), = _devices(merge.merge_netlist(netlist)).values()
        assert nets == ["A", "G", "B", "V"]
        assert params["w"] == pytest.approx(4e-6)
        assert params["ad"] == pytest.approx(3e-12)
        assert params["as"] == pytest.approx(3e-12)


def test_command_line(tmp_path):
    out = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "merge_fingers.spice"),
                             str(out)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == merge.merge_netlist((CASES / "merge_fingers.spice").read_text())


@pytest.mark.parametrize("case", ["merge_no_subckt.spice", "merge_three_nets.spice",
                                  "merge_bad_width.spice", "merge_no_ends.spice",
                                  "merge_missing.spice"])
def test_missing_or_garbled_input_fails(tmp_path, case):
    out = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), str(out)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert not out.exists()
