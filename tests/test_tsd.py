"""Tests of benches/tsd.py without ngspice."""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from meas.wave import MeasError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
_spec = importlib.util.spec_from_file_location("tsd_bench", ROOT / "benches" / "tsd.py")
tsd = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tsd)

VDDD = 1.2


def _flag(t, t_fall=50e-9):
    return np.where(t < t_fall, VDDD, 0.0)


# follower recovery

def test_recovery_known_answer():
    # 0.25 V decaying with 1 us: inside 10 mV after ln(25) us = 3.219 us
    t = np.linspace(0, 20e-6, 20001)
    err = 0.25 * np.exp(-t / 1e-6)
    fig = tsd.recovery_figures(t, err, np.zeros_like(t), _flag(t), VDDD, short=False)
    assert fig["recovery_us"] == pytest.approx(np.log(25), abs=2e-3)


def test_recovery_sign_of_error():
    # the same error from below reads the same time
    t = np.linspace(0, 20e-6, 20001)
    err = -0.25 * np.exp(-t / 2e-6)
    fig = tsd.recovery_figures(t, err, np.zeros_like(t), _flag(t), VDDD, short=False)
    assert fig["recovery_us"] == pytest.approx(2 * np.log(25), abs=2e-3)


# recovery into the short

def _short_wave(peak_ma):
    """Ramp 0 -> peak at 1.5 us, straight back to 20 mA at 2.5 us, then flat to 6 us."""
    t = np.linspace(0, 6e-6, 6001)
    i = np.interp(t, [0, 1.5e-6, 2.5e-6, 6e-6], [0, peak_ma * 1e-3, 20e-3, 20e-3])
    return t, i


def test_short_known_answer():
    # 28 mA peak: back inside 24 mA at 1.5 + 0.5 x 1 us = 2.0 us
    t, i = _short_wave(28)
    fig = tsd.recovery_figures(t, np.zeros_like(t), i, _flag(t), VDDD, short=True)
    assert fig["recovery_short_us"] == pytest.approx(2.0, abs=2e-3)
    assert fig["recovery_peak_ma"] == pytest.approx(28, abs=0.01)
    assert fig["recovery_limit_ma"] == pytest.approx(20, abs=0.01)


def test_short_no_overshoot():
    # 22 mA peak never leaves the band once in: enters 16 mA at 1.5 x 16/22 us
    t, i = _short_wave(22)
    fig = tsd.recovery_figures(t, np.zeros_like(t), i, _flag(t), VDDD, short=True)
    assert fig["recovery_short_us"] == pytest.approx(1.5 * 16 / 22, abs=2e-3)


def test_short_sunk_current_fails():
    t, i = _short_wave(28)
    with pytest.raises(MeasError):
        tsd.recovery_figures(t, np.zeros_like(t), -i, _flag(t), VDDD, short=True)


def test_flag_must_start_high():
    t, i = _short_wave(28)
    with pytest.raises(MeasError):
        tsd.recovery_figures(t, np.zeros_like(t), i, np.zeros_like(t), VDDD, short=True)


def test_flag_must_end_low():
    t, i = _short_wave(28)
    with pytest.raises(MeasError):
        tsd.recovery_figures(t, np.zeros_like(t), i, np.full_like(t, VDDD), VDDD, short=True)


def test_garbled_wave_fails():
    t = np.linspace(0, 20e-6, 2001)
    err = 0.25 * np.exp(-t / 1e-6)
    err[100] = np.nan
    with pytest.raises(MeasError):
        tsd.recovery_figures(t, err, np.zeros_like(t), _flag(t), VDDD, short=False)


# off current

@pytest.mark.parametrize("a,b,want", [(0.6, -2.5, 2.5), (-2.5, 0.6, 2.5), (3.0, 1.0, 3.0),
                                      (1.0, 3.0, 3.0)])
def test_off_figure_picks_larger_magnitude(a, b, want):
    assert tsd.off_figure(a, b) == pytest.approx(want)


# generated decks

def test_deck_at_sets_temperature_and_absolute_includes(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("title\n.include benches/harness.sp\n.include cells/guepard_drive.sp\n"
                    "R1 a 0 1\n.end\n")
    text = tsd.deck_at(deck, "H.spice", "N.spice", 178.25, {"side": -1})
    lines = text.splitlines()
    assert lines[1] == ".include H.spice"
    assert lines[2] == ".temp 178.250"
    assert f".include {ROOT}/benches/harness.sp" in lines
    assert ".include cells/guepard_drive.sp" not in lines
    assert ".param side=-1" in lines
    assert lines[-1] == ".end"


def test_deck_without_end_fails(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("title\nR1 a 0 1\n")
    with pytest.raises(MeasError):
        tsd.deck_at(deck, "H.spice", "N.spice", 150.0)
