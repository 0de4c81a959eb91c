"""Tests of benches/trim.py without ngspice."""
import importlib.util
from pathlib import Path
import types

import numpy as np
import pytest

from meas.wave import MeasError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

_spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
trim = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim)


# read points

def test_r_overload_known_answer():
    # 0.25 V / (1.1 x 20 mA) = 11.3636 Ohm
    assert trim.r_overload() == pytest.approx(11.3636, abs=1e-3)
    assert trim.r_overload(40e-3) == pytest.approx(5.6818, abs=1e-3)


@pytest.mark.parametrize("args", [(0, 0.25, 1.1), (20e-3, -0.25, 1.1), (20e-3, 0.25, 0)])
def test_r_overload_bad(args):
    with pytest.raises(MeasError):
        trim.r_overload(*args)


def _sweep(sign=1.0):
    """A load sweep from 1000 to 1 Ohm whose current is linear in R below 20 Ohm:
    i = 20 mA (1 + s 0.01 (20 - R)) there, s = sign; so +19 s % at 1 Ohm and
    +8.636 s % at 11.36 Ohm."""
    r = np.concatenate((np.arange(1000.0, 49.0, -50.0), np.arange(40.0, 0.99, -0.25)))
    i = np.where(r >= 20, 0.25 / r * 1.6, 20e-3 * (1 + sign * 0.01 * (20 - r)))
    return r, i


def test_limit_errors_known_answer():
    r, i = _sweep()
    e1, e2, w = trim.limit_errors(r, i)
    assert e1 == pytest.approx(19.0, abs=1e-6)
    assert e2 == pytest.approx(100 * 0.01 * (20 - 0.25 / 0.022), abs=1e-6)
    assert w == pytest.approx(19.0, abs=1e-6)


def test_limit_errors_keeps_negative_sign():
    r, i = _sweep(-1.0)
    e1, e2, w = trim.limit_errors(r, i)
    assert e1 == pytest.approx(-19.0, abs=1e-6)
    assert e2 == pytest.approx(-8.636, abs=1e-3)
    assert w == pytest.approx(-19.0, abs=1e-6)


def test_limit_errors_picks_the_overload_point_when_worse():
    # current falls from 24 mA at 11.36 Ohm towards 20.2 mA at 1 Ohm
    r = np.array([30.0, 20.0, 12.0, 11.0, 1.0])
    i = np.array([8e-3, 12.5e-3, 20.8e-3, 24e-3, 20.2e-3])
    e1, e2, w = trim.limit_errors(r, i)
    assert e1 == pytest.approx(1.0, abs=1e-9)
    assert w == e2 and e2 > 10


def test_limit_errors_sweep_short_of_one_ohm():
    r = np.array([40.0, 20.0, 5.0])
    with pytest.raises(MeasError, match="outside"):
        trim.limit_errors(r, np.array([6e-3, 12e-3, 20e-3]))


def test_load_r_known_answer():
    k = np.arange(trim.K_MAX, -1, -1.0)          # the sweep of the deck
    r = trim.load_r(k)
    assert r.size == 202
    assert r[-1] == pytest.approx(1.0, abs=1e-12)                    # k = 0: 1 Ohm
    assert r[trim.K_MAX - trim.K_OVL] == pytest.approx(11.3636, abs=1e-4)   # 1.1 x
    assert 1000.0 <= r[0] < 1100.0                                   # starts at 1 kOhm
    # fine steps (2.3 %) below 31 Ohm, three times coarser above
    assert r[-2] / r[-1] == pytest.approx(1.0232, abs=1e-4)
    assert r[0] / r[1] == pytest.approx(1.0232 ** 3, abs=1e-3)


