"""Figures of the step bench."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import wave  # noqa: E402

# reference "final", or the index of the dc limit, source 0 and sink 1
# a d: 0.1 S; b e, g i, h j: 1.05, 1.3, 1.5 x the dc limit; c f: 1 Ohm
CASES = [("a", 2e-6, 12e-6, "final"), ("b", 17e-6, 27e-6, "final"),
         ("g", 32e-6, 42e-6, "final"), ("h", 47e-6, 57e-6, "final"), ("c", 62e-6, 72e-6, 0),
         ("d", 80e-6, 90e-6, "final"), ("e", 95e-6, 105e-6, "final"),
         ("i", 110e-6, 120e-6, "final"), ("j", 125e-6, 135e-6, "final"),
         ("f", 140e-6, 150e-6, 1)]
# case 3: the sink at 1.45, 1.5 and 1.6 x the dc limit
CASES_HOT = [("k", 2e-6, 12e-6), ("l", 17e-6, 27e-6), ("m", 32e-6, 42e-6)]
# the follower below VDD/2 (the sink cases) between these times
T_SINK = (75e-6, 153e-6)
T_LIM, T_LIM_END = 161e-6, 166e-6

# case 1: LIM_SNK steps at these times while the source sits in limit
T_CODE = (10e-6, 20e-6)
T_WINDOW = 5e-6
I_NOMINAL = 20e-3


def case_figures(t, i, t_on, t_off, reference):
    """Settling time (s) and ripple (%) of one overload case."""
    m = (t >= t_on) & (t <= t_off)
    tc, ic = t[m], i[m]
    final = wave.window_mean(tc, ic, t_off - 1e-6, t_off)
    target = final if reference is None else reference
    settle = wave.settle_time(tc, ic, target, 0.2 * abs(target), t_on)
    ripple = wave.ripple_pct(tc, ic, t_off - 2e-6, t_off)
    return settle, ripple


def figures(run_dir):
    t, (i,) = wave.read_wrdata(Path(run_dir) / "step_wave.txt", nvec=1)
    dc = []
    for side in ("src", "snk"):
        _, (v,) = wave.read_wrdata(Path(run_dir) / f"step_dc_{side}.txt", nvec=1)
        if len(v) != 1:
            raise wave.MeasError(f"step_dc_{side}.txt: expected one operating point")
        dc.append(v[0])
    out = {}
    settles, ripples = [], []
    for name, t_on, t_off, ref in CASES:
        s, r = case_figures(t, i, t_on, t_off, None if ref == "final" else dc[ref])
        out[f"settle_{name}_us"] = s * 1e6
        out[f"ripple_{name}_pct"] = r
        settles.append(s)
        ripples.append(r)
    out["settle_us"] = wave.worst_max(settles) * 1e6
    out["settle_short_us"] = wave.worst_max([out["settle_c_us"], out["settle_f_us"]])
    out["ripple_pct"] = wave.worst_max(ripples)
    before = wave.window_mean(t, i, T_LIM - 1e-6, T_LIM)
    m = (t >= T_LIM) & (t <= T_LIM + 2e-6)
    out["lim34_dip_ma"] = (before - i[m].min()) * 1e3
    out["lim34_after_ma"] = wave.window_mean(t, i, T_LIM_END - 1e-6, T_LIM_END) * 1e3
    out["ilim_dc_src_ma"] = dc[0] * 1e3
    out["ilim_dc_snk_ma"] = dc[1] * 1e3
    return out


def figures_hot(run_dir):
    """Case 3: the sink's settling against its final current, and against the dc limit."""
    t, (i,) = wave.read_wrdata(Path(run_dir) / "step_hot_wave.txt", nvec=1)
    _, (v,) = wave.read_wrdata(Path(run_dir) / "step_dc_snk.txt", nvec=1)
    if len(v) != 1:
        raise wave.MeasError("step_dc_snk.txt: expected one operating point")
    dc = v[0]
    out, settles = {}, []
    for name, t_on, t_off in CASES_HOT:
        s, _ = case_figures(t, i, t_on, t_off, None)
        s_dc, _ = case_figures(t, i, t_on, t_off, dc)
        m = (t >= t_on) & (t <= t_off)
        out[f"settle_{name}_us"] = s * 1e6
        out[f"settle_{name}_dc_us"] = s_dc * 1e6
        out[f"peak_{name}_ma"] = -i[m].min() * 1e3
        settles.append(s)
    out["settle_us"] = wave.worst_max(settles) * 1e6
    out["ilim_dc_snk_ma"] = dc * 1e3
    return out


def code_change_figures(t, i, t_steps=T_CODE, window=T_WINDOW, i_nominal=I_NOMINAL):
    """Deviation of the limited current from its mean in the microsecond before the first
    code step, the signed largest over window after each step, in % of i_nominal."""
    steps = [float(x) for x in t_steps]
    if not steps or sorted(steps) != steps:
        raise wave.MeasError("code steps must be given in time order")
    before = wave.window_mean(t, i, steps[0] - 1e-6, steps[0])
    devs = []
    for t0 in steps:
        _, iw = wave._window(t, i, t0, t0 + window)
        devs.append(wave.worst_abs(iw - before))
    return {"code_change_pct": 100 * wave.worst_abs(devs) / i_nominal,
            "code_change_before_ma": before * 1e3}


def figures_code(run_dir, sign=1):
    """Case 1 (sign 1, the source in limit) or 2 (sign -1, the sink, its current into OUT)."""
    t, (i,) = wave.read_wrdata(Path(run_dir) / "step_code_wave.txt", nvec=1)
    return code_change_figures(t, sign * i)


if __name__ == "__main__":
    case = float(os.environ.get("SIGNOFF_CASE", "0"))
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    if case == 0:
        out = figures(run_dir)
    elif case in (1, 2):
        out = figures_code(run_dir, 1 if case == 1 else -1)
    elif case == 3:
        out = figures_hot(run_dir)
    else:
        raise SystemExit(f"post_step: no case {case:g}")
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
