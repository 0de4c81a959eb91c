import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import model  # noqa: E402
import sweep  # noqa: E402
from meas.wave import MeasError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def cmp_blocks(side, g=10.0, scale=0.0, fixed=0.0, low=25.0, high=200.0):
    """Comparator trips (uA) of one half at the LIM 0 and LIM 7 preloads and both pulls."""
    b = {}
    for code, preload in ((0, low), (7, high)):
        for pull in (12.0, 7.0):
            tag = f"lim{code}_{pull:.0f}"
            b[f"cmp_{tag}_preload_ua"] = preload
            b[f"trip_{side}_{tag}_ua"] = (1 + scale) * preload + fixed + pull / g
    return b


def blocks(**change):
    b = {"av_db": 85.0, "fu_100p_hz": 4.0e5, "fu_1n_hz": 3.0e5, "pm_1n_deg": 60.0,
         "pm_100p_deg": 85.0, "slew_vus": 1.0,
         "ratio_src_pct": 0.0, "ratio_snk_pct": 0.0,
         "pre_src_ua": 100.0, "pre_snk_ua": 100.0, "pre_src_t0_ua": 84.0,
         "pre_src_t31_ua": 115.0, "tau_dac_us": 1.0,
         "off_src_ua": 175.0, "hold_src_ua": 8.5, "off_snk_ua": 145.0, "hold_snk_ua": 9.0,
         "tsd_trip_c": 167.7, "tsd_release_c": 154.3}
    b.update(cmp_blocks("src"))
    b.update(cmp_blocks("snk"))
    b.update(change)
    return b


def test_parameters_known_answer():
    p = model.model_parameters(blocks(), 3.3)
    assert p["G_SRC"] == pytest.approx(10.0)
    assert p["TRIP_SCALE_SRC"] == pytest.approx(0.0, abs=1e-9)
    assert p["TRIP_FIXED_SRC"] == pytest.approx(0.0, abs=1e-15)
    assert p["IUNIT"] == pytest.approx(25e-6)
    assert p["TRIM_STEP"] == pytest.approx(0.01)
    assert p["N_SRC"] == pytest.approx(200.0)
    # output pole: f_u / tan(30 deg) at 1 nF
    assert p["GM_OUT"] == pytest.approx(2 * math.pi * 3.0e5 / math.tan(math.radians(30)) * 1e-9)
    # stage in limit, each side its own
    assert p["I_OFF_SRC"] == pytest.approx(175e-6)
    assert p["I_OFF_SNK"] == pytest.approx(145e-6)
    assert p["I_HOLD_SRC"] == pytest.approx(8.5e-6)
    assert p["I_HOLD_SNK"] == pytest.approx(9.0e-6)
    # follower 0.25 V away less 20 mA across 1 Ohm
    assert p["V_HOLD"] == pytest.approx(0.23)


def test_parameters_sense_ratio_sign():
    # a replica reading 100 % high halves N, so the limit halves
    p = model.model_parameters(blocks(ratio_src_pct=100.0, ratio_snk_pct=-50.0), 3.3)
    assert p["N_SRC"] == pytest.approx(100.0)
    assert p["N_SNK"] == pytest.approx(400.0)


def test_parameters_trip_parts_sign():
    # sink half: trips 2 % over the preload and 0.5 uA under it; the source half untouched
    p = model.model_parameters(blocks(**cmp_blocks("snk", g=8.0, scale=0.02, fixed=-0.5)), 3.3)
    assert p["G_SNK"] == pytest.approx(8.0)
    assert p["TRIP_SCALE_SNK"] == pytest.approx(0.02)
    assert p["TRIP_FIXED_SNK"] == pytest.approx(-0.5e-6)
    assert p["G_SRC"] == pytest.approx(10.0)
    assert p["TRIP_FIXED_SRC"] == pytest.approx(0.0, abs=1e-15)


def test_parameters_swapped_trips_fail():
    b = blocks()
    strong, weak = b["trip_src_lim7_12_ua"], b["trip_src_lim7_7_ua"]
    b["trip_src_lim7_12_ua"], b["trip_src_lim7_7_ua"] = weak, strong
    with pytest.raises(MeasError):
        model.model_parameters(b, 3.3)


@pytest.mark.parametrize("key", ["off_snk_ua", "hold_src_ua"])
def test_parameters_stage_not_positive_fails(key):
    with pytest.raises(MeasError):
        model.model_parameters(blocks(**{key: 0.0}), 3.3)


def test_parameters_shutdown_from_the_block():
    p = model.model_parameters(blocks(tsd_trip_c=182.75, tsd_release_c=170.75), 3.0)
    assert p["TSD_TRIP_C"] == pytest.approx(182.75)
    assert p["TSD_RELEASE_C"] == pytest.approx(170.75)


@pytest.mark.parametrize("trip, release", [(154.3, 167.7), (160.0, 160.0)])
def test_parameters_shutdown_release_not_below_trip_fails(trip, release):
    with pytest.raises(MeasError):
        model.model_parameters(blocks(tsd_trip_c=trip, tsd_release_c=release), 3.3)