def test_load_r_half_steps():
    # the deck's half steps: k = 0.5 is half a fine step over 1 Ohm, k = 150.5 half a
    # coarse one (1.5 fine steps) over k = 150
    k = np.arange(trim.K_MAX, -0.5, -0.5)
    r = trim.load_r(k)
    assert r.size == 403
    assert r[-2] == pytest.approx(1.0232 ** 0.5, abs=1e-4)
    at = {float(a): b for a, b in zip(k, r)}
    assert at[150.5] / at[150.0] == pytest.approx(1.0232 ** 1.5, abs=1e-4)
    assert at[106.0] == pytest.approx(11.3636, abs=1e-4)                # 1.1 x, unchanged


def test_reads_fall_on_sweep_points():
    # the current at the read points is the swept value itself, not an interpolation
    k = np.arange(trim.K_MAX, -1, -1.0)
    r = trim.load_r(k)
    i = np.minimum(0.25 / r, 20e-3 * (1 + 0.001 * k))
    i[trim.K_MAX - trim.K_OVL] = 22.2e-3
    i[-1] = 19e-3
    e1, e2, w = trim.limit_errors(r, i)
    assert e1 == pytest.approx(-5.0, abs=1e-9)
    assert e2 == pytest.approx(11.0, abs=1e-9)
    assert w == pytest.approx(11.0, abs=1e-9)


@pytest.mark.parametrize("k", [[3.0], [0.0, 1.0], [1.0, 1.0], [3.0, float("nan")],
                               [3.0, 2.75], [3.0, 2.4]])
def test_load_r_bad(k):
    with pytest.raises(MeasError):
        trim.load_r(k)


# flag

# the case files run 0 to 12 us; the flag is read at 12 us over a 4 us hold window
CASE_READ = {"t_end": 12e-6, "t_hold": 4e-6}


def test_flag_high_and_low():
    assert trim.read_flag(CASES / "trim_flag_high.txt", 1.2, vdd=3.3, **CASE_READ) == (True, False)
    assert trim.read_flag(CASES / "trim_flag_low.txt", 1.2, vdd=3.3, **CASE_READ) == (False, False)


def test_flag_that_moves_before_the_strobe_is_read_and_counted():
    # low until 10 us, high from 10.5 us: read high at the 12 us strobe, and counted as
    # moved (it crossed within the 4 us before the strobe); with a 1 us hold it did not
    assert trim.read_flag(CASES / "trim_flag_late.txt", 1.2, vdd=3.3, **CASE_READ) == (True, True)
    assert trim.read_flag(CASES / "trim_flag_late.txt", 1.2, vdd=3.3, t_end=12e-6,
                          t_hold=1e-6) == (True, False)
    # strobed before the edge it reads low, and moved is about the window, not the file
    assert trim.read_flag(CASES / "trim_flag_late.txt", 1.2, vdd=3.3, t_end=10e-6,
                          t_hold=4e-6) == (False, False)


def test_flag_read_time_is_the_benchs():
    # the bench reads at T_END: a 12 us file is too short for a later read time
    if trim.T_END > 12e-6 * 1.001:
        with pytest.raises(MeasError, match="before the read time"):
            trim.read_flag(CASES / "trim_flag_high.txt", 1.2, vdd=3.3)


def test_flag_threshold_is_half_vddd():
    t = np.linspace(0, trim.T_END, 25)
    assert trim.flag_level(t, np.full(25, 0.61), 1.2) == (True, False)
    assert trim.flag_level(t, np.full(25, 0.59), 1.2) == (False, False)
    assert trim.flag_level(t, np.full(25, 0.59), 1.08) == (True, False)


@pytest.mark.parametrize("name, kw, msg", [
    ("trim_flag_missing.txt", {}, "no such file"),
    ("trim_flag_garbled.txt", {}, "non-numeric"),
    ("trim_flag_short.txt", {}, "before the read time"),
    ("trim_flag_vdd30.txt", {}, "supply off"),
    ("trim_flag_high.txt", {"vdd": None}, "1 expected"),
    ("wr_empty.txt", {}, "empty"),
])
def test_flag_bad_input(name, kw, msg):
    args = {"vdd": 3.3, **CASE_READ, **kw}
    with pytest.raises(MeasError, match=msg):
        trim.read_flag(CASES / name, 1.2, **args)


