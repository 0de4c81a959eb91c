"""Tests of the logic bench's reading of the Icarus output (benches/logic.py), without
Icarus: known counts, garbled, missing and disagreeing output, and a failed compile."""
import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)


def _text(name):
    return (CASES / name).read_text()


# known answers

def test_count_zero():
    assert logic.read_count(_text("logic_pass.log"), "failures", "FAIL ") == 0


def test_count_three():
    assert logic.read_count(_text("logic_three_failures.log"), "failures", "FAIL ") == 3


def test_reset_count_two():
    assert logic.read_count(_text("reset_two_unknowns.log"), "reset_unknowns", "UNKNOWN ") == 2


def test_names_kept_apart():
    text = _text("reset_two_unknowns.log")
    with pytest.raises(logic.LogicError):
        logic.read_count(text, "failures", "FAIL ")


# bad output must fail

@pytest.mark.parametrize("case, name, prefix", [
    ("logic_garbled.log", "failures", "FAIL "),
    ("logic_empty_count.log", "failures", "FAIL "),
    ("logic_missing.log", "failures", "FAIL "),
    ("logic_count_short.log", "failures", "FAIL "),
    ("logic_twice.log", "failures", "FAIL "),
    ("reset_negative.log", "reset_unknowns", "UNKNOWN "),
])
def test_bad_output(case, name, prefix):
    with pytest.raises(logic.LogicError):
        logic.read_count(_text(case), name, prefix)


def test_empty_output():
    with pytest.raises(logic.LogicError):
        logic.read_count("", "failures", "FAIL ")


# failed tools must fail

def _fake_run(rc, write_image):
    def fake(cmd, cwd, stdout, stderr):
        stdout.write("failures = 0\n")
        if write_image and cmd[0] == "iverilog":
            (Path(cwd) / cmd[cmd.index("-o") + 1]).write_text("")
        return subprocess.CompletedProcess(cmd, rc)
    return fake


def test_compile_error(tmp_path, monkeypatch):
    monkeypatch.setattr(logic.subprocess, "run", _fake_run(1, True))
    with pytest.raises(logic.LogicError, match="exit status 1"):
        logic.run_bench(tmp_path, "failures", "tb_gd_trim_ctrl",
                        ("rtl/tb_gd_trim_ctrl.sv",), "FAIL ")


def test_no_image(tmp_path, monkeypatch):
    monkeypatch.setattr(logic.subprocess, "run", _fake_run(0, False))
    with pytest.raises(logic.LogicError, match="wrote no"):
        logic.run_bench(tmp_path, "failures", "tb_gd_trim_ctrl",
                        ("rtl/tb_gd_trim_ctrl.sv",), "FAIL ")


def test_missing_source(tmp_path, monkeypatch):
    monkeypatch.setattr(logic.subprocess, "run", _fake_run(0, True))
    with pytest.raises(logic.LogicError, match="no such file"):
        logic.run_bench(tmp_path, "failures", "tb_gd_trim_ctrl", ("rtl/absent.sv",), "FAIL ")


def test_runs_both_tools(tmp_path, monkeypatch):
    seen = []

    def fake(cmd, cwd, stdout, stderr):
        seen.append(cmd[0])
        return _fake_run(0, True)(cmd, cwd, stdout, stderr)

    monkeypatch.setattr(logic.subprocess, "run", fake)
    assert logic.run_bench(tmp_path, "failures", "tb_gd_trim_ctrl",
                           ("rtl/tb_gd_trim_ctrl.sv",), "FAIL ") == 0
    assert seen == ["iverilog", "vvp"]


def test_no_workdir():
    with pytest.raises(logic.LogicError):
        logic.main(env={})