def shutdown_figures(**change):
    fig = {"tsd_trip_c": 167.72, "tsd_off_ma": 0.0, "tsd_release_c": 154.29,
           "tsd_restart_ma": 20.43}
    fig.update(change)
    return fig


def test_check_shutdown_known_answer():
    model.check_shutdown(shutdown_figures(), 167.7, 154.3, 20.44)


@pytest.mark.parametrize("change", [
    {"tsd_trip_c": 167.8},
    {"tsd_trip_c": 154.29, "tsd_release_c": 167.72},
    {"tsd_release_c": 154.2},
    {"tsd_off_ma": 0.01},
    {"tsd_off_ma": -0.01},
    {"tsd_restart_ma": 20.43 / 2},
    {"tsd_restart_ma": -20.43},
    {"tsd_restart_ma": 0.0},
])
def test_check_shutdown_wrong_figure_fails(change):
    with pytest.raises(MeasError):
        model.check_shutdown(shutdown_figures(**change), 167.7, 154.3, 20.44)


@pytest.mark.parametrize("name", model.TSD_FIGURES)
def test_check_shutdown_missing_figure_fails(name):
    fig = shutdown_figures()
    del fig[name]
    with pytest.raises(MeasError):
        model.check_shutdown(fig, 167.7, 154.3, 20.44)


BLOCK_SHUTDOWN = ("trip_c              =  1.677009e+02\n"
                  "release_c           =  1.542638e+02\n"
                  "trip_c = 167.701\nrelease_c = 154.264\nhysteresis_c = 13.4369\n")


def test_read_figures_echoed():
    # blk_tsd prints each meas result, then echoes it
    assert model.read_figures(BLOCK_SHUTDOWN, ["trip_c", "release_c"], "tsd", echoed=True) == {
        "trip_c": pytest.approx(167.701), "release_c": pytest.approx(154.264)}
    with pytest.raises(MeasError):
        model.read_figures(BLOCK_SHUTDOWN, ["trip_c", "release_c"], "tsd")


@pytest.mark.parametrize("text", [
    BLOCK_SHUTDOWN.replace("trip_c = 167.701", "trip_c = 167.8"),
    BLOCK_SHUTDOWN.replace("release_c = 154.264", "release_c = -154.264"),
    "trip_c = 167.701\nrelease_c = \n",
    "trip_c              =  1.677009e+02\ntrip_c = 167.701\n",
])
def test_read_figures_echoed_disagreeing_or_missing(text):
    with pytest.raises(MeasError):
        model.read_figures(text, ["trip_c", "release_c"], "tsd", echoed=True)


def trips(g=10.0, scale=0.0, fixed=0.0, preloads=(25e-6, 200e-6), pulls=(12e-6, 7e-6)):
    return {(pre, pull): (1 + scale) * pre + fixed + pull / g
            for pre in preloads for pull in pulls}


def test_comparator_fit_known_answer():
    g, scale, fixed = model.comparator_fit(trips(g=10.5, scale=0.004, fixed=-0.2e-6))
    assert g == pytest.approx(10.5)
    assert scale == pytest.approx(0.004)
    assert fixed == pytest.approx(-0.2e-6)


def test_comparator_fit_fixed_against_proportional():
    # a trip 0.2 uA high at both preloads is fixed, not 0.8 % or 0.1 % of either preload
    g, scale, fixed = model.comparator_fit(trips(fixed=0.2e-6))
    assert scale == pytest.approx(0.0, abs=1e-12)
    assert fixed == pytest.approx(0.2e-6)
    g, scale, fixed = model.comparator_fit(trips(scale=0.008))
    assert scale == pytest.approx(0.008)
    assert fixed == pytest.approx(0.0, abs=1e-15)


def test_comparator_fit_either_order():
    one = trips(g=9.0, scale=-0.003, fixed=0.3e-6)
    reverse = dict(reversed(list(one.items())))
    assert model.comparator_fit(reverse) == pytest.approx(model.comparator_fit(one))


def test_comparator_fit_mean_of_two_gains():
    # 1/G is the mean of the preloads' slopes: G 8 at one, 12 at the other gives 9.6
    t = trips(g=8.0, preloads=(25e-6,))
    t.update(trips(g=12.0, preloads=(200e-6,)))
    g, _, _ = model.comparator_fit(t)
    assert g == pytest.approx(1 / ((1 / 8 + 1 / 12) / 2))


def test_comparator_fit_swapped_pulls_fail():
    t = trips()
    t[25e-6, 12e-6], t[25e-6, 7e-6] = t[25e-6, 7e-6], t[25e-6, 12e-6]
    with pytest.raises(MeasError):
        model.comparator_fit(t)


@pytest.mark.parametrize("change", [
    lambda t: t.pop((200e-6, 7e-6)),
    lambda t: t.update({(100e-6, 7e-6): 101e-6}),
    lambda t: t.update({(200e-6, 7e-6): float("nan")}),
    lambda t: t.update({(200e-6, 7e-6): float("inf")}),
])
def test_comparator_fit_missing_or_garbled(change):
    t = trips()
    change(t)
    with pytest.raises(MeasError):
        model.comparator_fit(t)