# logs and figures

GOOD_LOG = """Circuit: * trim trial
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 300
"""


def test_check_log_good():
    trim.check_log(GOOD_LOG, 27.0)
    # convergence aids that recover are no failure
    trim.check_log("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping "
                   "failed\nNote: Starting source stepping\n" + GOOD_LOG, 27.0)


@pytest.mark.parametrize("text, temp, msg", [
    (GOOD_LOG, -40.0, "expected -40"),
    ("No. of Data Rows : 3\n", 27.0, "no analysis temperature"),
    (GOOD_LOG + "Error: no such function as i,\n", 27.0, "no such function"),
    (GOOD_LOG + "doAnalyses: TRAN:  Timestep too small; time = 1e-06\n", 27.0, "Timestep"),
    ('Error opening osdi lib "x.osdi"\n' + GOOD_LOG, 27.0, "osdi"),
    (GOOD_LOG + "dc simulation(s) aborted\n", 27.0, "aborted"),
])
def test_check_log_bad(text, temp, msg):
    with pytest.raises(MeasError, match=msg):
        trim.check_log(text, temp)


def _figs():
    return {"src_err_pct": 1.23456, "snk_err_pct": -4.5, "src_pre_pct": -7.0,
            "snk_pre_pct": 3.0, "src_rail_pct": 8.25, "snk_rail_pct": -2.0, "code": 17, "fail": False, "sar_runs": 5,
            "sar_unsettled": 1}


def test_format_figures():
    lines = trim.format_figures(_figs())
    assert lines == ["src_err_pct = 1.2346", "snk_err_pct = -4.5000",
                     "src_pre_pct = -7.0000", "snk_pre_pct = 3.0000",
                     "src_rail_pct = 8.2500", "snk_rail_pct = -2.0000", "code = 17", "fail = 0", "sar_runs = 5", "sar_unsettled = 1"]


def test_format_figures_refuses_nan_and_missing():
    f = _figs()
    f["snk_err_pct"] = float("nan")
    with pytest.raises(MeasError):
        trim.format_figures(f)
    f = _figs()
    del f["code"]
    with pytest.raises(KeyError):
        trim.format_figures(f)


def test_code_bits():
    assert trim.code_bits(16) == [1, 0, 0, 0, 0]
    assert trim.code_bits(3, 3) == [0, 1, 1]
    assert trim.code_bits(21) == [1, 0, 1, 0, 1]
    for bad in (32, -1, 1.5):
        with pytest.raises(MeasError):
            trim.code_bits(bad)


# decks

def test_trial_deck_conditions():
    d = trim.trial_deck(16, 24, "/h/header.sp", "/h/cells.spice", "x.txt").splitlines()
    i_hdr = d.index(".include /h/header.sp")
    i_net = d.index(".include /h/cells.spice")
    for line in (".temp 27", ".param vdd=3.3", ".param vddd=1.2"):
        assert i_hdr < d.index(line) < i_net           # after the header: they win
    text = "\n".join(d)
    assert "Itest out 0 0.02" in text                  # 20 mA out of OUT
    assert "Vtest test_s 0 dc {vddd}" in text          # TEST = 1
    assert "Vlim_src2 lim_src2_s 0 dc 0" in text and "Vlim_src0 lim_src0_s 0 dc {vddd}" in text
    assert "Vlim_snk2 lim_snk2_s 0 dc 0" in text and "Vlim_snk0 lim_snk0_s 0 dc {vddd}" in text
    assert "Vtrim4 trim4_s 0 dc {vddd}" in text        # 16 held
    assert "Vtrim3 trim3_s 0 pwl(0 0 1e-06 0 1.01e-06 {vddd})" in text  # 8 set, 10 ns
    assert "Rtrim3 trim3_s trim3 1k" in text
    assert "Vin vin 0 {vdd/2}" in text
    assert "X1 vdd 0 vddd inp out out ibias" in text   # follower: INN = OUT


