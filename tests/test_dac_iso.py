"""Tests of the blk_dac_iso deck's figures, run on stand-ins of gd_dac, gd_cmp and gd_bias."""
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "blk_dac_iso.sp"
STUB = ROOT / "tests" / "cases" / "dac_iso_stub.sp"


def _run(tmp_path, early=0.0, src=(0.0, 0.0), snk=(0.0, 0.0), iu=100e-6, deck_edit=None):
    text = DECK.read_text()
    for cell in ("gd_bias", "gd_cmp"):
        assert f".include cells/{cell}.sp" in text
        text = text.replace(f".include cells/{cell}.sp\n", "")
    assert ".include cells/gd_dac.sp" in text
    params = (f".param vdd=3.3 iu={iu} early={early} src_first={src[0]} "
              f"src_second={src[1]} snk_first={snk[0]} snk_second={snk[1]}\n"
              f".include {STUB}")
    text = text.replace(".include cells/gd_dac.sp", params)
    if deck_edit:
        text = deck_edit(text)
    (tmp_path / "run.sp").write_text(text)
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=120)
    out = {}
    for line in r.stdout.splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return r, out


def _failed(r, out, name):
    log = r.stdout + r.stderr
    return (r.returncode != 0 or "Error" in log or "error" in log
            or name not in out or not math.isfinite(out[name]))


def test_signed_worst_dip_first(tmp_path):
    r, out = _run(tmp_path, src=(-0.03, 0.01), snk=(0.02, -0.005))
    assert not _failed(r, out, "src_dev_pct"), r.stdout + r.stderr
    assert out["src_dev_pct"] == pytest.approx(-3.0, abs=0.01)
    assert out["snk_dev_pct"] == pytest.approx(2.0, abs=0.01)
    assert out["pre_src_ua"] == pytest.approx(100.0, rel=1e-4)


def test_signed_worst_later_and_other_sign(tmp_path):
    r, out = _run(tmp_path, src=(0.015, -0.025), snk=(-0.004, -0.012))
    assert not _failed(r, out, "src_dev_pct"), r.stdout + r.stderr
    assert out["src_dev_pct"] == pytest.approx(-2.5, abs=0.01)
    assert out["snk_dev_pct"] == pytest.approx(-1.2, abs=0.01)


def test_peak_above_a_smaller_dip(tmp_path):
    r, out = _run(tmp_path, src=(0.025, -0.015), snk=(0.012, -0.004))
    assert not _failed(r, out, "src_dev_pct"), r.stdout + r.stderr
    assert out["src_dev_pct"] == pytest.approx(2.5, abs=0.01)
    assert out["snk_dev_pct"] == pytest.approx(1.2, abs=0.01)


def test_before_the_first_step_is_left_out(tmp_path):
    r, out = _run(tmp_path, early=0.08, src=(0.01, 0.0), snk=(-0.01, 0.0))
    assert not _failed(r, out, "src_dev_pct"), r.stdout + r.stderr
    assert out["src_dev_pct"] == pytest.approx(1.0, abs=0.01)
    assert out["snk_dev_pct"] == pytest.approx(-1.0, abs=0.01)


def test_steps_settle_within_the_run():
    params = dict(re.findall(r"(\w+)=([0-9.]+)u", DECK.read_text().split("\n.param srca")[1]
                             .splitlines()[0]))
    t1, t2, tend = (float(params[k]) for k in ("t1", "t2", "tend"))
    assert t2 - t1 >= 5 and tend - t2 >= 5


def test_open_output_fails(tmp_path):
    r, out = _run(tmp_path, iu=0)
    assert _failed(r, out, "src_dev_pct")


def test_run_ending_before_the_step_fails(tmp_path):
    r, out = _run(tmp_path, deck_edit=lambda t: t.replace("tend=13u", "tend=0.8u"))
    assert _failed(r, out, "src_dev_pct")
