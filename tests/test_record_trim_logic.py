"""Tests of tools/record_trim_logic.py on signoff's printed lines (tests/cases/trim_*sim*.txt):
known answers, the comparison in both orders, and refusals of missing or garbled input."""
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "record_trim_logic.py"

spec = importlib.util.spec_from_file_location("record_trim_logic", SCRIPT)
record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record)
RecordError = record.RecordError


def _case(name):
    return (CASES / name).read_text()


def test_reads_known_figures():
    logic = record.read_figures(_case("trim_logic_sim.txt"), "trim_logic")
    trim = record.read_figures(_case("trim_sim.txt"), "trim")
    r = record.results(logic, trim)
    assert r == {"code": 14, "done": 1, "trim_fail": 0, "bench_code": 14, "bench_fail": 0,
                 "done_us": pytest.approx(82.751)}
    assert trim["src_err_pct"] == pytest.approx(-1.4605)


def test_other_bench_line_is_not_taken():
    with pytest.raises(RecordError, match="0 lines for bench trim "):
        record.read_figures(_case("trim_logic_sim.txt"), "trim")


def test_faulted_run_has_no_figures():
    with pytest.raises(RecordError, match="not a figure"):
        record.read_figures(_case("trim_logic_sim_fault.txt"), "trim_logic")


@pytest.mark.parametrize("text, match", [
    ("trim_logic typical: code=14, done=1\ntrim_logic typical: code=14, done=1\n", "2 lines"),
    ("trim_logic typical: code=1x4, done=1\n", "not a number"),
    ("", "0 lines"),
])
def test_garbled_output_fails(text, match):
    with pytest.raises(RecordError, match=match):
        record.read_figures(text, "trim_logic")


def _logic(**change):
    figures = {"code": 14.0, "done": 1.0, "trim_fail": 0.0, "done_us": 82.751}
    figures.update(change)
    return {k: v for k, v in figures.items() if v is not None}


@pytest.mark.parametrize("change, match", [
    ({"done": 0.0}, "DONE did not rise"),
    ({"done": None}, "no done"),
    ({"code": None}, "no code"),
    ({"code": 14.5}, "no integer"),
    ({"code": 32.0}, "no integer"),
    ({"trim_fail": 2.0}, "no integer"),
    ({"done_us": None}, "done_us"),
])
def test_incomplete_logic_run_fails(change, match):
    with pytest.raises(RecordError, match=match):
        record.results(_logic(**change), {"code": 14.0, "fail": 0.0})


def test_verdict_both_orders():
    assert record.verdict(14, 14) == "The two codes agree."
    assert record.verdict(15, 13) == "The logic's code is 2 steps above the trim bench's."
    assert record.verdict(13, 15) == "The logic's code is 2 steps below the trim bench's."
    assert record.verdict(13, 14) == "The logic's code is 1 step below the trim bench's."


def test_render_table():
    r = record.results(_logic(code=13.0), {"code": 14.0, "fail": 0.0})
    text = record.render(r, "abc1234", False, "2026-01-01")
    assert "| gd_trim_ctrl through d_cosim | 13 | 1 (at 82.8 us) | 0 |" in text
    assert "| trim bench | 14 | | 0 |" in text
    assert "1 step below" in text
    assert "commit abc1234," in text
    assert "reset, TEST raised, the 20 mA load applied, the search" in text
    assert "local changes" in record.render(r, "abc1234", True, "2026-01-01")


def test_script_refuses_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.txt"),
                           str(CASES / "trim_sim.txt"), str(tmp_path / "out.md")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "FAILED" in done.stderr
    assert not (tmp_path / "out.md").exists()