def test_measure_deck_sides():
    src = trim.measure_deck("src", 21, "/h/header.sp", "/h/cells.spice", "a.txt")
    snk = trim.measure_deck("snk", 21, "/h/header.sp", "/h/cells.spice", "a.txt")
    assert "Vin vin 0 {vdd/2 + 0.25}" in src
    assert "Vin vin 0 {vdd/2 - 0.25}" in snk
    for d in (src, snk):
        assert ".temp" not in d and ".param" not in d   # the corner's own
        assert "Vtest test_s 0 dc 0" in d                # TEST = 0
        assert "Vtrim4 trim4_s 0 dc {vddd}" in d and "Vtrim2 trim2_s 0 dc {vddd}" in d
        assert "Vtrim3 trim3_s 0 dc 0" in d
        assert "Vam out ld 0" in d and "Vmid mid 0 {vdd/2}" in d
        assert "Vk k 0 201" in d and "dc Vk 201 0 -1" in d      # 1 kOhm to 1 Ohm
        assert ("Bload ld mid I = v(ld,mid) * exp(-0.0229284760802258 * "
                "(max(min(v(k), 150), 0) + 3 * max(v(k) - 150, 0)))") in d
        assert "wrdata a.txt i(vam) v(vdd)" in d
    with pytest.raises(MeasError):
        trim.measure_deck("both", 16, "h", "n", "a.txt")


def test_rail_deck_sides():
    src = trim.measure_deck("src", 9, "/h/header.sp", "/h/cells.spice", "r.txt", rail=True)
    snk = trim.measure_deck("snk", 9, "/h/header.sp", "/h/cells.spice", "r.txt", rail=True)
    assert "Vin vin 0 {vdd/2 + 0.25}" in src and "Vrail rail 0 0" in src
    assert "Vin vin 0 {vdd/2 - 0.25}" in snk and "Vrail rail 0 {vdd}" in snk
    for d in (src, snk):
        assert "Bfar far 0 V = v(mid) + (v(rail) - v(mid)) * min(max(-v(k), 0) / 50, 1)" in d
        assert "Bload ld far I = v(ld,far) * exp(" in d and "ld mid" not in d
        assert "dc Vk 201 -50 -1" in d                       # past 1 Ohm, to the rail
        assert "Vtrim0 trim0_s 0 dc {vddd}" in d and "Vtrim1 trim1_s 0 dc 0" in d
        assert "Vtest test_s 0 dc 0" in d
    with pytest.raises(MeasError):
        trim.measure_deck("mid", 9, "h", "n", "a.txt", rail=True)


def test_rail_error_reads_the_last_point():
    k = [3, 2, 1, 0, -25, -50]
    assert trim.rail_error(k, [5e-3, 1e-2, 2e-2, 2.1e-2, 2.2e-2, 2.4e-2]) == pytest.approx(20.0)
    assert trim.rail_error(k, [5e-3, 1e-2, 2e-2, 2.1e-2, 2.2e-2, 1.8e-2]) == pytest.approx(-10.0)


@pytest.mark.parametrize("k, i", [
    ([3, 2, 1, 0], [1e-2, 2e-2, 2e-2, 2e-2]),        # stopped at 1 Ohm, not at the rail
    ([0, -50], [2e-2, float("nan")]),                # garbled current
    ([-50], [2e-2]),                                 # one point
])
def test_rail_error_bad(k, i):
    with pytest.raises(MeasError):
        trim.rail_error(k, i)


def test_config_needs_environment(tmp_path):
    with pytest.raises(MeasError, match="SIGNOFF_HEADER"):
        trim.Config({"SIGNOFF_DIR": str(tmp_path)})
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "nohdr.sp"),
           "SIGNOFF_NETLIST": str(tmp_path), "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27",
           "SIGNOFF_VDDD": "1.2"}
    with pytest.raises(MeasError, match="no such file"):
        trim.Config(env)


