"""Waveform measurements of the ngspice benches; anything unmeasurable raises MeasError."""
from __future__ import annotations

import math
from pathlib import Path
from typing import Callable

import numpy as np


class MeasError(ValueError):
    """A measurement that cannot be made from the data it was given."""


def read_wrdata(path, nvec=None, complex=False):
    """(x, [y1, y2, ...]) of an ngspice wrdata file, nvec vectors if given.

    Each vector carries its own copy of the scale, so a row is x1 y1 x2 y2 ... for real
    data and x1 re1 im1 ... for complex data.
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
    """The waveform over [t0, t1], its ends interpolated; at least 3 samples inside."""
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


def window_mean(t, y, t0, t1):
    """Time-weighted mean of y over [t0, t1], trapezoid rule."""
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
    """Time after t0 at which y last re-enters the band |y - target| <= tol.

    A waveform that ends outside the band has not settled, and returns t[-1] - t0.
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


def db(x):
    """20 * log10|x|; MeasError on zero, NaN or inf."""
    a = np.abs(np.asarray(x))
    if a.size == 0 or not np.all(np.isfinite(a)) or np.any(a == 0):
        raise MeasError("db() of an empty, zero, NaN or inf value")
    r = 20 * np.log10(a)
    return float(r) if r.ndim == 0 else r


def loop_pm(f, T):
    """(pm_deg, fc_hz) of a loop from its return ratio T(f), worst of its crossings.

    The margin is 180 - |angle(T)| with the phase unwrapped from the lowest frequency, so
    a loop that leads (another loop sharing the node can do that) is measured from +180.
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
    """T = (Tv Ti - 1) / (Tv + Ti + 2) from Middlebrook's voltage and current injections."""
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
    """y at x0, linear in x (or log10 x); x strictly monotonic either way, y may be complex."""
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


def sar_trace(flag: Callable[[int], bool], bits: int = 5):
    """(code, fail, trace) of a successive approximation, MSB first.

    A trial bit is kept while flag(trial) is True. fail is set at either end code and
    when the flag never changed.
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