def test_comparator_fit_one_preload_fails():
    with pytest.raises(MeasError):
        model.comparator_fit(trips(preloads=(100e-6, 100e-6)))


def test_parameters_no_output_pole_fails():
    with pytest.raises(MeasError):
        model.model_parameters(blocks(pm_1n_deg=95.0), 3.3)


def test_comparison_worst_in_both_orders():
    transistors = {("src", "lim0"): 5.0, ("snk", "lim7"): 40.0}
    errs, worst = model.comparison({("src", "lim0"): 5.25, ("snk", "lim7"): 38.8}, transistors)
    assert errs["src", "lim0"] == pytest.approx(5.0)
    assert errs["snk", "lim7"] == pytest.approx(-3.0)
    assert worst == pytest.approx(5.0)
    errs, worst = model.comparison({("src", "lim0"): 5.1, ("snk", "lim7"): 36.0}, transistors)
    assert worst == pytest.approx(-10.0)


def test_comparison_missing_point_fails():
    with pytest.raises(MeasError):
        model.comparison({("src", "lim0"): 5.0}, {("src", "lim0"): 5.0, ("snk", "lim0"): 5.0})


def test_model_limits_every_point():
    fig = {f"model_{side}_{point}_ma": float(lim + 1) for side in model.SIDES
           for point, lim, _ in model.POINTS}
    limits = model.model_limits(fig)
    assert len(limits) == 10
    assert limits["snk", "lim7"] == 8.0
    del fig["model_src_trim31_ma"]
    with pytest.raises(MeasError):
        model.model_limits(fig)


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


def sweep_text(drop=None, extra=""):
    lines = []
    for side in ("src", "snk"):
        for lim in range(8):
            lines += [f"limit {side} {lim} {t} {5 * (lim + 1) * (1 + (t - 16) / 100):.5f}"
                      for t in range(32)]
            lines.append(f"cross {side} {lim} 20.{lim}")
            lines.append(f"step {side} {lim} {5 * (lim + 1):.3f} {5.5 * (lim + 1):.3f} 1.0")
    if drop:
        lines = [ln for ln in lines if not ln.startswith(drop)]
    return "noise\n" + "\n".join(lines) + "\n" + extra


def test_sweep_parse_known_answer():
    limits, cross, steps = sweep.parse(sweep_text())
    assert limits["src"][7, 16] == pytest.approx(40.0)
    assert limits["snk"][3, 0] == pytest.approx(16.8)
    assert cross["snk"][5] == pytest.approx(20.5)
    assert steps["src"][2] == (2, 15.0, 16.5, 1.0)


@pytest.mark.parametrize("drop, extra", [("cross snk 4", ""), ("limit src 0 31", ""),
                                         ("step snk 7", ""), (None, "cross src 2\n"),
                                         (None, "cross src 2 abc\n"), (None, "cross src 2 nan\n"),
                                         (None, "limit src 9 0 1.0\n")])
def test_sweep_parse_missing_or_garbled(drop, extra):
    with pytest.raises(MeasError):
        sweep.parse(sweep_text(drop, extra))


AGREEMENT_HEAD = "side,point,lim,trim,transistor_ma,model_ma,err_pct\n"


def test_read_agreement(tmp_path):
    path = tmp_path / "agreement.csv"
    path.write_text(AGREEMENT_HEAD + "src,lim0,0,16,5.00000,5.10000,2.0000\n"
                    "snk,trim31,3,31,24.00000,23.76000,-1.0000\n")
    rows = sweep.read_agreement(path)
    assert rows[0] == ("src", "lim0", 0, 16, 5.0, 5.1, 2.0)
    assert rows[1][2:4] == (3, 31)
    assert rows[1][6] == pytest.approx(-1.0)


@pytest.mark.parametrize("text", [
    "",
    AGREEMENT_HEAD,
    "side,point,lim,trim,model_ma,transistor_ma,err_pct\nsrc,lim0,0,16,5.0,5.1,2.0\n",
    AGREEMENT_HEAD + "src,lim0,0,16,5.0,5.1\n",
    AGREEMENT_HEAD + "top,lim0,0,16,5.0,5.1,2.0\n",
    AGREEMENT_HEAD + "src,lim0,0,16,5.0,abc,2.0\n",
    # the error's sign swapped
    AGREEMENT_HEAD + "src,lim0,0,16,5.0,5.1,-2.0\n",
])
def test_read_agreement_garbled(tmp_path, text):
    path = tmp_path / "agreement.csv"
    path.write_text(text)
    with pytest.raises(MeasError):
        sweep.read_agreement(path)


def test_read_agreement_missing(tmp_path):
    with pytest.raises(MeasError):
        sweep.read_agreement(tmp_path / "agreement.csv")


def test_view_of():
    assert sweep.view_of("* gd_bias\n* gd_cmp, extracted by the project\n") == "extracted core"
    assert sweep.view_of("* gd_cmp\n.subckt gd_cmp A B\n") == "schematic"
