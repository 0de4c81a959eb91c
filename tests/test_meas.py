"""Tests of meas.wave."""
import math
from pathlib import Path

import numpy as np
import pytest

from meas.wave import (MeasError, db, err_pct, interp_at, loop_pm, read_wrdata,
                       ripple_pct, sar, sar_trace, settle_time, window_mean,
                       worst_abs, worst_max, worst_min)

CASES = Path(__file__).parent / "cases"


def test_meas_error_is_value_error():
    assert issubclass(MeasError, ValueError)


# read_wrdata

def test_read_real_two_vectors():
    x, (a, b) = read_wrdata(CASES / "wr_real2.txt", nvec=2)
    np.testing.assert_array_equal(x, [0, 1e-9, 3e-9, 7e-9])
    np.testing.assert_array_equal(a, [1.8, 1.7, 1.6, 1.5])
    np.testing.assert_array_equal(b, [0.9, 0.8, 0.75, 0.725])


def test_read_complex_two_vectors():
    f, (h1, h2) = read_wrdata(CASES / "wr_complex2.txt", nvec=2, complex=True)
    np.testing.assert_array_equal(f, [1, 10, 100])
    np.testing.assert_array_equal(h1, [100 - 1j, 50 - 20j, 1 - 3j])
    np.testing.assert_array_equal(h2, [2, 3 + 0.5j, 4 + 0.25j])


def test_read_complex_single_vector():
    x, (h,) = read_wrdata(CASES / "wr_oddcols.txt", nvec=1, complex=True)
    np.testing.assert_array_equal(h, [1.8 + 0j, 1.7 + 1e-9j])


@pytest.mark.parametrize("name, kw, msg", [
    ("wr_missing.txt", {}, "no such file"),
    ("wr_empty.txt", {}, "empty"),
    ("wr_header.txt", {}, "non-numeric"),
    ("wr_nonnumeric.txt", {}, "non-numeric"),
    ("wr_ragged.txt", {}, "columns"),
    ("wr_nan.txt", {}, "NaN"),
    ("wr_inf.txt", {}, "NaN or inf"),
    ("wr_xdiff.txt", {}, "x column"),
    ("wr_oddcols.txt", {}, "multiple of 2"),
    ("wr_real2.txt", {"complex": True}, "multiple of 3"),
    ("wr_real2.txt", {"nvec": 3}, "3 expected"),
    ("wr_real2.txt", {"nvec": 1}, "1 expected"),
])
def test_read_bad_input(name, kw, msg):
    with pytest.raises(MeasError, match=msg):
        read_wrdata(CASES / name, **kw)


# window_mean and ripple

def test_window_mean_is_time_weighted():
    t = [0, 0.1, 0.2, 0.3, 4.0]          # crowded start: a plain average gives 0.92
    assert window_mean(t, t, 0, 4) == pytest.approx(2.0, rel=1e-12)


def test_window_mean_interpolates_window_ends():
    t = [0, 0.1, 0.2, 0.3, 4.0]
    assert window_mean(t, t, 0.05, 3.0) == pytest.approx((0.05 + 3.0) / 2, rel=1e-12)


def _sine(mean, amp, n=20001):
    t = 4e-6 * np.linspace(0, 1, n) ** 2          # non-uniform steps, 4 periods of 1 us
    return t, mean + amp * np.sin(2 * np.pi * t / 1e-6)


@pytest.mark.parametrize("mean", [1.2, -1.2])
def test_mean_and_ripple_of_sine(mean):
    t, y = _sine(mean, 0.06)
    assert window_mean(t, y, 1e-6, 3e-6) == pytest.approx(mean, abs=1e-6)
    assert ripple_pct(t, y, 1e-6, 3e-6) == pytest.approx(10.0, abs=1e-3)   # 0.12 / 1.2


def test_ripple_of_ramp_window():
    t = np.array([0, 1, 2, 3, 4.0])
    y = np.array([1.0, 1.0, 1.1, 1.0, 0.9])
    # window [1, 4]: mean = (1.05 + 1.05 + 0.95) / 3; p-p = 0.2
    assert ripple_pct(t, y, 1, 4) == pytest.approx(100 * 0.2 / (3.05 / 3), rel=1e-12)


@pytest.mark.parametrize("t0, t1, msg", [
    (0.5, 1.5, "1 samples"),        # only one sample inside
    (2.0, 1.0, "empty window"),
    (1.0, 1.0, "empty window"),
    (-1.0, 3.0, "outside"),
    (1.0, 5.0, "outside"),
])
def test_window_errors(t0, t1, msg):
    t = [0, 1, 2, 3, 4]
    for fn in (window_mean, ripple_pct):
        with pytest.raises(MeasError, match=msg):
            fn(t, [1, 2, 3, 4, 5], t0, t1)


