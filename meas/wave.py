"""Waveform measurements for the guepard-drive ngspice benches.

Every function either returns a number it could compute from the data or
raises MeasError. A missing file, an unparsed token, NaN, an empty window or
a sweep too narrow to hold the answer is an error, never a zero or a pass.
"""
from __future__ import annotations

import math
from pathlib import Path
from typing import Callable

import numpy as np


class MeasError(ValueError):
    """A measurement that cannot be made from the data it was given."""


# ----------------------------------------------------------------- reading

def read_wrdata(path, nvec=None, complex=False):
    """Read an ngspice ``wrdata`` file; return ``(x, [y1, y2, ...])``.

    Layout: whitespace-separated numeric columns, no header line. Each
    vector is written with its own copy of the scale, ``x y`` for real data
    and ``x re im`` for complex (AC) data, so a row is ``x1 y1 x2 y2 ...`` or
    ``x1 re1 im1 x2 re2 im2 ...``. All x columns must be equal. Blank lines
    are ignored. ``nvec``, if given, is the exact number of vectors expected.
    """
    p = Path(path)
    if not p.is_file():
        raise MeasError(f"{p}: no such file")
    rows = []
    for no, line in enumerate(p.read_text().splitlines(), 1):
        toks = line.split()
        if not toks:
            continue
        try:
            rows.append([float(t) for t in toks])
        except ValueError:
            raise MeasError(f"{p}:{no}: non-numeric token in {line.strip()!r}") from None
        if len(rows[-1]) != len(rows[0]):
            raise MeasError(f"{p}:{no}: {len(rows[-1])} columns, "
                            f"expected {len(rows[0])} as on the first row")
    if not rows:
        raise MeasError(f"{p}: empty file")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        r = int(np.argwhere(~np.isfinite(data))[0][0])
        raise MeasError(f"{p}: NaN or inf in data row {r + 1}")
    stride = 3 if complex else 2
    ncol = data.shape[1]
    if ncol % stride:
        raise MeasError(f"{p}: {ncol} columns is not a multiple of {stride} "
                        f"({'x re im' if complex else 'x y'} per vector)")
    have = ncol // stride
    if nvec is not None and have != nvec:
        raise MeasError(f"{p}: {have} vectors in the file, {nvec} expected")
    x = data[:, 0]
    ys = []
    for k in range(have):
        c = k * stride
        if not np.array_equal(data[:, c], x):
            raise MeasError(f"{p}: x column of vector {k + 1} differs from the first")
        ys.append(data[:, c + 1] + 1j * data[:, c + 2] if complex else data[:, c + 1])
    return x, ys


# ----------------------------------------------------------------- helpers