# SAR wiring

class _Cfg:
    def __init__(self, d):
        self.dir, self.header, self.netlist = d, Path("/h/header.sp"), Path("/h/n.spice")


def _fake_runner(threshold, decks):
    """run_deck stand-in: the flag is high while the trial code is below threshold."""
    def run(workdir, name, text, data_files, temp):
        assert temp == 27.0
        decks.append(text)
        trial = int(name.split("_t")[1])
        v = 1.2 if trial < threshold else 0.0
        with open(workdir / data_files[0], "w") as f:
            for t in np.linspace(0, trim.T_END, 25):
                f.write(f"{t:.6e} {v:.6e} {t:.6e} 3.3\n")
    return run


@pytest.mark.parametrize("threshold, code, fail", [(22, 21, False), (17, 16, False),
                                                    (40, 31, True), (0, 0, True)])
def test_run_sar(tmp_path, monkeypatch, threshold, code, fail):
    decks = []
    monkeypatch.setattr(trim, "run_deck", _fake_runner(threshold, decks))
    got, f, trace, runs, unsettled = trim.run_sar(_Cfg(tmp_path), log=open("/dev/null", "w"))
    assert (got, f, runs, unsettled) == (code, fail, 5, 0)
    assert [t for t, _ in trace][0] == 16
    # each trial starts from the code kept so far
    assert "TRIM 0 -> 16" in decks[0]


