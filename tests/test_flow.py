"""Tests of the flow bench's report reading (benches/flow.py) on report lines of the stock
flow and OpenSTA, and of its run with stand-ins for make and sta. Worst picks are checked
in both orders; missing or garbled reports must fail."""
import importlib.util
import os
import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

_spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)


# route metrics

def test_route_known_answer():
    # the antenna check after the last repair (2) counts, not the one before it (4)
    assert flow.route_violations(CASES / "flow_route.json") == {"drc": 3, "antenna_nets": 2}


def test_route_clean():
    assert flow.route_violations(CASES / "flow_route_clean.json") == {"drc": 0, "antenna_nets": 0}


@pytest.mark.parametrize("name", ["flow_route_nodrc.json", "flow_route_text.json",
                                  "flow_route_cut.json", "flow_route_missing.json"])
def test_route_bad(name):
    with pytest.raises(flow.FlowError):
        flow.route_violations(CASES / name)


# final report

def test_final_known_answer():
    counts = flow.final_violations(CASES / "flow_finish.rpt")
    assert counts == {"max_slew": 1, "max_cap": 2, "max_fanout": 4}


def test_final_clean():
    assert sum(flow.final_violations(CASES / "flow_finish_clean.rpt").values()) == 0


@pytest.mark.parametrize("name", ["flow_finish_nofanout.rpt", "flow_finish_garbled.rpt",
                                  "flow_finish_missing.rpt"])
def test_final_bad(name):
    with pytest.raises(flow.FlowError):
        flow.final_violations(CASES / name)


def test_final_twice(tmp_path):
    text = (CASES / "flow_finish.rpt").read_text()
    (tmp_path / "twice.rpt").write_text(text + text)
    with pytest.raises(flow.FlowError):
        flow.final_violations(tmp_path / "twice.rpt")


# slack

def test_slack_hold_worse():
    assert flow.worst_slack((CASES / "flow_sta_hold.log").read_text()) == pytest.approx(0.1004)


def test_slack_setup_worse():
    assert flow.worst_slack((CASES / "flow_sta_setup.log").read_text()) == pytest.approx(-0.2150)


@pytest.mark.parametrize("name", ["flow_sta_inf.log", "flow_sta_nomin.log",
                                  "flow_sta_garbled.log"])
def test_slack_bad(name):
    with pytest.raises(flow.FlowError):
        flow.worst_slack((CASES / name).read_text())


def test_slack_twice():
    text = (CASES / "flow_sta_hold.log").read_text()
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text + text)


def test_sta_script_one_corner():
    script = flow.sta_script("fast", Path("/results"), Path("/flow"))
    lines = script.splitlines()
    assert [line for line in lines if line.startswith("read_liberty")] == [
        "read_liberty /flow/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"]
    after_sdc = lines[lines.index(f"read_sdc {flow.SDC}"):]
    assert "set_timing_derate -early 0.95" in after_sdc
    assert "set_timing_derate -late 1.05" in after_sdc
    assert "read_spef /results/6_final.spef" in lines


# the whole script with stand-ins for make and sta

FAKE_MAKE = """#!{python}
import shutil, sys
from pathlib import Path
if "{mode}" == "fail":
    sys.exit(2)
work = Path([a for a in sys.argv if a.startswith("WORK_HOME=")][0].split("=", 1)[1])
tail = Path("ihp-sg13g2/gd_trim_ctrl/base")
for folder in ("results", "logs", "reports"):
    (work / folder / tail).mkdir(parents=True)
if "{mode}" == "noreport":
    sys.exit(0)
(work / "results" / tail / "6_final.v").write_text("")
(work / "results" / tail / "6_final.spef").write_text("")
shutil.copy("{cases}/flow_route.json", work / "logs" / tail / "5_2_route.json")
shutil.copy("{cases}/flow_finish.rpt", work / "reports" / tail / "6_finish.rpt")
"""

# slow 0.3123 (hold), fast -0.2150 (setup): a swap of the corners shows
FAKE_STA = """#!/bin/sh
script="$4"
if grep -q slow_1p08V "$script"; then cat {cases}/flow_sta_hold.log | sed 's/0.1004/0.3123/'
else cat {cases}/flow_sta_setup.log; fi
"""


def _run(tmp_path, mode):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for name, text in (("make", FAKE_MAKE), ("sta", FAKE_STA)):
        path = bin_dir / name
        path.write_text(text.format(python=sys.executable, mode=mode, cases=CASES))
        path.chmod(path.stat().st_mode | stat.S_IXUSR)
    work = tmp_path / "work"
    work.mkdir()
    env = dict(os.environ, SIGNOFF_DIR=str(work), FLOW_HOME="/flow",
               PATH=f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py")], env=env,
                          capture_output=True, text=True, cwd=ROOT)


def test_script_figures(tmp_path):
    done = _run(tmp_path, "good")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [
        "violations = 12", "slack_slow_ns = 0.3123", "slack_fast_ns = -0.2150"]


@pytest.mark.parametrize("mode", ["fail", "noreport"])
def test_script_fails(tmp_path, mode):
    done = _run(tmp_path, mode)
    assert done.returncode == 1
    assert "=" not in done.stdout