def test_ripple_zero_mean_and_nan():
    with pytest.raises(MeasError, match="zero"):
        ripple_pct([0, 1, 2], [-1, 0, 1], 0, 2)
    with pytest.raises(MeasError, match="NaN"):
        window_mean([0, 1, 2, 3], [1, np.nan, 1, 1], 0, 3)
    with pytest.raises(MeasError, match="non-decreasing"):
        window_mean([0, 2, 1, 3], [1, 1, 1, 1], 0, 3)


# settle_time

RING_T = np.arange(7.0)
RING_Y = np.array([0, 1.5, 0.5, 1.2, 0.95, 1.0, 1.0])


def test_settle_last_exit_from_above():
    # last outside sample 1.2 at t=3, next 0.95 inside: re-enters at 1.1, t = 3.4
    assert settle_time(RING_T, RING_Y, 1.0, 0.1, 0.0) == pytest.approx(3.4, abs=1e-12)


def test_settle_last_exit_from_below():
    assert settle_time(RING_T, 2 - RING_Y, 1.0, 0.1, 0.0) == pytest.approx(3.4, abs=1e-12)


def test_settle_measured_from_t0():
    assert settle_time(RING_T, RING_Y, 1.0, 0.1, 0.5) == pytest.approx(2.9, abs=1e-12)