def _arrays(x, y, name="x"):
    """Return x, y as finite 1-D float arrays of equal length >= 2."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or y.shape != x.shape:
        raise MeasError(f"{name} and y must be 1-D of equal length")
    if x.size < 2:
        raise MeasError(f"need at least 2 samples, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasError("NaN or inf in the data")
    return x, y


def _time(t, y):
    t, y = _arrays(t, y, "t")
    if np.any(np.diff(t) < 0):
        raise MeasError("time is not non-decreasing")
    return t, y.astype(float)


def _finite(v, what):
    v = float(v)
    if not math.isfinite(v):
        raise MeasError(f"{what} is not finite: {v}")
    return v


def _window(t, y, t0, t1):
    """The piecewise-linear waveform restricted to [t0, t1], end points
    interpolated. MeasError unless t0 < t1 lie in the data and at least 3
    samples fall in the window."""
    t, y = _time(t, y)
    t0, t1 = _finite(t0, "t0"), _finite(t1, "t1")
    if not t0 < t1:
        raise MeasError(f"empty window [{t0:g}, {t1:g}]")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasError(f"window [{t0:g}, {t1:g}] outside the data "
                        f"[{t[0]:g}, {t[-1]:g}]")
    inside = (t >= t0) & (t <= t1)
    if inside.sum() < 3:
        raise MeasError(f"{int(inside.sum())} samples in [{t0:g}, {t1:g}], need 3")
    tw = np.concatenate(([t0], t[inside], [t1]))
    yw = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return tw, yw


# ----------------------------------------------------------------- transient

def window_mean(t, y, t0, t1):
    """Time-weighted mean (1/(t1-t0)) * integral of y dt over [t0, t1],
    y linear between samples (trapezoid rule)."""
    tw, yw = _window(t, y, t0, t1)
    return float(np.sum(np.diff(tw) * (yw[1:] + yw[:-1]) / 2) / (t1 - t0))


def ripple_pct(t, y, t0, t1):
    """Ripple = 100 * (max y - min y) / |window_mean| over [t0, t1]."""
    tw, yw = _window(t, y, t0, t1)
    mean = window_mean(t, y, t0, t1)
    if mean == 0:
        raise MeasError("ripple undefined: mean over the window is zero")
    return float(100 * (yw.max() - yw.min()) / abs(mean))


def settle_time(t, y, target, tol, t0):
    """Settling time after t0 into the band |y - target| <= tol.

    Returns t_s - t0 where t_s is the last time at or after t0 at which y
    is outside the band, moved by linear interpolation to where y
    re-enters the band. 0.0 if y stays in the band over [t0, end].
    If the last sample is outside the band, y never settled: t[-1] - t0.
    """
    t, y = _time(t, y)
    target, tol, t0 = _finite(target, "target"), _finite(tol, "tol"), _finite(t0, "t0")
    if not tol > 0:
        raise MeasError(f"tol must be > 0, got {tol:g}")
    if not t[0] <= t0 < t[-1]:
        raise MeasError(f"t0 = {t0:g} outside the data [{t[0]:g}, {t[-1]:g})")
    after = t > t0
    tw = np.concatenate(([t0], t[after]))
    yw = np.concatenate(([np.interp(t0, t, y)], y[after]))
    out = np.abs(yw - target) > tol
    if out[-1]:
        return float(t[-1] - t0)
    if not out.any():
        return 0.0
    i = int(np.flatnonzero(out)[-1])          # last sample outside; i+1 is inside
    edge = target + math.copysign(tol, yw[i] - target)
    frac = (edge - yw[i]) / (yw[i + 1] - yw[i])
    return float(tw[i] + frac * (tw[i + 1] - tw[i]) - t0)


# ----------------------------------------------------------------- AC

def db(x):
    """20 * log10|x|; MeasError on zero, NaN or inf."""
    a = np.abs(np.asarray(x))
    if a.size == 0 or not np.all(np.isfinite(a)) or np.any(a == 0):
        raise MeasError("db() of an empty, zero, NaN or inf value")
    r = 20 * np.log10(a)
    return float(r) if r.ndim == 0 else r


def loop_pm(f, T):
    """Phase margin of a negative-feedback loop from its return ratio T(f).

    Closed loop = A / (1 + T); T is real and positive at low frequency.
    With the phase of T unwrapped from the lowest frequency (near 0 there), the
    margin at |T| = 1 is the phase's distance from the nearer of -180 and +180
    degrees: PM = 180 - |angle(T)|; 180 + angle(T) for the usual lagging loop,
    and 180 - angle(T) where another loop sharing the node makes T lead. It is
    negative once the phase has passed either. The crossing is interpolated
    linearly in log f (magnitude in dB, phase in degrees). If |T| crosses 1 more
    than once the smallest margin is returned. Returns (pm_deg, fc_hz).
    """
    f, T = _arrays(f, T, "f")
    T = T.astype(complex)
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasError("frequencies must be positive and strictly increasing")
    if np.any(T == 0):
        raise MeasError("T is zero at some frequency")
    m = db(T)
    if m[0] <= 0:
        raise MeasError(f"|T| = {abs(T[0]):.3g} <= 1 at the lowest frequency "
                        f"{f[0]:g} Hz: sweep must start lower")
    if m[-1] >= 0:
        raise MeasError(f"|T| = {abs(T[-1]):.3g} >= 1 at the highest frequency "
                        f"{f[-1]:g} Hz: sweep must end higher")
    ph = np.degrees(np.unwrap(np.angle(T)))
    if abs(ph[0]) > 90:
        raise MeasError(f"angle(T) = {ph[0]:.1f} deg at the lowest frequency: "
                        "not negative feedback (sign of T?)")
    lf = np.log10(f)
    ks = np.flatnonzero((m[:-1] > 0) != (m[1:] > 0))
    res = []
    for k in ks:
        a = m[k] / (m[k] - m[k + 1])
        res.append((180 - abs(ph[k] + a * (ph[k + 1] - ph[k])),
                    10 ** (lf[k] + a * (lf[k + 1] - lf[k]))))
    pm, fc = min(res, key=lambda r: r[0])
    return float(pm), float(fc)


def middlebrook(Tv, Ti):
    """Return ratio from Middlebrook's two injections at one break point.

    Tv = -v_y / v_x with a voltage source in series at the break (v_y on the
    driving side, v_x on the driven side); Ti = -i_y / i_x with a current
    injected into the break node (i_y from the driver, i_x into the load).
    T = (Tv Ti - 1) / (Tv + Ti + 2), exact whatever the two sides'
    impedances (Middlebrook 1975; Hurst and Lewis 1995).
    """
    Tv = np.asarray(Tv, dtype=complex)
    Ti = np.asarray(Ti, dtype=complex)
    if Tv.shape != Ti.shape or Tv.ndim != 1 or Tv.size == 0:
        raise MeasError("Tv and Ti must be 1-D arrays of one length")
    if not (np.all(np.isfinite(Tv)) and np.all(np.isfinite(Ti))):
        raise MeasError("NaN or inf in Tv or Ti")
    den = Tv + Ti + 2
    if np.any(den == 0):
        raise MeasError("Tv + Ti + 2 is zero at some frequency")
    return (Tv * Ti - 1) / den


def interp_at(x, y, x0, log=False):
    """y at x0 by linear interpolation in x (in log10 x if log). x must be
    strictly monotonic, increasing or decreasing; y may be complex."""
    x, y = _arrays(x, y)
    x0 = _finite(x0, "x0")
    d = np.diff(x)
    if not (np.all(d > 0) or np.all(d < 0)):
        raise MeasError("x is not strictly monotonic")
    if d[0] < 0:
        x, y = x[::-1], y[::-1]
    if not x[0] <= x0 <= x[-1]:
        raise MeasError(f"x0 = {x0:g} outside the data [{x[0]:g}, {x[-1]:g}]")
    if log:
        if x[0] <= 0:
            raise MeasError("log interpolation needs x > 0")
        x, x0 = np.log10(x), math.log10(x0)
    if np.iscomplexobj(y):
        return complex(np.interp(x0, x, y.real), np.interp(x0, x, y.imag))
    return float(np.interp(x0, x, y.astype(float)))


# ----------------------------------------------------------------- figures

def _values(values):
    v = np.asarray(list(values), dtype=float)
    if v.size == 0:
        raise MeasError("no values")
    if not np.all(np.isfinite(v)):
        raise MeasError(f"NaN or inf among the values: {v.tolist()}")
    return v


def worst_abs(values):
    """The entry of largest magnitude, sign kept; ties: the first."""
    v = _values(values)
    return float(v[int(np.argmax(np.abs(v)))])


def worst_max(values):
    """The largest entry."""
    return float(_values(values).max())


def worst_min(values):
    """The smallest entry."""
    return float(_values(values).min())


def err_pct(value, nominal):
    """Relative error 100 * (value - nominal) / nominal in percent."""
    value, nominal = _finite(value, "value"), _finite(nominal, "nominal")
    if nominal == 0:
        raise MeasError("err_pct: nominal is zero")
    return 100 * (value - nominal) / nominal


# ----------------------------------------------------------------- trim

def sar_trace(flag: Callable[[int], bool], bits: int = 5):
    """Successive approximation, MSB first; returns (code, fail, trace).

    code starts at 0; for each bit b from bits-1 down to 0 the trial
    code | 2**b is kept when flag(trial) is True. flag is called exactly
    `bits` times; trace lists the (trial, flag) pairs in call order.
    fail is True when code is 0 or 2**bits - 1 (the trim range is used up)
    or when flag gave the same answer on every call (flag stuck).
    """
    if not isinstance(bits, int) or bits < 1:
        raise MeasError(f"bits must be a positive integer, got {bits!r}")
    code, trace = 0, []
    for b in reversed(range(bits)):
        trial = code | (1 << b)
        ok = flag(trial)
        if not isinstance(ok, (bool, np.bool_)):
            raise MeasError(f"flag({trial}) returned {ok!r}, not a bool")
        trace.append((trial, bool(ok)))
        if ok:
            code = trial
    answers = {ok for _, ok in trace}
    fail = code in (0, (1 << bits) - 1) or len(answers) == 1
    return code, fail, trace


def sar(flag: Callable[[int], bool], bits: int = 5):
    """(code, fail) of sar_trace: successive approximation, MSB first."""
    code, fail, _ = sar_trace(flag, bits)
    return code, fail