def test_run_sar_carries_kept_code(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(trim, "run_deck", _fake_runner(22, decks))
    trim.run_sar(_Cfg(tmp_path), log=open("/dev/null", "w"))
    heads = [d.splitlines()[0] for d in decks]
    assert heads == ["* trim trial: TRIM 0 -> 16, TEST = 1, LIM = 3",
                     "* trim trial: TRIM 16 -> 24, TEST = 1, LIM = 3",
                     "* trim trial: TRIM 16 -> 20, TEST = 1, LIM = 3",
                     "* trim trial: TRIM 20 -> 22, TEST = 1, LIM = 3",
                     "* trim trial: TRIM 20 -> 21, TEST = 1, LIM = 3"]


def test_run_sar_fails_on_missing_data(tmp_path, monkeypatch):
    monkeypatch.setattr(trim, "run_deck", lambda *a, **k: None)
    with pytest.raises(MeasError, match="no such file"):
        trim.run_sar(_Cfg(tmp_path), log=open("/dev/null", "w"))


# split codes

def _fake_sweep(limits):
    """sweep stand-in: a load line that the limit flattens at limits[side, LIM_SRC, LIM_SNK]."""
    calls = []

    def sweep(cfg, side, trim_code, rail, lim_src=3, lim_snk=3):
        calls.append((side, trim_code, lim_src, lim_snk))
        k = np.arange(trim.K_MAX, -1, -1, dtype=float)
        r = trim.load_r(k)
        return k, np.minimum(trim.DV_FOLLOW / r, limits[side, lim_src, lim_snk])
    return sweep, calls


def test_measure_split_known_answer(monkeypatch):
    limits = {("src", 7, 0): 42e-3, ("snk", 0, 7): 38e-3,
              ("src", 0, 7): 5.1e-3, ("snk", 7, 0): 4.8e-3}
    sweep, calls = _fake_sweep(limits)
    monkeypatch.setattr(trim, "sweep", sweep)
    fig = trim.measure_split(_Cfg(Path("/nowhere")), 14)
    assert fig["split_src_pct"] == pytest.approx(5.0, abs=1e-6)
    assert fig["split_snk_pct"] == pytest.approx(-5.0, abs=1e-6)
    assert fig["split_low_pct"] == pytest.approx(-4.0, abs=1e-6)     # sink low side worse
    assert {c[1] for c in calls} == {14}                               # at the trimmed code


def test_measure_split_low_picks_worse_in_either_order(monkeypatch):
    limits = {("src", 7, 0): 40e-3, ("snk", 0, 7): 40e-3,
              ("src", 0, 7): 4.7e-3, ("snk", 7, 0): 5.1e-3}
    monkeypatch.setattr(trim, "sweep", _fake_sweep(limits)[0])
    fig = trim.measure_split(_Cfg(Path("/nowhere")), 16)
    assert fig["split_low_pct"] == pytest.approx(-6.0, abs=1e-6)     # source low side worse


def test_format_figures_with_split():
    f = _figs()
    f.update(split_src_pct=1.0, split_snk_pct=-2.0, split_low_pct=3.5)
    lines = trim.format_figures(f)
    assert lines[-3:] == ["split_src_pct = 1.0000", "split_snk_pct = -2.0000",
                          "split_low_pct = 3.5000"]
    del f["split_snk_pct"]
    with pytest.raises(MeasError, match="incomplete"):
        trim.format_figures(f)


def test_measure_deck_split_codes():
    text = trim.measure_deck("src", 14, "/h/header.sp", "/h/cells.spice", "x.txt",
                             lim_src=7, lim_snk=0)
    assert "LIM_SRC = 7, LIM_SNK = 0" in text.splitlines()[0]
    for b in (2, 1, 0):
        assert f"Vlim_src{b} lim_src{b}_s 0 dc {{vddd}}" in text
        assert f"Vlim_snk{b} lim_snk{b}_s 0 dc 0" in text


@pytest.mark.parametrize("fails", [0, 1, 2, 3])
def test_sweep_tries_half_steps_then_itl2(tmp_path, monkeypatch, fails):
    """A sweep that stops is run again in half steps, then in half steps with itl2 500, each
    stopped try's log kept; a third stop still fails."""
    texts = []

    def run(workdir, name, text, data_files, temp):
        texts.append(text)
        (workdir / f"{name}.log").write_text(f"try {len(texts)}\n")
        if len(texts) <= fails:
            raise trim.RunError(f"{name}.sp: ngspice exit status 1")
        with open(workdir / data_files[0], "w") as f:
            for k in (2.0, 1.0, 0.0):
                f.write(f"{k:.6e} {-0.02 * (3 - k):.6e} {k:.6e} 3.3\n")

    monkeypatch.setattr(trim, "run_deck", run)
    cfg = types.SimpleNamespace(dir=tmp_path, header="h.spice", netlist="n.spice", temp=27.0,
                                vdd=3.3)
    if fails == 3:
        with pytest.raises(trim.RunError):
            trim.sweep(cfg, "snk", 16, rail=False)
        assert len(texts) == 3
        return
    k, i = trim.sweep(cfg, "snk", 16, rail=False)
    assert len(texts) == fails + 1
    steps = ["dc Vk 201 0 -1", "dc Vk 201 0 -0.5", "dc Vk 201 0 -0.5"]
    for n, text in enumerate(texts):
        assert steps[n] in text
        assert ("itl2=500" in text) == (n == 2)
    for n in range(1, fails + 1):
        assert (tmp_path / f"lim_snk_t16.try{n}.log").read_text() == f"try {n}\n"
    assert not (tmp_path / f"lim_snk_t16.try{fails + 1}.log").exists()
    assert list(i) == pytest.approx([0.02, 0.04, 0.06])


def test_measure_deck_half_steps():
    d = trim.measure_deck("src", 16, "h", "n", "a.txt", sub=2)
    assert "dc Vk 201 0 -0.5" in d
    r = trim.measure_deck("snk", 16, "h", "n", "a.txt", rail=True, sub=2)
    assert "dc Vk 201 -50 -0.5" in r
    for sub in (0, 3, 4):
        with pytest.raises(MeasError):
            trim.measure_deck("src", 16, "h", "n", "a.txt", sub=sub)
