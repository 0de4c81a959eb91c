"""Tests of benches/post_step.py, post_loop.py and post_startup.py."""
import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"


def _load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


post_step = _load("post_step")
post_loop = _load("post_loop")
from meas.wave import MeasError, loop_pm  # noqa: E402  (the scripts put ROOT on sys.path)


def _run(script, run_dir, *args, case=None):
    """Run a post script as signoff does: from the project root, SIGNOFF_DIR set."""
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    if case is not None:
        env["SIGNOFF_CASE"] = case
    return subprocess.run([sys.executable, str(BENCHES / script), *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def _figures(stdout):
    """{name: value} of the `name = value` lines; comment lines (`*`) left out."""
    out = {}
    for line in stdout.splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def _write_real(path, t, y):
    """ngspice wrdata layout of one real vector: `x y` rows, no header; the scale
    with 8 digits as ngspice prints it."""
    path.write_text("".join(f" {a:.8e}  {b:.12e} \n" for a, b in zip(t, y)))


def _write_complex(path, f, h):
    path.write_text("".join(f" {a:.8e}  {b.real:.12e}  {b.imag:.12e} \n"
                            for a, b in zip(f, h)))


# post_step
# Each hold of the synthetic i(vam) is F + E exp(-x/tau), then a sine of amplitude 1.5 A
# and A over its last 2 us. Against a reference R the last time outside the 0.2 R band
# is t_r + tau ln(E / (1.2 R - F)) for E > 0 and tau ln(-E / (F - 0.8 R)) for E < 0.

DT = 10e-9
K_END = 16700                   # 167 us
IDLE = 0.25e-3                  # 0.25 V on the 1 kOhm load
T_RIP = 200e-9
SIGN = {"a": 1, "b": 1, "g": 1, "h": 1, "c": 1, "d": -1, "e": -1, "i": -1, "j": -1, "f": -1}
DC_SRC, DC_SNK = 24e-3, -27e-3  # unequal magnitudes: a swapped index is seen too


def _k(t):
    return int(round(t / DT))


def _grid():
    """The sample times as read back from the file (8-digit decimal values)."""
    return np.array([float(f"{k * DT:.8e}") for k in range(K_END + 1)])


def _step_wave(cases, dip_ma=3.0):
    """i(vam) for the cases {name: (F, E, tau, A)} (magnitudes, A and s) and the LIM
    3 -> 4 change window, in us from the change at T_LIM (161 us): 20 mA from -5, a ramp
    19.5 -> 20.5 mA over -1..0 (mean 20 mA, 20.5 mA at the change), a half-sine dip of
    dip_ma over 0..0.5, a ramp to 25 mA by 1.5, a deeper dip to 15 mA at 2.4..2.6 (after
    the 2 us window, so not the figure), 25 mA to 5."""
    k = np.arange(K_END + 1)
    i = np.full(k.size, IDLE)
    i[_k(post_step.T_SINK[0]) + 1:_k(post_step.T_SINK[1]) + 1] = -IDLE   # INP low: sinks
    for name, t_on, t_off, _ in post_step.CASES:
        F, E, tau, A = cases[name]
        s = SIGN[name]
        k_on, k_off, k_rip = _k(t_on), _k(t_off), _k(t_off - 2e-6)
        seg = np.arange(k_on, k_off + 1)
        if E > 0:
            kr = k_on + 1                              # the 10 ns edge
            v = np.where(seg <= kr, IDLE + (F + E - IDLE) * (seg - k_on),
                         F + E * np.exp(-(seg - kr) * DT / tau))
        else:
            assert F + E == pytest.approx(IDLE)
            v = F + E * np.exp(-(seg - k_on) * DT / tau)
        rip = seg >= k_rip
        amp = np.where(seg[rip] < k_off - _k(1e-6), 1.5 * A, A)
        v[rip] = F + amp * np.sin(2 * np.pi * (seg[rip] - k_rip) * DT / T_RIP)
        i[seg] = s * v
    m, us = 1e-3, 1e-6
    t0 = post_step.T_LIM
    k96, k100, k101 = _k(t0 - 5 * us), _k(t0 - 1 * us), _k(t0)
    i[k96 + 1:k100] = 20 * m
    seg = np.arange(k100, k101 + 1)
    i[seg] = (19.5 + (seg - k100) / (k101 - k100)) * m
    seg = np.arange(k101 + 1, _k(t0 + 0.5 * us) + 1)
    i[seg] = (20.5 - dip_ma * np.sin(np.pi * (seg - k101) * DT / 0.5e-6)) * m
    k1, k2 = _k(t0 + 0.5 * us), _k(t0 + 1.5 * us)
    seg = np.arange(k1 + 1, k2 + 1)
    i[seg] = (20.5 + 4.5 * (seg - k1) / (k2 - k1)) * m
    i[k2 + 1:_k(t0 + 5 * us) + 1] = 25 * m
    i[_k(t0 + 2.4 * us):_k(t0 + 2.6 * us) + 1] = 15 * m
    return i


def _write_step(run_dir, cases, dc=(DC_SRC, DC_SNK), dip_ma=3.0):
    _write_real(run_dir / "step_wave.txt", _grid(), _step_wave(cases, dip_ma))
    _write_real(run_dir / "step_dc_src.txt", [0.0], [dc[0]])
    _write_real(run_dir / "step_dc_snk.txt", [0.0], [dc[1]])


def _ref_mag(name, F, dc=(DC_SRC, DC_SNK)):
    """|reference| of a case: its own final value, or the dc limit of its side."""
    ref = dict((n, r) for n, _, _, r in post_step.CASES)[name]
    return F if ref == "final" else abs(dc[ref])


def _settle_us(F, E, tau, A, R):
    """The analytic settling time (us) of one hold against a reference of magnitude R."""
    lo, hi = 0.8 * R, 1.2 * R
    if not (lo < F - 1.5 * A and F + 1.5 * A < hi):
        return 10.0                                     # never in the band: the hold
    if E > 0:
        return (DT + tau * math.log(E / (hi - F))) * 1e6
    return tau * math.log(-E / (F - lo)) * 1e6


mA = 1e-3
us = 1e-6
# the 1.3 and 1.5 x cases g h (source) and i j (sink)
HEAVY = {"g": (20 * mA, 8 * mA, 0.9 * us, 0.12 * mA),
         "h": (20 * mA, 10 * mA, 1.0 * us, 0.12 * mA),
         "i": (20.2 * mA, 7 * mA, 0.8 * us, 0.18 * mA),
         "j": (20.4 * mA, 9 * mA, 0.9 * us, 0.22 * mA)}
# (F, E, tau, A): the worst settle in a, the worst ripple in the sink case e
CASES_A = {"a": (20 * mA, 15 * mA, 1.5 * us, 0.10 * mA),
           "b": (20 * mA, IDLE - 20 * mA, 0.6 * us, 0.15 * mA),
           "c": (20 * mA, 20 * mA, 0.8 * us, 0.10 * mA),
           "d": (21 * mA, 12 * mA, 0.7 * us, 0.20 * mA),
           "e": (20.5 * mA, IDLE - 20.5 * mA, 0.5 * us, 0.40 * mA),
           "f": (25 * mA, 20 * mA, 0.6 * us, 0.10 * mA), **HEAVY}
# the worst settle in the sink case f (DC reference), the worst ripple in a
CASES_F = {"a": (20 * mA, 15 * mA, 0.5 * us, 0.40 * mA),
           "b": (20 * mA, IDLE - 20 * mA, 0.6 * us, 0.15 * mA),
           "c": (20 * mA, 20 * mA, 0.8 * us, 0.10 * mA),
           "d": (21 * mA, 12 * mA, 0.7 * us, 0.20 * mA),
           "e": (20.5 * mA, IDLE - 20.5 * mA, 0.5 * us, 0.25 * mA),
           "f": (25 * mA, 20 * mA, 1.6 * us, 0.10 * mA), **HEAVY}
# the worst settle in the sink's 1.3 x case i, the worst ripple in the source's 1.5 x h
CASES_I = {**CASES_F, "f": (25 * mA, 20 * mA, 0.6 * us, 0.10 * mA),
           "a": (20 * mA, 15 * mA, 0.5 * us, 0.10 * mA),
           "i": (20.2 * mA, 9 * mA, 1.8 * us, 0.10 * mA),
           "h": (20 * mA, 10 * mA, 1.0 * us, 0.45 * mA)}


def _expected(cases, dc=(DC_SRC, DC_SNK)):
    exp = {}
    for name, (F, E, tau, A) in cases.items():
        exp[f"settle_{name}_us"] = _settle_us(F, E, tau, A, _ref_mag(name, F, dc))
        exp[f"ripple_{name}_pct"] = 100 * 3 * A / F
    return exp


@pytest.mark.parametrize("cases, worst_settle, worst_ripple",
                         [(CASES_A, "a", "e"), (CASES_F, "f", "a"), (CASES_I, "i", "h")],
                         ids=["first", "last", "heavy"])
def test_step_known_answers(tmp_path, cases, worst_settle, worst_ripple):
    _write_step(tmp_path, cases)
    out = post_step.figures(tmp_path)
    exp = _expected(cases)
    for key, v in exp.items():
        assert out[key] == pytest.approx(v, abs=1e-3), key
    settles = sorted(v for k, v in exp.items() if k.startswith("settle"))
    ripples = sorted(v for k, v in exp.items() if k.startswith("ripple"))
    assert settles[-1] - settles[-2] > 0.2 and ripples[-1] - ripples[-2] > 0.2  # unique
    assert out["settle_us"] == pytest.approx(exp[f"settle_{worst_settle}_us"], abs=1e-3)
    assert out["settle_us"] == pytest.approx(settles[-1], abs=1e-3)
    assert out["settle_short_us"] == pytest.approx(max(exp["settle_c_us"], exp["settle_f_us"]),
                                                   abs=1e-3)
    assert out["ripple_pct"] == pytest.approx(exp[f"ripple_{worst_ripple}_pct"], abs=1e-3)
    assert out["ripple_pct"] == pytest.approx(ripples[-1], abs=1e-3)
    assert out["ilim_dc_src_ma"] == pytest.approx(24.0, abs=1e-9)
    assert out["ilim_dc_snk_ma"] == pytest.approx(-27.0, abs=1e-9)


def test_step_settle_values_by_hand(tmp_path):
    """The formulas above, worked once by hand for CASES_A."""
    _write_step(tmp_path, CASES_A)
    out = post_step.figures(tmp_path)
    # a: 10 ns + 1.5 us ln(15 / 4) = 1.99264 us (own final 20 mA, band 4 mA)
    assert out["settle_a_us"] == pytest.approx(0.01 + 1.5 * math.log(15 / 4), abs=1e-3)
    assert out["settle_a_us"] == pytest.approx(1.99264, abs=1e-3)
    # b: 0.6 us ln(19.75 / 4) = 0.95807 us, rising into the lower edge (16 mA)
    assert out["settle_b_us"] == pytest.approx(0.95807, abs=1e-3)
    # c: DC 24 mA, band 19.2-28.8 mA: 10 ns + 0.8 us ln(20 / 8.8) = 0.66677 us
    assert out["settle_c_us"] == pytest.approx(0.66677, abs=1e-3)
    # f: DC -27 mA, band 21.6-32.4 mA (magnitude): 10 ns + 0.6 us ln(20 / 7.4) = 0.60667 us
    assert out["settle_f_us"] == pytest.approx(0.60667, abs=1e-3)
    # g (1.3 x, source): 10 ns + 0.9 us ln(8 / 4) = 0.63383 us; i (1.3 x, sink): band
    # 4.04 mA about 20.2 mA, 10 ns + 0.8 us ln(7 / 4.04) = 0.44973 us
    assert out["settle_g_us"] == pytest.approx(0.63383, abs=1e-3)
    assert out["settle_i_us"] == pytest.approx(0.44973, abs=1e-3)
    # the hard shorts alone: the worse of c (0.66677) and f (0.60667)
    assert out["settle_short_us"] == pytest.approx(0.66677, abs=1e-3)
    # ripple: 3 x 0.1 / 20 = 1.5 %; e (sink): 3 x 0.4 / 20.5 = 5.8537 %
    assert out["ripple_a_pct"] == pytest.approx(1.5, abs=1e-4)
    assert out["ripple_e_pct"] == pytest.approx(5.85366, abs=1e-4)
    assert out["ripple_pct"] == pytest.approx(5.85366, abs=1e-4)


def test_step_one_ohm_cases_use_the_dc_reference(tmp_path):
    """c and f against their own final value would settle later (band 0.2 F around F);
    against the other side's DC limit c never enters the band. The figures must be
    those of the DC limit of their own side."""
    _write_step(tmp_path, CASES_A)
    out = post_step.figures(tmp_path)
    for name, dc_own, dc_other in (("c", DC_SRC, DC_SNK), ("f", DC_SNK, DC_SRC)):
        F, E, tau, A = CASES_A[name]
        want = _settle_us(F, E, tau, A, abs(dc_own))
        own_final = _settle_us(F, E, tau, A, F)
        other_side = _settle_us(F, E, tau, A, abs(dc_other))
        assert abs(want - own_final) > 0.2 and abs(want - other_side) > 0.05
        assert out[f"settle_{name}_us"] == pytest.approx(want, abs=1e-3)


def test_step_one_ohm_final_off_the_dc_limit_never_settles(tmp_path):
    """A 1 Ohm case whose transient settles 25 % below the DC limit is out of the band
    for the whole hold: 10 us, where its own final value would give 1.3 us."""
    cases = dict(CASES_A, c=(18 * mA, 20 * mA, 0.8 * us, 0.10 * mA))
    _write_step(tmp_path, cases, dc=(24 * mA, DC_SNK))
    out = post_step.figures(tmp_path)
    assert _settle_us(18 * mA, 20 * mA, 0.8 * us, 0.1 * mA, 18 * mA) < 2.0
    assert out["settle_c_us"] == pytest.approx(10.0, abs=1e-6)
    assert out["settle_us"] == pytest.approx(10.0, abs=1e-6)


def test_step_sink_cases_are_negative_and_sign_kept(tmp_path):
    """The sink holds are written negative and the DC sink limit is negative; a sink
    current against a positive reference would never settle (10 us)."""
    _write_step(tmp_path, CASES_A)
    t, i = _grid(), _step_wave(CASES_A)
    for name, t_on, t_off, _ in post_step.CASES:
        hold = i[(t > t_on + 1e-7) & (t <= t_off)]
        assert np.all(np.sign(hold) == SIGN[name]), name
    out = post_step.figures(tmp_path)
    for name in "deijf":
        assert 0 < out[f"settle_{name}_us"] < 3.0
        assert out[f"ripple_{name}_pct"] > 0
    # the same file with the DC sink limit given positive: f can no longer settle
    _write_step(tmp_path, CASES_A, dc=(DC_SRC, -DC_SNK))
    assert post_step.figures(tmp_path)["settle_f_us"] == pytest.approx(10.0, abs=1e-6)


@pytest.mark.parametrize("dip_ma", [3.0, 1.0])
def test_step_lim34_dip(tmp_path, dip_ma):
    """Mean over the microsecond before the change is 20 mA (not the 20.5 mA at the
    change); the minimum within 2 us after is 20.5 mA - dip, so the figure is dip - 0.5 mA;
    the deeper 15 mA dip 2.5 us after is outside the window."""
    _write_step(tmp_path, CASES_A, dip_ma=dip_ma)
    out = post_step.figures(tmp_path)
    assert out["lim34_dip_ma"] == pytest.approx(dip_ma - 0.5, abs=1e-6)
    assert out["lim34_after_ma"] == pytest.approx(25.0, abs=1e-6)


def test_step_as_script(tmp_path):
    _write_step(tmp_path, CASES_A)
    r = _run("post_step.py", tmp_path)
    assert r.returncode == 0, r.stderr
    got = _figures(r.stdout)
    exp = _expected(CASES_A)
    assert got["settle_us"] == pytest.approx(exp["settle_a_us"], abs=1e-3)
    assert got["ripple_pct"] == pytest.approx(exp["ripple_e_pct"], abs=1e-3)
    assert got["lim34_dip_ma"] == pytest.approx(2.5, abs=1e-4)
    assert set(exp) <= set(got)


# case 3: each sink hold is -(F + E exp(-x/tau)) after a 10 ns edge from the idle -0.25 mA
K_HOT = 4300                    # 43 us
DC_HOT = -21e-3                 # a dc limit off the finals, so that both figures differ


def _hot_wave(cases):
    k = np.arange(K_HOT + 1)
    i = np.full(k.size, -IDLE)
    for name, t_on, t_off in post_step.CASES_HOT:
        F, E, tau = cases[name]
        k_on, k_off = _k(t_on), _k(t_off)
        seg = np.arange(k_on, k_off + 1)
        v = np.where(seg <= k_on + 1, IDLE + (F + E - IDLE) * (seg - k_on),
                     F + E * np.exp(-(seg - k_on - 1) * DT / tau))
        i[seg] = -v
    return i


def _write_hot(run_dir, cases, dc=DC_HOT):
    t = np.array([float(f"{k * DT:.8e}") for k in range(K_HOT + 1)])
    _write_real(run_dir / "step_hot_wave.txt", t, _hot_wave(cases))
    _write_real(run_dir / "step_dc_snk.txt", [0.0], [dc])


# (F, E, tau): the slowest hold first, then last
HOT_K = {"k": (20 * mA, 6 * mA, 1.0 * us), "l": (20.2 * mA, 7 * mA, 0.6 * us),
         "m": (20.4 * mA, 8 * mA, 0.3 * us)}
HOT_M = {"k": (20 * mA, 6 * mA, 0.3 * us), "l": (20.2 * mA, 7 * mA, 0.6 * us),
         "m": (20.4 * mA, 8 * mA, 1.0 * us)}


@pytest.mark.parametrize("cases, worst", [(HOT_K, "k"), (HOT_M, "m")], ids=["first", "last"])
def test_step_hot_known_answers(tmp_path, cases, worst):
    _write_hot(tmp_path, cases)
    out = post_step.figures_hot(tmp_path)
    for name, (F, E, tau) in cases.items():
        final = (DT + tau * math.log(E / (0.2 * F))) * 1e6
        dc = (DT + tau * math.log(E / (1.2 * abs(DC_HOT) - F))) * 1e6
        assert out[f"settle_{name}_us"] == pytest.approx(final, abs=2e-3), name
        assert out[f"settle_{name}_dc_us"] == pytest.approx(dc, abs=2e-3), name
        assert out[f"peak_{name}_ma"] == pytest.approx((F + E) * 1e3, abs=1e-6), name
    assert out["settle_us"] == pytest.approx(out[f"settle_{worst}_us"], abs=1e-9)
    assert out["settle_us"] == max(out[f"settle_{n}_us"] for n in "klm")
    assert out["ilim_dc_snk_ma"] == pytest.approx(-21.0, abs=1e-9)


def test_step_hot_by_hand(tmp_path):
    """HOT_K's hold k worked once: 10 ns + 1.0 us ln(6 / 4) = 0.4155 us; against 21 mA,
    10 ns + 1.0 us ln(6 / 5.2) = 0.1531 us."""
    _write_hot(tmp_path, HOT_K)
    out = post_step.figures_hot(tmp_path)
    assert out["settle_k_us"] == pytest.approx(0.4155, abs=2e-3)
    assert out["settle_k_dc_us"] == pytest.approx(0.1531, abs=2e-3)
    assert out["peak_k_ma"] == pytest.approx(26.0, abs=1e-6)


def test_step_hot_source_sign_is_not_a_peak(tmp_path):
    """A wave of the wrong sign (the source's) reads a negative peak, never the sink's."""
    _write_hot(tmp_path, HOT_K)
    t = np.array([float(f"{k * DT:.8e}") for k in range(K_HOT + 1)])
    _write_real(tmp_path / "step_hot_wave.txt", t, -_hot_wave(HOT_K))
    out = post_step.figures_hot(tmp_path)
    assert out["peak_k_ma"] < 0


def _write_default(run_dir):
    _write_step(run_dir, CASES_A)


def _write_hot_k(run_dir):
    _write_hot(run_dir, HOT_K)


DEFAULT = (_write_default, post_step.figures, None, DC_SNK)
HOT = (_write_hot_k, post_step.figures_hot, "3", DC_HOT)


@pytest.mark.parametrize("bench, missing", [(DEFAULT, "step_wave.txt"),
                                            (DEFAULT, "step_dc_src.txt"),
                                            (DEFAULT, "step_dc_snk.txt"),
                                            (HOT, "step_hot_wave.txt"),
                                            (HOT, "step_dc_snk.txt")])
def test_step_missing_file(tmp_path, bench, missing):
    write, figures, case, _ = bench
    write(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(MeasError, match="no such file"):
        figures(tmp_path)
    r = _run("post_step.py", tmp_path, case=case)
    assert r.returncode != 0 and "MeasError" in r.stderr and r.stdout == ""


@pytest.mark.parametrize("bench", [DEFAULT, HOT], ids=["default", "hot"])
def test_step_dc_file_with_two_points(tmp_path, bench):
    write, figures, _, dc = bench
    write(tmp_path)
    _write_real(tmp_path / "step_dc_snk.txt", [0.0, 1.0], [dc, dc])
    with pytest.raises(MeasError, match="one operating point"):
        figures(tmp_path)


@pytest.mark.parametrize("garble", ["text", "nan", "two_vectors", "ragged", "empty"])
def test_step_garbled_wave(tmp_path, garble):
    _write_step(tmp_path, CASES_A)
    p = tmp_path / "step_wave.txt"
    lines = p.read_text().splitlines()
    if garble == "text":
        lines[500] = " 5.00000000e-06  i(vam)"
    elif garble == "nan":
        lines[500] = " 5.00000000e-06  nan"
    elif garble == "two_vectors":
        lines = [f"{ln}  {ln}" for ln in lines]
    elif garble == "ragged":
        lines[500] = lines[500].split()[0]
    else:
        lines = []
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasError):
        post_step.figures(tmp_path)
    assert _run("post_step.py", tmp_path).returncode != 0


@pytest.mark.parametrize("t_end_us", [95, 102, 40])
def test_step_truncated_wave(tmp_path, t_end_us):
    """A transient that stopped early (the LIM window, the sink cases) is an error."""
    _write_step(tmp_path, CASES_A)
    p = tmp_path / "step_wave.txt"
    p.write_text("".join(p.read_text().splitlines(True)[:_k(t_end_us * 1e-6) + 1]))
    with pytest.raises(MeasError):
        post_step.figures(tmp_path)


@pytest.mark.parametrize("text", [" 0.00000000e+00  -nan \n", " 0.00000000e+00  i(vam) \n",
                                  " 0.0  2.4e-02  0.0  2.4e-02 \n", "\n"])
def test_step_garbled_dc(tmp_path, text):
    _write_step(tmp_path, CASES_A)
    (tmp_path / "step_dc_src.txt").write_text(text)
    with pytest.raises(MeasError):
        post_step.figures(tmp_path)


# post_loop

F_SWEEP = np.array([float(f"{x:.8e}") for x in np.logspace(0, 9, 9 * 50 + 1)])


def _two_pole(pm, fc, p1=1e3, f=F_SWEEP):
    """Two poles, p2 and A0 set so that |T(fc)| = 1 with margin pm exactly."""
    phi2 = math.radians(180 - pm) - math.atan(fc / p1)
    p2 = fc / math.tan(phi2)
    a0 = math.sqrt((1 + (fc / p1) ** 2) * (1 + (fc / p2) ** 2))
    return a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def _comment_pm(lines, stem):
    """The margin on the comment line of one loop (`* STEM: PM deg at FC kHz`)."""
    hits = [re.fullmatch(rf"\* {stem}: (\S+) deg at \S+ kHz", ln) for ln in lines]
    hits = [h for h in hits if h]
    assert len(hits) == 1, lines
    return float(hits[0].group(1))


def _write_loop(run_dir, stem, T, f=F_SWEEP):
    _write_complex(run_dir / f"{stem}_v.txt", f, T)


def test_two_pole_loop_is_what_it_claims():
    """The synthetic loop itself: |T(fc)| = 1 and 180 + angle T(fc) = pm."""
    for pm, fc in ((50, 1e6), (70, 3e6)):
        t = _two_pole(pm, fc, f=np.array([fc]))[0]
        assert abs(t) == pytest.approx(1.0, rel=1e-12)
        assert 180 + math.degrees(np.angle(t)) == pytest.approx(pm, abs=1e-9)


@pytest.mark.parametrize("pm, fc", [(50, 1e6), (70, 3e6), (30, 2e5)])
def test_loop_known_margin(tmp_path, pm, fc):
    _write_loop(tmp_path, "pm", _two_pole(pm, fc))
    res = post_loop.loop_margins(tmp_path, "pm")
    assert list(res) == ["pm"]
    assert res["pm"][0] == pytest.approx(pm, abs=0.05)
    assert res["pm"][1] == pytest.approx(fc, rel=5e-3)
    lines = post_loop.figure_lines("pm_deg", res)
    got = _figures("\n".join(lines))
    assert got["pm_deg"] == pytest.approx(pm, abs=0.05)
    assert got["pm_fc_khz"] == pytest.approx(fc / 1e3, rel=5e-3)


@pytest.mark.parametrize("names", [("sense_src_a", "sense_src_b"),
                                   ("sense_src_b", "sense_src_a")])
def test_loop_worst_is_smallest_in_both_orders(tmp_path, names, monkeypatch, capsys):
    """50 deg at 1 MHz in one loop, 70 deg at 3 MHz in the other, each name first once:
    the figure is 50 deg and its crossing 1 MHz (the fc of the loop that set it)."""
    low, high = names
    _write_loop(tmp_path, low, _two_pole(50, 1e6))
    _write_loop(tmp_path, high, _two_pole(70, 3e6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post_loop.main(["src_pm_deg=sense_src_*"])
    text = capsys.readouterr().out
    got = _figures(text)
    assert got["src_pm_deg"] == pytest.approx(50, abs=0.05)
    assert got["src_pm_fc_khz"] == pytest.approx(1e3, rel=5e-3)
    comments = [ln for ln in text.splitlines() if ln.startswith("*")]
    assert len(comments) == 2
    assert _comment_pm(comments, low) == pytest.approx(50, abs=0.05)
    assert _comment_pm(comments, high) == pytest.approx(70, abs=0.05)


def test_loop_glob_selects_only_its_loops(tmp_path, monkeypatch, capsys):
    """src and snk figures from one directory: each the worst of its own loops."""
    _write_loop(tmp_path, "sense_src_lo", _two_pole(55, 1e6))
    _write_loop(tmp_path, "sense_src_hi", _two_pole(65, 2e6))
    _write_loop(tmp_path, "sense_snk_lo", _two_pole(45, 5e5))
    _write_loop(tmp_path, "sense_snk_hi", _two_pole(80, 4e6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post_loop.main(["src_pm_deg=sense_src_*", "snk_pm_deg=sense_snk_*"])
    got = _figures(capsys.readouterr().out)
    assert got["src_pm_deg"] == pytest.approx(55, abs=0.05)
    assert got["snk_pm_deg"] == pytest.approx(45, abs=0.05)
    assert got["snk_pm_fc_khz"] == pytest.approx(500, rel=5e-3)


def _middlebrook_pair(T, f=F_SWEEP):
    """Tv = T + (T + 1) r, Ti = T + (T + 1) / r for a driven-to-driving impedance ratio r
    that varies with frequency; (Tv Ti - 1) / (Tv + Ti + 2) = T exactly."""
    r = 0.5 * (1j * f / 5e5) / (1 + 1j * f / 2e6) ** 2
    return T + (T + 1) * r, T + (T + 1) / r


def test_loop_middlebrook_pair_gives_t(tmp_path):
    T = _two_pole(50, 1e6)
    tv, ti = _middlebrook_pair(T)
    _write_complex(tmp_path / "lloop_src_lim3_v.txt", F_SWEEP, tv)
    _write_complex(tmp_path / "lloop_src_lim3_i.txt", F_SWEEP, ti)
    # T_v alone would be read as another margin: the test can see the combination
    pm_v, _ = loop_pm(F_SWEEP, tv)
    assert abs(pm_v - 50) > 20
    f, t = post_loop.read_loop(tmp_path, "lloop_src_lim3")
    np.testing.assert_allclose(t, T, rtol=1e-8)
    res = post_loop.loop_margins(tmp_path, "lloop_*")
    assert list(res) == ["lloop_src_lim3"]
    assert res["lloop_src_lim3"][0] == pytest.approx(50, abs=0.05)
    assert res["lloop_src_lim3"][1] == pytest.approx(1e6, rel=5e-3)


def test_loop_middlebrook_pair_next_to_a_voltage_only_loop(tmp_path):
    """One loop with both files (40 deg through T), one with T_v only (60 deg): the
    worst is the combined one."""
    tv, ti = _middlebrook_pair(_two_pole(40, 8e5))
    _write_complex(tmp_path / "lloop_snk_lim3_v.txt", F_SWEEP, tv)
    _write_complex(tmp_path / "lloop_snk_lim3_i.txt", F_SWEEP, ti)
    _write_loop(tmp_path, "lloop_src_lim3", _two_pole(60, 1e6))
    lines = post_loop.figure_lines("pm_deg", post_loop.loop_margins(tmp_path, "lloop_*"))
    got = _figures("\n".join(lines))
    assert got["pm_deg"] == pytest.approx(40, abs=0.05)
    assert got["pm_fc_khz"] == pytest.approx(800, rel=5e-3)


def test_loop_pair_with_different_sweeps_fails(tmp_path):
    tv, ti = _middlebrook_pair(_two_pole(50, 1e6))
    _write_complex(tmp_path / "x_v.txt", F_SWEEP, tv)
    _write_complex(tmp_path / "x_i.txt", F_SWEEP * 1.01, ti)
    with pytest.raises(MeasError, match="different sweeps"):
        post_loop.loop_margins(tmp_path, "x")
    _write_complex(tmp_path / "x_i.txt", F_SWEEP[:-1], ti[:-1])
    with pytest.raises(MeasError, match="different sweeps"):
        post_loop.loop_margins(tmp_path, "x")


@pytest.mark.parametrize("bad", ["saturated", "narrow"])
def test_loop_without_crossing_leaves_figure_unprinted(tmp_path, bad, monkeypatch, capsys):
    """A saturated loop (|T| < 1 everywhere) or a sweep that ends above the crossing:
    its figure is absent with a comment line saying why, even next to a good loop of
    the same glob; the other figure is still printed."""
    _write_loop(tmp_path, "sense_src_ok", _two_pole(60, 1e6))
    if bad == "saturated":
        _write_loop(tmp_path, "sense_src_bad", 0.5 / (1 + 1j * F_SWEEP / 1e3))
    else:
        f = F_SWEEP[F_SWEEP <= 1e5]
        _write_loop(tmp_path, "sense_src_bad", _two_pole(50, 1e6, f=f), f=f)
    _write_loop(tmp_path, "sense_snk_ok", _two_pole(50, 1e6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post_loop.main(["src_pm_deg=sense_src_*", "snk_pm_deg=sense_snk_*"])
    lines = capsys.readouterr().out.splitlines()
    got = _figures("\n".join(lines))
    assert "src_pm_deg" not in got and "src_pm_fc_khz" not in got
    assert got["snk_pm_deg"] == pytest.approx(50, abs=0.05)
    assert "* src_pm_deg not printed: a loop above has no measurable margin" in lines
    why = "sweep must start lower" if bad == "saturated" else "sweep must end higher"
    assert any(ln.startswith("* sense_src_bad: no margin:") and why in ln for ln in lines)
    assert _comment_pm(lines, "sense_src_ok") == pytest.approx(60, abs=0.05)
    assert all(ln.startswith("*") or re.fullmatch(r"\w+ = \S+", ln) for ln in lines)


def test_loop_without_crossing_as_script(tmp_path):
    _write_loop(tmp_path, "pm", 0.5 / (1 + 1j * F_SWEEP / 1e3))
    _write_loop(tmp_path, "lloop_src", _two_pole(45, 1e6))
    r = _run("post_loop.py", tmp_path, "pm_deg=pm", "lim_pm_deg=lloop_*")
    assert r.returncode == 0, r.stderr
    got = _figures(r.stdout)
    assert "pm_deg" not in got
    assert got["lim_pm_deg"] == pytest.approx(45, abs=0.05)
    assert "* pm_deg not printed: a loop above has no measurable margin" in r.stdout


def test_loop_as_script_known_answer(tmp_path):
    _write_loop(tmp_path, "pm", _two_pole(50, 1e6))
    r = _run("post_loop.py", tmp_path, "pm_deg=pm")
    assert r.returncode == 0, r.stderr
    got = _figures(r.stdout)
    assert got == {"pm_deg": pytest.approx(50, abs=0.05),
                   "pm_fc_khz": pytest.approx(1e3, rel=5e-3)}


def test_loop_missing_file(tmp_path, monkeypatch):
    _write_loop(tmp_path, "sense_src_a", _two_pole(50, 1e6))
    with pytest.raises(MeasError, match="no loop file matches"):
        post_loop.loop_margins(tmp_path, "pm")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasError):
        post_loop.main(["src_pm_deg=sense_src_*", "pm_deg=pm"])
    r = _run("post_loop.py", tmp_path, "pm_deg=pm")
    assert r.returncode == 1 and "no loop file matches" in r.stderr
    assert _figures(r.stdout) == {}


def _write_current(run_dir, stem, T, f=F_SWEEP):
    _write_complex(run_dir / f"{stem}_i.txt", f, T)


@pytest.mark.parametrize("pm, fc", [(62, 3e6), (45, 8e5)])
def test_loop_current_injection_known_margin(tmp_path, pm, fc):
    """A loop broken by current injection alone (LOOP_i.txt) is read as T_i itself."""
    _write_current(tmp_path, "lloop_src_lim0", _two_pole(pm, fc))
    res = post_loop.loop_margins(tmp_path, "lloop_*")
    assert list(res) == ["lloop_src_lim0"]
    assert res["lloop_src_lim0"][0] == pytest.approx(pm, abs=0.05)
    assert res["lloop_src_lim0"][1] == pytest.approx(fc, rel=5e-3)
    r = _run("post_loop.py", tmp_path, "pm_deg=lloop_*")
    assert r.returncode == 0, r.stderr
    assert _figures(r.stdout) == {"pm_deg": pytest.approx(pm, abs=0.05),
                                  "pm_fc_khz": pytest.approx(fc / 1e3, rel=5e-3)}


@pytest.mark.parametrize("names", [("lloop_snk_lim7", "lloop_src_lim0"),
                                   ("lloop_src_lim0", "lloop_snk_lim7")])
def test_loop_current_injection_worst_in_both_orders(tmp_path, names):
    """48 deg at 5 MHz in one current-injection loop, 62 deg at 3 MHz in the other."""
    low, high = names
    _write_current(tmp_path, low, _two_pole(48, 5e6))
    _write_current(tmp_path, high, _two_pole(62, 3e6))
    got = _figures("\n".join(post_loop.figure_lines(
        "pm_deg", post_loop.loop_margins(tmp_path, "lloop_*"))))
    assert got["pm_deg"] == pytest.approx(48, abs=0.05)
    assert got["pm_fc_khz"] == pytest.approx(5e3, rel=5e-3)


def test_loop_current_injection_next_to_a_voltage_loop(tmp_path):
    """A current-injection loop (40 deg) beside a voltage-injection one (60 deg): both are
    loops, and the worst is the current-injection one."""
    _write_loop(tmp_path, "lloop_src_lim3", _two_pole(60, 1e6))
    _write_current(tmp_path, "lloop_snk_lim3", _two_pole(40, 8e5))
    res = post_loop.loop_margins(tmp_path, "lloop_*")
    assert sorted(res) == ["lloop_snk_lim3", "lloop_src_lim3"]
    r = _run("post_loop.py", tmp_path, "pm_deg=lloop_*")
    assert r.returncode == 0, r.stderr
    assert _figures(r.stdout)["pm_deg"] == pytest.approx(40, abs=0.05)


def test_loop_current_injection_with_the_wrong_sign_has_no_margin(tmp_path):
    """-T (an ammeter turned round) is positive feedback at low frequency: no figure."""
    _write_current(tmp_path, "lloop_src_lim7", -_two_pole(62, 3e6))
    lines = post_loop.figure_lines("pm_deg", post_loop.loop_margins(tmp_path, "lloop_*"))
    assert "pm_deg" not in _figures("\n".join(lines))
    assert any("not negative feedback" in ln for ln in lines)


def _garble(path, garble):
    """Spoil a written loop file: a text line, a NaN, two columns, a short row, or empty."""
    lines = path.read_text().splitlines()
    if garble == "text":
        lines[10] = "frequency re im"
    elif garble == "nan":
        lines[10] = " 1.58489319e+00  nan  0.0"
    elif garble == "real_columns":
        lines = [" ".join(ln.split()[:2]) for ln in lines]
    elif garble == "ragged":
        lines[10] = " ".join(lines[10].split()[:2])
    elif garble == "empty":
        lines = []
    else:
        raise ValueError(garble)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("garble", ["text", "nan", "real_columns", "empty"])
def test_loop_current_injection_garbled_file(tmp_path, garble):
    _write_current(tmp_path, "lloop_snk_lim0", _two_pole(50, 1e6))
    _garble(tmp_path / "lloop_snk_lim0_i.txt", garble)
    with pytest.raises(MeasError):
        post_loop.loop_margins(tmp_path, "lloop_*")
    r = _run("post_loop.py", tmp_path, "pm_deg=lloop_*")
    assert r.returncode == 1 and "MeasError" in r.stderr
    assert _figures(r.stdout) == {}


def test_loop_current_injection_on_a_known_circuit(tmp_path):
    """tests/cases/lloop_injection.sp breaks a linear loop as the lloop bench does (two
    ammeters, the AC current between them, T = -i(vys)/i(vxs)); its return ratio is
    A + 10 kOhm / 1 MOhm with A = 100 / ((1 + jf/10 kHz)(1 + jf/2 MHz)), so a turned sign
    or a lost factor shows."""
    deck = ROOT / "tests" / "cases" / "lloop_injection.sp"
    r = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                       text=True, timeout=60)
    assert r.returncode == 0, r.stdout + r.stderr
    f, t = post_loop.read_loop(tmp_path, "lloop_known")
    expected = 100 / ((1 + 1j * f / 1e4) * (1 + 1j * f / 2e6)) + 0.01
    np.testing.assert_allclose(t, expected, rtol=1e-4)
    pm, fc = loop_pm(f, expected)
    res = post_loop.loop_margins(tmp_path, "lloop_known")
    assert res["lloop_known"][0] == pytest.approx(pm, abs=0.05)
    assert res["lloop_known"][1] == pytest.approx(fc, rel=5e-3)
    assert pm == pytest.approx(66.75, abs=0.05)


@pytest.mark.parametrize("garble", ["text", "nan", "real_columns", "ragged", "empty",
                                    "i_text"])
def test_loop_garbled_file(tmp_path, garble):
    T = _two_pole(50, 1e6)
    _write_loop(tmp_path, "pm", T)
    if garble == "i_text":
        _, ti = _middlebrook_pair(T)
        q = tmp_path / "pm_i.txt"
        _write_complex(q, F_SWEEP, ti)
        assert "e+05" in q.read_text()
        q.write_text(q.read_text().replace("e+05", "e+O5", 1))
    else:
        _garble(tmp_path / "pm_v.txt", garble)
    with pytest.raises(MeasError):
        post_loop.loop_margins(tmp_path, "pm")
    r = _run("post_loop.py", tmp_path, "pm_deg=pm")
    assert r.returncode == 1 and "MeasError" in r.stderr
    assert _figures(r.stdout) == {}


@pytest.mark.parametrize("argv", [[], ["pm_deg"], ["=pm"], ["pm_deg="]])
def test_loop_bad_arguments(tmp_path, argv, monkeypatch):
    _write_loop(tmp_path, "pm", _two_pole(50, 1e6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as e:
        post_loop.main(argv)
    assert e.value.code not in (0, None)
    r = _run("post_loop.py", tmp_path, *argv)
    assert r.returncode != 0 and _figures(r.stdout) == {}


# post_startup

def _startup_wave(sign=1.0, tail=0.15, offset=0.0):
    """A 0.3 V excursion over 0 to 10 us, then sign tail exp(-(t - 10 us) / 2 us)."""
    t = np.array([float(f"{k * 20e-9:.8e}") for k in range(2001)])
    err = np.where(t < 10e-6, -0.3 * np.sin(np.pi * t / 10e-6),
                   sign * tail * np.exp(-(t - 10e-6) / 2e-6) + offset)
    return t, err


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("tail", [0.15, 0.6])
def test_startup_known_settle(tmp_path, sign, tail):
    t, err = _startup_wave(sign, tail)
    _write_real(tmp_path / "startup_wave.txt", t, err)
    r = _run("post_startup.py", tmp_path)
    assert r.returncode == 0, r.stderr
    got = _figures(r.stdout)
    assert list(got) == ["settle_us"]
    assert got["settle_us"] == pytest.approx(10 + 2 * math.log(tail / 0.01), abs=2e-3)


def test_startup_never_settles_is_the_whole_run(tmp_path):
    """An output 15 mV off at the end of the run has not settled: 40 us, not 0."""
    t, err = _startup_wave(1.0, 0.15, offset=0.015)
    _write_real(tmp_path / "startup_wave.txt", t, err)
    r = _run("post_startup.py", tmp_path)
    assert r.returncode == 0, r.stderr
    assert _figures(r.stdout)["settle_us"] == pytest.approx(40.0, abs=1e-6)


def test_startup_missing_file(tmp_path):
    r = _run("post_startup.py", tmp_path)
    assert r.returncode != 0 and "no such file" in r.stderr
    assert _figures(r.stdout) == {}


@pytest.mark.parametrize("garble", ["text", "nan", "two_vectors", "empty"])
def test_startup_garbled_file(tmp_path, garble):
    t, err = _startup_wave()
    p = tmp_path / "startup_wave.txt"
    _write_real(p, t, err)
    lines = p.read_text().splitlines()
    if garble == "text":
        lines[100] = " 2.00000000e-06  v(opa)"
    elif garble == "nan":
        lines[100] = " 2.00000000e-06  nan"
    elif garble == "two_vectors":
        lines = [f"{ln}  {ln}" for ln in lines]
    else:
        lines = []
    p.write_text("\n".join(lines) + "\n")
    r = _run("post_startup.py", tmp_path)
    assert r.returncode != 0 and "MeasError" in r.stderr
    assert _figures(r.stdout) == {}


# post_step, case 1: code change while the source sits in limit

def _code_wave(dip_ma, bump_ma, t_end=30e-6):
    """20 mA with a triangular dip after the first LIM_SNK step and a bump after the
    second, each 0.4 us wide at its base."""
    t = np.arange(0, t_end + 1e-12, 10e-9)
    i = np.full_like(t, 20e-3)
    for t0, a in ((10.5e-6, -dip_ma), (20.5e-6, bump_ma)):
        i += a * 1e-3 * np.clip(1 - np.abs(t - t0) / 0.2e-6, 0, None)
    return t, i


@pytest.mark.parametrize("dip, bump, want", [(0.6, 0.9, 4.5), (0.9, 0.6, -4.5)])
def test_code_change_worst_in_both_orders(dip, bump, want):
    out = post_step.code_change_figures(*_code_wave(dip, bump))
    assert out["code_change_pct"] == pytest.approx(want, abs=0.05)
    assert out["code_change_before_ma"] == pytest.approx(20.0, abs=1e-6)


def test_code_change_outside_the_windows_is_not_counted():
    t, i = _code_wave(0.2, 0.3)
    i[(t > 26e-6) & (t < 27e-6)] += 5e-3              # after the second window
    i[(t > 5e-6) & (t < 8e-6)] -= 5e-3                # before the first
    assert post_step.code_change_figures(t, i)["code_change_pct"] == pytest.approx(1.5, abs=0.05)


def test_code_change_truncated_or_unordered():
    with pytest.raises(MeasError):
        post_step.code_change_figures(*_code_wave(0.5, 0.5, t_end=24e-6))
    with pytest.raises(MeasError, match="order"):
        post_step.code_change_figures(*_code_wave(0.5, 0.5), t_steps=(20e-6, 10e-6))


def test_code_change_as_script(tmp_path):
    _write_real(tmp_path / "step_code_wave.txt", *_code_wave(0.6, 0.9))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CASE="1")
    r = subprocess.run([sys.executable, str(BENCHES / "post_step.py")], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    assert _figures(r.stdout)["code_change_pct"] == pytest.approx(4.5, abs=0.05)
    (tmp_path / "step_code_wave.txt").unlink()
    r = subprocess.run([sys.executable, str(BENCHES / "post_step.py")], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0 and r.stdout == ""


def test_code_change_case_2_reads_the_sink_current_into_out(tmp_path):
    t, i = _code_wave(0.6, 0.9)
    _write_real(tmp_path / "step_code_wave.txt", t, -i)          # sinking: negative
    out = post_step.figures_code(tmp_path, sign=-1)
    assert out["code_change_pct"] == pytest.approx(4.5, abs=0.05)
    assert out["code_change_before_ma"] == pytest.approx(20.0, abs=1e-6)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CASE="2")
    r = subprocess.run([sys.executable, str(BENCHES / "post_step.py")], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    assert _figures(r.stdout)["code_change_pct"] == pytest.approx(4.5, abs=0.05)
    env["SIGNOFF_CASE"] = "3"
    r = subprocess.run([sys.executable, str(BENCHES / "post_step.py")], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0 and r.stdout == ""