def test_settle_interpolated_t0_outside_band():
    # only y(t0) = 0.5 (interpolated) is outside; band entered at y = 0.9, t = 0.9
    assert settle_time([0, 1, 2], [0, 1, 1], 1.0, 0.1, 0.5) == pytest.approx(0.4, abs=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_exponential(sign):
    tau, tstep = 1e-6, 1e-6
    t = np.concatenate((np.linspace(0, tstep, 11), tstep + 20e-6 * np.linspace(0, 1, 4001)[1:] ** 2))
    y = np.where(t < tstep, 0, 1 - np.exp(-(t - tstep) / tau))
    y = 1 + sign * (y - 1)
    ts = settle_time(t, y, 1.0, 0.01, tstep)
    assert ts == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settle_inside_throughout_is_zero():
    assert settle_time(RING_T, RING_Y, 1.0, 0.1, 4.0) == 0.0


def test_settle_never_settled():
    y = RING_Y.copy()
    y[-1] = 1.2
    assert settle_time(RING_T, y, 1.0, 0.1, 1.0) == 5.0


@pytest.mark.parametrize("kw, msg", [
    ({"t0": -0.1}, "outside"),
    ({"t0": 6.0}, "outside"),
    ({"t0": 7.0}, "outside"),
    ({"tol": 0.0}, "tol"),
    ({"tol": -0.1}, "tol"),
    ({"target": float("nan")}, "not finite"),
])
def test_settle_errors(kw, msg):
    args = {"target": 1.0, "tol": 0.1, "t0": 0.0, **kw}
    with pytest.raises(MeasError, match=msg):
        settle_time(RING_T, RING_Y, **args)


def test_settle_nan():
    with pytest.raises(MeasError, match="NaN"):
        settle_time(RING_T, np.where(RING_T == 3, np.nan, RING_Y), 1.0, 0.1, 0.0)


# loop_pm

F = np.logspace(0, 10, 1001)                 # 100 points a decade


def _poles(f, a0, poles):
    s = 1j * f
    return a0 / np.prod([1 + s / p for p in poles], axis=0)


def _unity(a0, poles):
    lo, hi = 1.0, 1e10                       # bisection of |T| = 1 in log f
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(_poles(mid, a0, poles)) > 1 else (lo, mid)
    return lo


@pytest.mark.parametrize("poles", [(1e3, 5e6), (1e3, 2e7), (1e2, 1e5, 1e5)])
def test_pm_pole_loops(poles):
    a0 = 1e4
    fc = _unity(a0, poles)
    pm_ref = 180 - sum(math.degrees(math.atan(fc / p)) for p in poles)
    pm, fcm = loop_pm(F, _poles(F, a0, poles))
    assert pm == pytest.approx(pm_ref, abs=0.05)
    assert fcm == pytest.approx(fc, rel=5e-3)


def test_pm_unstable_loop_is_negative():
    # three poles: phase passes -180 before |T| = 1; the unwrapped PM is < 0
    pm, _ = loop_pm(F, _poles(F, 1e4, (1e2, 1e5, 1e5)))
    assert pm < -10


def _shaped(mag_knots, ph_knots):
    lf = np.log10(F)
    m = np.interp(lf, *zip(*mag_knots))
    ph = np.interp(lf, *zip(*ph_knots))
    return 10 ** (m / 20) * np.exp(1j * np.radians(ph))


MAG3 = [(0, 40), (4, 20), (5, -20), (6, 20), (7, -20), (10, -80)]  # |T|=1 at 10^4.5, 10^5.5, 10^6.5


@pytest.mark.parametrize("phases, worst", [
    ((-120, -150, -100), (30, 10 ** 5.5)),
    ((-150, -120, -100), (30, 10 ** 4.5)),
    ((-100, -120, -150), (30, 10 ** 6.5)),
    ((-130, -100, -110), (50, 10 ** 4.5)),
])
def test_pm_several_crossings_worst(phases, worst):
    ph = [(0, 0)] + list(zip((4.5, 5.5, 6.5), phases)) + [(10, -170)]
    pm, fc = loop_pm(F, _shaped(MAG3, ph))
    assert pm == pytest.approx(worst[0], abs=1e-6)
    assert fc == pytest.approx(worst[1], rel=1e-6)


def test_pm_errors():
    t = _poles(F, 1e4, (1e3, 5e6))
    with pytest.raises(MeasError, match="lowest frequency"):
        loop_pm(F, 0.5 * t / t[0])                   # |T| < 1 from the start
    with pytest.raises(MeasError, match="highest frequency"):
        loop_pm(F, _poles(F, 1e4, (1e3,)) + 2)       # never falls below 1
    with pytest.raises(MeasError, match="sign"):
        loop_pm(F, -t)                               # positive feedback
    with pytest.raises(MeasError, match="NaN"):
        loop_pm(F, np.where(F == F[500], np.nan, t))
    with pytest.raises(MeasError, match="increasing"):
        loop_pm(F[::-1], t[::-1])


# small figures

def test_db():
    assert db(10) == pytest.approx(20)
    assert db(-0.1) == pytest.approx(-20)
    assert db(100j) == pytest.approx(40)
    np.testing.assert_allclose(db([1, 1000]), [0, 60])
    for bad in (0, float("nan"), []):
        with pytest.raises(MeasError):
            db(bad)


@pytest.mark.parametrize("fn, values, want", [
    (worst_abs, [1, -3, 2], -3), (worst_abs, [-1, 3, -2], 3),
    (worst_abs, [3, -1], 3), (worst_abs, [-1, 3], 3),
    (worst_abs, [-2, 2], -2), (worst_abs, [2, -2], 2),
    (worst_max, [1, 5, 2], 5), (worst_max, [5, 1], 5), (worst_max, [-5, -1], -1),
    (worst_min, [1, -5, 2], -5), (worst_min, [-5, 1], -5), (worst_min, [1, -5], -5),
])
def test_worst(fn, values, want):
    assert fn(values) == want


@pytest.mark.parametrize("fn", [worst_abs, worst_max, worst_min])
def test_worst_errors(fn):
    with pytest.raises(MeasError, match="no values"):
        fn([])
    with pytest.raises(MeasError, match="NaN"):
        fn([1, float("nan"), 3])


def test_err_pct():
    assert err_pct(1.1, 1.0) == pytest.approx(10)
    assert err_pct(0.9, 1.0) == pytest.approx(-10)
    assert err_pct(1.0, 0.8) == pytest.approx(25)     # relative to nominal, not value
    assert err_pct(-1.1, -1.0) == pytest.approx(10)
    with pytest.raises(MeasError, match="zero"):
        err_pct(1.0, 0.0)
    with pytest.raises(MeasError, match="finite"):
        err_pct(float("nan"), 1.0)


def test_interp_at():
    assert interp_at([1, 2, 3], [10, 20, 40], 2.5) == pytest.approx(30)
    assert interp_at([3, 2, 1], [40, 20, 10], 2.5) == pytest.approx(30)
    assert interp_at([1, 100], [0, 2], 10, log=True) == pytest.approx(1)
    assert interp_at([100, 1], [2, 0], 10, log=True) == pytest.approx(1)
    assert interp_at([1, 100], [0, 2], 10) == pytest.approx(18 / 99)
    assert interp_at([1, 3], [1 + 1j, 3 - 1j], 2) == pytest.approx(2 + 0j)
    assert interp_at([1, 2, 3], [10, 20, 40], 3) == 40


@pytest.mark.parametrize("x, x0, kw, msg", [
    ([1, 2, 3], 0.5, {}, "outside"),
    ([1, 2, 3], 3.5, {}, "outside"),
    ([3, 2, 1], 3.5, {}, "outside"),
    ([1, 3, 2], 2.5, {}, "monotonic"),
    ([1, 2, 2], 1.5, {}, "monotonic"),
    ([-1, 2, 3], 2.5, {"log": True}, "x > 0"),
])
def test_interp_errors(x, x0, kw, msg):
    with pytest.raises(MeasError, match=msg):
        interp_at(x, [1, 2, 3], x0, **kw)


# sar

@pytest.mark.parametrize("k", range(32))
def test_sar_threshold(k):
    calls = []

    def flag(code):
        calls.append(code)
        return code <= k

    code, fail = sar(flag, 5)
    assert code == k
    assert fail == (k in (0, 31))
    assert len(calls) == 5


def test_sar_msb_first():
    code, fail, trace = sar_trace(lambda c: c <= 16, 5)
    assert trace == [(16, True), (24, False), (20, False), (18, False), (17, False)]
    assert (code, fail) == (16, False)
    _, _, trace = sar_trace(lambda c: c <= 5, 3)
    assert [t for t, _ in trace] == [4, 6, 5]


@pytest.mark.parametrize("stuck, want", [(True, 31), (False, 0)])
def test_sar_stuck_flag_fails(stuck, want):
    code, fail, trace = sar_trace(lambda c: stuck, 5)
    assert (code, fail) == (want, True)
    assert len(trace) == 5


def test_sar_errors():
    with pytest.raises(MeasError, match="not a bool"):
        sar(lambda c: None)
    with pytest.raises(MeasError, match="bits"):
        sar(lambda c: True, 0)


# middlebrook

def _two_sided(T, z_ratio):
    """Tv = T + (T + 1) r and Ti = T + (T + 1) / r for the impedance ratio r."""
    r = z_ratio
    return T + (T + 1) * r, T + (T + 1) / r


def test_middlebrook_recovers_T_for_any_impedance_ratio():
    from meas.wave import middlebrook
    f = np.logspace(0, 8, 200)
    T = 1e4 / (1 + 1j * f / 10) / (1 + 1j * f / 3e6)
    for r in (1e-3, 0.5, 2.0, 30.0):
        Tv, Ti = _two_sided(T, r)
        assert np.allclose(middlebrook(Tv, Ti), T, rtol=1e-9)


def test_middlebrook_is_not_either_injection_alone():
    from meas.wave import middlebrook, loop_pm
    f = np.logspace(0, 9, 400)
    T = 1e4 / (1 + 1j * f / 10) / (1 + 1j * f / 3e6)
    Tv, Ti = _two_sided(T, 1.0)
    pm_true, _ = loop_pm(f, T)
    pm_v, _ = loop_pm(f, Tv)
    assert abs(loop_pm(f, middlebrook(Tv, Ti))[0] - pm_true) < 0.01
    assert abs(pm_v - pm_true) > 1.0
    # swapping the two injections changes nothing (the formula is symmetric)
    assert np.allclose(middlebrook(Ti, Tv), T)


def test_middlebrook_rejects_garbled_input():
    from meas.wave import middlebrook, MeasError
    with pytest.raises(MeasError):
        middlebrook(np.ones(3), np.ones(4))
    with pytest.raises(MeasError):
        middlebrook(np.array([1.0, np.nan]), np.ones(2))
    with pytest.raises(MeasError):
        middlebrook(np.array([]), np.array([]))
    with pytest.raises(MeasError):
        middlebrook(np.array([-1.0]), np.array([-1.0]))


def test_loop_pm_leading_phase_is_measured_from_plus_180():
    """A loop whose phase leads at the crossing (a second loop sharing the node can do
    that): |T| = 10 / sqrt(1 + (f/1k)^2) crosses 1 at 9.95 kHz, where the phase, rising
    as 60 f / (f + 1k) degrees, is 54.52 deg: the margin is 125.48, not 234.52."""
    f = np.logspace(0, 8, 801)
    mag = 10 / np.sqrt(1 + (f / 1e3) ** 2)
    ph = 60 * f / (f + 1e3)
    T = mag * np.exp(1j * np.radians(ph))
    fc_exp = 1e3 * np.sqrt(99)
    ph_exp = 60 * fc_exp / (fc_exp + 1e3)
    pm, fc = loop_pm(f, T)
    assert fc == pytest.approx(fc_exp, rel=0.01)
    assert pm == pytest.approx(180 - ph_exp, abs=0.2)
    assert pm == pytest.approx(125.48, abs=0.2)
    # the mirror image, lagging by as much, reads the same margin
    pm2, _ = loop_pm(f, np.conj(T))
    assert pm2 == pytest.approx(pm, abs=1e-9)


def test_loop_pm_past_minus_180_is_negative():
    f = np.logspace(0, 9, 901)
    s = 1j * f
    T = 1e3 / (1 + s / 1e3) / (1 + s / 1e4) / (1 + s / 2e4)
    pm, _ = loop_pm(f, T)
    assert pm < 0
