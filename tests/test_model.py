import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from meas.wave import MeasError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def blocks(**change):
    b = {"av_db": 85.0, "fu_100p_hz": 4.0e5, "fu_1n_hz": 3.0e5, "pm_1n_deg": 60.0,
         "pm_100p_deg": 85.0, "slew_vus": 1.0,
         "ratio_src_pct": 0.0, "ratio_snk_pct": 0.0,
         "pre_src_ua": 100.0, "pre_snk_ua": 100.0, "pre_src_t0_ua": 84.0,
         "pre_src_t31_ua": 115.0, "tau_dac_us": 1.0,
         "trip_src_12_ua": 101.2, "trip_src_7_ua": 100.7,
         "trip_snk_12_ua": 101.2, "trip_snk_7_ua": 100.7, "cmp_preload_ua": 100.0}
    b.update(change)
    return b


def test_parameters_known_answer():
    p = model.model_parameters(blocks(), 3.3)
    assert p["G_SRC"] == pytest.approx(10.0)
    assert p["TRIP_SRC"] == pytest.approx(0.0, abs=1e-9)
    assert p["IUNIT"] == pytest.approx(25e-6)
    assert p["TRIM_STEP"] == pytest.approx(0.01)
    assert p["N_SRC"] == pytest.approx(200.0)
    # output pole: f_u / tan(30 deg) at 1 nF
    assert p["GM_OUT"] == pytest.approx(2 * math.pi * 3.0e5 / math.tan(math.radians(30)) * 1e-9)


def test_parameters_sense_ratio_sign():
    # a replica reading 100 % high halves N, so the limit halves
    p = model.model_parameters(blocks(ratio_src_pct=100.0, ratio_snk_pct=-50.0), 3.3)
    assert p["N_SRC"] == pytest.approx(100.0)
    assert p["N_SNK"] == pytest.approx(400.0)


def test_parameters_trip_offset_sign():
    p = model.model_parameters(blocks(trip_snk_12_ua=102.2, trip_snk_7_ua=101.7), 3.3)
    assert p["G_SNK"] == pytest.approx(10.0)
    assert p["TRIP_SNK"] == pytest.approx(0.01)


def test_parameters_swapped_trips_fail():
    with pytest.raises(MeasError):
        model.model_parameters(blocks(trip_src_12_ua=100.7, trip_src_7_ua=101.2), 3.3)


def test_parameters_no_output_pole_fails():
    with pytest.raises(MeasError):
        model.model_parameters(blocks(pm_1n_deg=95.0), 3.3)


def test_comparison_worst_in_both_orders():
    errs, worst = model.comparison({"src": 21.0, "snk": 19.0}, {"src": 20.0, "snk": 20.0})
    assert errs["src"] == pytest.approx(5.0)
    assert worst == pytest.approx(5.0)
    errs, worst = model.comparison({"src": 20.2, "snk": 18.0}, {"src": 20.0, "snk": 20.0})
    assert worst == pytest.approx(-10.0)


def test_read_figures():
    text = "noise line\nslew_vus = 1.25\n gbw_mhz = 4.0e-1 \n"
    assert model.read_figures(text, ["slew_vus", "gbw_mhz"], "t") == {
        "slew_vus": 1.25, "gbw_mhz": 0.4}


@pytest.mark.parametrize("text", ["slew_vus = 1.2\n", "slew_vus = 1.2\ngbw_mhz = abc\n",
                                  "slew_vus = 1\nslew_vus = 2\ngbw_mhz = 1\n",
                                  "slew_vus = nan\ngbw_mhz = 1\n"])
def test_read_figures_missing_or_garbled(text):
    with pytest.raises(MeasError):
        model.read_figures(text, ["slew_vus", "gbw_mhz"], "t")


def test_block_deck_takes_the_run_netlist():
    text = model.block_deck(CASES / "model_block.sp", "/run/header.spice",
                            "/run/cells.spice", {"ipull": "7e-06"})
    lines = text.splitlines()
    assert lines[0] == "* blk_example: a block deck as the model bench reads it"
    assert ".include /run/header.spice" in lines
    assert ".include /run/cells.spice" in lines
    assert not any("cells/gd_" in ln for ln in lines)
    # the override follows the deck's own value, ahead of .end
    assert lines.index(".param ipull=7e-06") > lines.index(".param ipull=12u")
    assert lines[-1] == ".end"


def test_block_deck_without_end_fails():
    with pytest.raises(MeasError):
        model.block_deck(CASES / "model_block_noend.sp", "h", "n")


def test_params_svh():
    text = model.params_svh({"VDD": 3.3, "G_SRC": 10.5})
    assert text == "  .VDD(3.3),\n  .G_SRC(10.5)\n"
