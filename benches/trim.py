"""Production trim of the current limit, then the trimmed limit at the corner."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas.wave import (MeasError, err_pct, interp_at, read_wrdata,  # noqa: E402
                       sar_trace, worst_abs)

TOP = ROOT / "cells" / "guepard_drive.sp"

I_LIM = 20e-3            # A, the limit at LIM = 3
LIM_CODE = 3             # LIM2..0 = 011
TRIM_MID = 16            # untrimmed code, the power-on value
BITS = 5
DV_FOLLOW = 0.25         # V, follower offset from VDD/2 in the measurement
OVERLOAD = 1.1           # second read point: the load that would draw 1.1 x the limit
R_MIN = 1.0              # Ohm, end of the load sweep (first read point)

# production-trim conditions (the tester's, whatever the corner)
TRIM_TEMP = 27.0
TRIM_VDD = 3.3
TRIM_VDDD = 1.2

# SAR trial
# The flag is read 15 us after the code's edge, as the tester reads it, because XS creeps
# for about 11 us after a trim step; a flag that still moves in the last T_HOLD is counted.
T_SET = 1e-6
T_EDGE = 10e-9
T_END = 16e-6
T_HOLD = 4e-6
T_STEP = 50e-9           # print step (and largest time step) of the transient

# load sweep
# One dc sweep of k from K_MAX down to 0 sets R = 10^(S_LOG u), u = k up to K_FINE and
# COARSE a step beyond. Both read points fall on swept integers, so that neither is
# interpolated across the limit's knee, and every point starts from the one before.
# K_SUB: the finest grid of k, half steps on a second try (see TRIES)
K_SUB = 2
K_OVL = 106
K_FINE = 150
COARSE = 3
OVERLOAD_R = DV_FOLLOW / (OVERLOAD * I_LIM)
S_LOG = float(np.log10(OVERLOAD_R)) / K_OVL
K_MAX = K_FINE + int(np.ceil((3.0 / S_LOG - K_FINE) / COARSE))

K_RAIL = 50             # steps of the far end from VDD/2 to the rail (rail shorts)

# split codes: (figure, side, LIM_SRC, LIM_SNK, limit in A); the low cases share a figure
SPLIT = (("split_src_pct", "src", 7, 0, 40e-3),
         ("split_snk_pct", "snk", 0, 7, 40e-3),
         ("split_low_pct", "src", 0, 7, 5e-3),
         ("split_low_pct", "snk", 7, 0, 5e-3))

SPICE_OPTIONS = ".option num_threads=1 method=gear reltol=1e-4"
# (steps of k per unit, options) of each try of a load sweep, the next only when one stops.
# Where a half enters limit and the DAC's idle clamp lets go, a point can find no operating
# point from the one before, and the fall-back transient op can fail too; half steps take
# another path across. Given to every sweep, itl2 500 made them several times slower.
TRIES = ((1, SPICE_OPTIONS), (K_SUB, SPICE_OPTIONS), (K_SUB, SPICE_OPTIONS + " itl2=500"))


class RunError(RuntimeError):
    """An ngspice run that failed (exit status, error in its log, missing output)."""


def _u(k):
    return min(k, K_FINE) + COARSE * max(k - K_FINE, 0)


def r_overload(i_lim=I_LIM, dv=DV_FOLLOW, factor=OVERLOAD):
    """Load (Ohm) that draws factor x i_lim at dv across it: dv / (factor i_lim)."""
    if not (i_lim > 0 and dv > 0 and factor > 0):
        raise MeasError(f"r_overload needs positive arguments, got {i_lim}, {dv}, {factor}")
    return dv / (factor * i_lim)


def code_bits(code, bits=BITS):
    """The bits of code, MSB first, as 0/1 integers."""
    if not (isinstance(code, (int, np.integer)) and 0 <= code < (1 << bits)):
        raise MeasError(f"code {code!r} outside 0..{(1 << bits) - 1}")
    return [(int(code) >> b) & 1 for b in reversed(range(bits))]


def flag_level(t, v, vddd, t_end=T_END, t_hold=T_HOLD):
    """(level, moved) of a flag waveform: level = v > vddd/2 at the strobe t_end (the last
    sample at or before it); moved = the flag crossed vddd/2 within [t_end - t_hold,
    t_end]. MeasError when the data end before t_end or are garbled."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasError("flag: time and value must be 1-D of equal length >= 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasError("flag: NaN or inf in the data")
    if not vddd > 0:
        raise MeasError(f"flag: VDDD must be positive, got {vddd}")
    tol = 1e-3 * t_end
    if t[-1] < t_end - tol:
        raise MeasError(f"flag: data end at {t[-1]:g} s, before the read time {t_end:g} s")
    win = (t >= t_end - t_hold) & (t <= t_end + tol)
    if win.sum() < 3:
        raise MeasError(f"flag: {int(win.sum())} samples in the hold window, need 3")
    high = v[win] > vddd / 2
    return bool(high[-1]), bool(high.any() and not high.all())


def read_flag(path, vddd, vdd=None, t_end=T_END, t_hold=T_HOLD):
    """(level, moved) of a trial's flag from its wrdata file (columns: v(flag_src), and
    v(vdd) when vdd is given, which must equal vdd within 1 mV)."""
    t, ys = read_wrdata(path, nvec=1 if vdd is None else 2)
    if vdd is not None:
        _check_supply(ys[1], vdd, path)
    return flag_level(t, ys[0], vddd, t_end, t_hold)


def _check_supply(v, want, what):
    dev = float(np.max(np.abs(np.asarray(v) - want)))
    if dev > 1e-3:
        raise MeasError(f"{what}: supply off by {dev:.4g} V from {want:g} V")


def load_r(k):
    """Load resistance (Ohm) at the sweep's points k (multiples of 1/K_SUB; see K_FINE,
    COARSE, S_LOG). MeasError unless k are on that grid and R strictly decreases along the
    sweep."""
    k = np.asarray(k, dtype=float)
    if k.ndim != 1 or k.size < 2 or not np.all(np.isfinite(k)):
        raise MeasError("load sweep: need at least 2 finite points")
    n = np.round(k * K_SUB) / K_SUB
    if np.any(np.abs(k - n) > 1e-6):
        raise MeasError(f"load sweep: the swept source is not on steps of 1/{K_SUB}")
    u = np.minimum(n, K_FINE) + COARSE * np.maximum(n - K_FINE, 0)
    r = 10.0 ** (S_LOG * u)
    if not np.all(np.diff(r) < 0):
        raise MeasError("load sweep: R is not strictly decreasing")
    return r


def limit_errors(r, i, i_lim=I_LIM, r_min=R_MIN, r_ovl=None):
    """(err at r_min, err at r_ovl, worse of the two) in percent of i_lim, from the
    output current i against load r. r must reach r_min and r_ovl."""
    if r_ovl is None:
        r_ovl = r_overload(i_lim)
    e_short = err_pct(interp_at(r, i, r_min), i_lim)
    e_ovl = err_pct(interp_at(r, i, r_ovl), i_lim)
    return e_short, e_ovl, worst_abs([e_short, e_ovl])


def format_figures(fig):
    """Lines `name = number` in a fixed order."""
    order = ("src_err_pct", "snk_err_pct", "src_pre_pct", "snk_pre_pct",
             "src_rail_pct", "snk_rail_pct", "code", "fail", "sar_runs", "sar_unsettled")
    split = tuple(dict.fromkeys(name for name, *_ in SPLIT))
    have = [k for k in split if k in fig]
    if have and len(have) != len(split):
        raise MeasError(f"split figures incomplete: {', '.join(have)}")
    out = []
    for k in order + tuple(have):
        v = fig[k]
        if isinstance(v, (bool, np.bool_, int, np.integer)):
            out.append(f"{k} = {int(v)}")
        else:
            v = float(v)
            if not np.isfinite(v):
                raise MeasError(f"{k} is not finite")
            out.append(f"{k} = {v:.4f}")
    return out


def _pin_sources(levels_from, levels_to, vddd_expr, t_set=T_SET, t_edge=T_EDGE):
    """Bench sources for the 1.2 V pins, each through 1 kOhm. levels_*: dict pin -> 0/1;
    a pin whose level changes steps at t_set with a t_edge ramp."""
    lines = ["* register pins, 10 ns edges"]
    for pin in levels_to:
        a, b = levels_from[pin], levels_to[pin]
        va = f"{{{vddd_expr}}}" if a else "0"
        vb = f"{{{vddd_expr}}}" if b else "0"
        if a == b:
            src = f"dc {va}"
        else:
            src = f"pwl(0 {va} {t_set:g} {va} {t_set + t_edge:g} {vb})"
        lines.append(f"V{pin} {pin}_s 0 {src}")
        lines.append(f"R{pin} {pin}_s {pin} 1k")
    return lines


def _levels(lim_src, lim_snk, trim, test):
    d = dict(zip(("lim_src2", "lim_src1", "lim_src0"), code_bits(lim_src, 3)))
    d.update(zip(("lim_snk2", "lim_snk1", "lim_snk0"), code_bits(lim_snk, 3)))
    d.update(zip(("trim4", "trim3", "trim2", "trim1", "trim0"), code_bits(trim)))
    d["test"] = int(test)
    return d


def _common(title, header, netlist, override, options=SPICE_OPTIONS):
    lines = [f"* {title}", f".include {header}"]
    lines += override
    lines += [f".include {netlist}", f".include {TOP}", options,
              "Vdd vdd 0 {vdd}",
              "Vddd vddd 0 {vddd}",
              "* ibias source",
              "Ib vdd ibias 10u",
              "Rib vdd ibias 10meg",
              "Cib vdd ibias 1p",
              "* flag loads",
              "Cfs flag_src 0 50f",
              "Cfk flag_snk 0 50f",
              "Cft flag_tsd 0 50f",
              "* follower",
              "Rin vin inp 1k",
              "X1 vdd 0 vddd inp out out ibias lim_src2 lim_src1 lim_src0 lim_snk2 lim_snk1",
              "+ lim_snk0 trim4 trim3 trim2 trim1 trim0 test flag_src flag_snk flag_tsd guepard_drive"]
    return lines


def trial_deck(prev, trial, header, netlist, data):
    """Deck of one SAR trial: TEST = 1, LIM = 3, pins at code prev, trial at T_SET;
    27 C, 3.3 V, 1.2 V set after the header."""
    over = ["* tester conditions, after the header so that they win",
            f".temp {TRIM_TEMP:g}", f".param vdd={TRIM_VDD:g}", f".param vddd={TRIM_VDDD:g}"]
    lines = _common(f"trim trial: TRIM {prev} -> {trial}, TEST = 1, LIM = {LIM_CODE}",
                    header, netlist, over)
    lines += ["Vin vin 0 {vdd/2}",
              "* tester load",
              f"Itest out 0 {I_LIM:g}",
              "Cout out 0 1n"]
    lines += _pin_sources(_levels(LIM_CODE, LIM_CODE, prev, 1),
                          _levels(LIM_CODE, LIM_CODE, trial, 1), "vddd")
    lines += [".control",
              f"tran {T_STEP:g} {T_END:g}",
              f"wrdata {data} v(flag_src) v(vdd)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def measure_deck(side, trim, header, netlist, data, rail=False, lim_src=LIM_CODE,
                 lim_snk=LIM_CODE, sub=1, options=SPICE_OPTIONS):
    """Deck of the limit measurement at the corner, TEST 0, side 'src' or 'snk', at the
    codes lim_src and lim_snk (LIM 3 each unless given), k in steps of 1/sub.

    With rail, the sweep goes on past 1 Ohm while the load's far end moves to the far rail,
    so that the short is reached from the limit by continuation.
    """
    if side not in ("src", "snk"):
        raise MeasError(f"side must be src or snk, got {side!r}")
    if sub not in (1, K_SUB):
        raise MeasError(f"steps of k must be 1 or 1/{K_SUB}, got 1/{sub}")
    sign = "+" if side == "src" else "-"
    lines = _common(f"{'rail short' if rail else 'limit measurement'}: {side}, TRIM {trim}, "
                    f"TEST = 0, LIM_SRC = {lim_src}, LIM_SNK = {lim_snk}", header, netlist, [],
                    options)
    lines += [f"Vin vin 0 {{vdd/2 {sign} {DV_FOLLOW:g}}}",
              f"* load, {10 ** (S_LOG * _u(K_MAX)):.0f} Ohm at k = {K_MAX} down to 1 Ohm at k = 0",
              "Vam out ld 0",
              f"Vk k 0 {K_MAX}",
              "Vmid mid 0 {vdd/2}"]
    law = (f"exp(-{np.log(10) * S_LOG:.15g} * "
           f"(max(min(v(k), {K_FINE}), 0) + {COARSE} * max(v(k) - {K_FINE}, 0)))")
    if rail:
        rail_v = "0" if side == "src" else "{vdd}"
        lines += [f"* far end to {'VSS' if side == 'src' else 'VDD'} below k = 0",
                  f"Vrail rail 0 {rail_v}",
                  f"Bfar far 0 V = v(mid) + (v(rail) - v(mid)) * min(max(-v(k), 0) / {K_RAIL}, 1)",
                  f"Bload ld far I = v(ld,far) * {law}"]
        end = -K_RAIL
    else:
        lines += [f"Bload ld mid I = v(ld,mid) * {law}"]
        end = 0
    lv = _levels(lim_src, lim_snk, trim, 0)
    lines += _pin_sources(lv, lv, "vddd")
    lines += [".control", f"dc Vk {K_MAX} {end} {-1 / sub:g}",
              f"wrdata {data} i(vam) v(vdd)",
              ".endc", ".end", ""]
    return "\n".join(lines)


# a line that ends a run (gmin or source stepping notes and warnings that recover do not)
_ERR = re.compile(r"(^\s*error\b|\berror:|fatal|timestep too small|"
                  r"no such vector|can't find|cannot open|simulation\(s\) aborted)", re.I)
_TEMP = re.compile(r"Doing analysis at TEMP\s*=\s*([-+0-9.eE]+)")


def check_log(text, temp):
    """MeasError on an error line in an ngspice log, or an analysis at another
    temperature than temp (each analysis prints its TEMP)."""
    for line in text.splitlines():
        if _ERR.search(line):
            raise MeasError(f"ngspice: {line.strip()}")
    temps = [float(m) for m in _TEMP.findall(text)]
    if not temps:
        raise MeasError("ngspice log names no analysis temperature")
    bad = [x for x in temps if abs(x - temp) > 1e-6]
    if bad:
        raise MeasError(f"analysis at {bad[0]:g} C, expected {temp:g} C")


def run_deck(workdir, name, text, data_files, temp):
    """Write name.sp in workdir, run ngspice -b on it (log name.log), check the log and
    that every data file was written anew."""
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    for f in data_files:
        (workdir / f).unlink(missing_ok=True)
    deck.write_text(text)
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=fh,
                            stderr=subprocess.STDOUT).returncode
    out = log.read_text(errors="replace")
    if rc != 0:
        raise RunError(f"{deck.name}: ngspice exit status {rc} (see {log})")
    try:
        check_log(out, temp)
    except MeasError as e:
        raise RunError(f"{deck.name}: {e} (see {log})") from None
    for f in data_files:
        if not (workdir / f).is_file():
            raise RunError(f"{deck.name}: no data file {f} (see {log})")


class Config:
    """The run's settings from the SIGNOFF_* environment."""

    def __init__(self, env=os.environ):
        need = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                "SIGNOFF_TEMP", "SIGNOFF_VDDD")
        miss = [k for k in need if not env.get(k)]
        if miss:
            raise MeasError(f"environment lacks {', '.join(miss)}")
        self.dir = Path(env["SIGNOFF_DIR"]).resolve()
        self.header = Path(env["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
        for p in (self.dir, self.header, self.netlist, TOP):
            if not p.exists():
                raise MeasError(f"{p}: no such file or folder")
        try:
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.vddd = float(env["SIGNOFF_VDDD"])
        except ValueError as e:
            raise MeasError(f"SIGNOFF_VDD/TEMP/VDDD: {e}") from None
        self.seed = env.get("SIGNOFF_SEED", "")
        self.tag = ", ".join(f"{k} {env.get('SIGNOFF_' + k.upper()) or '-'}"
                             for k in ("corner", "process", "seed"))


def run_sar(cfg, log=sys.stderr):
    """The tester's SAR: one transient a trial. Returns (code, fail, trace, runs)."""
    state = {"code": 0, "runs": 0, "unsettled": 0}

    def flag(trial):
        n = state["runs"] + 1
        name = f"sar{n}_t{trial:02d}"
        data = f"{name}.txt"
        deck = trial_deck(state["code"], trial, cfg.header, cfg.netlist, data)
        run_deck(cfg.dir, name, deck, [data], TRIM_TEMP)
        state["runs"] = n
        ok, moved = read_flag(cfg.dir / data, TRIM_VDDD, vdd=TRIM_VDD)
        state["unsettled"] += int(moved)
        if ok:
            state["code"] = trial
        print(f"trim: SAR trial {n}: code {trial:2d} -> FLAG_SRC {int(ok)}"
              + (" (still moving before the strobe)" if moved else ""), file=log)
        return ok

    code, fail, trace = sar_trace(flag, BITS)
    return code, fail, trace, state["runs"], state["unsettled"]


def sweep(cfg, side, trim, rail, lim_src=LIM_CODE, lim_snk=LIM_CODE):
    """(k, I) of one load sweep: I the magnitude of the IP's limit-side output current."""
    name = f"{'rail' if rail else 'lim'}_{side}_t{trim:02d}"
    if (lim_src, lim_snk) != (LIM_CODE, LIM_CODE):
        name += f"_s{lim_src}k{lim_snk}"
    data = f"{name}.txt"
    for n, (sub, options) in enumerate(TRIES, start=1):
        text = measure_deck(side, trim, cfg.header, cfg.netlist, data, rail, lim_src, lim_snk,
                            sub, options)
        try:
            run_deck(cfg.dir, name, text, [data], cfg.temp)
            break
        except RunError as e:
            if n == len(TRIES):
                raise
            log = cfg.dir / f"{name}.log"
            if log.exists():
                log.replace(cfg.dir / f"{name}.try{n}.log")
            print(f"trim: {e}, kept as {name}.try{n}.log; try {n + 1}: k in steps of "
                  f"1/{TRIES[n][0]}, {TRIES[n][1]}", file=sys.stderr)
    x, (i, vdd) = read_wrdata(cfg.dir / data, nvec=2)
    _check_supply(vdd, cfg.vdd, data)
    # source: current out of OUT (i(vam) > 0); sink: into OUT, its magnitude -i(vam)
    return x, (i if side == "src" else -i)


def measure(cfg, side, trim):
    """Limit error (worse of 1 Ohm and 1.1 x) for one side and code, at the corner."""
    k, i = sweep(cfg, side, trim, rail=False)
    return limit_errors(load_r(k), i)


def measure_split(cfg, code):
    """Worse error (%) of each split figure at the trimmed code: the limit of one side with
    the two halves at different codes, against that side's own code."""
    fig = {}
    for name, side, lim_src, lim_snk, i_lim in SPLIT:
        k, i = sweep(cfg, side, code, rail=False, lim_src=lim_src, lim_snk=lim_snk)
        e1, e2, w = limit_errors(load_r(k), i, i_lim=i_lim)
        print(f"trim: {side} LIM_SRC {lim_src} LIM_SNK {lim_snk} TRIM {code}: {e1:+.3f}% at "
              f"{R_MIN:g} Ohm, {e2:+.3f}% at {r_overload(i_lim):.3f} Ohm of "
              f"{i_lim * 1e3:g} mA", file=sys.stderr)
        fig[name] = worst_abs([fig[name], w]) if name in fig else w
    return fig


def rail_error(k, i, i_lim=I_LIM, k_end=-K_RAIL):
    """Error (%) of i_lim at the sweep's last point, which must be k_end."""
    k = np.asarray(k, dtype=float)
    if k.ndim != 1 or k.size < 2 or abs(k[-1] - k_end) > 1e-6:
        raise MeasError(f"rail sweep: it must end at k = {k_end}")
    return err_pct(float(np.asarray(i, dtype=float)[-1]), i_lim)


def measure_rail(cfg, side, trim):
    """Limit error at 1 Ohm with OUT shorted to the far rail."""
    return rail_error(*sweep(cfg, side, trim, rail=True))


def main():
    cfg = Config()
    print(f"trim: {cfg.tag}, VDD {cfg.vdd:g} V, {cfg.temp:g} C, in {cfg.dir}", file=sys.stderr)
    code, fail, trace, runs, unsettled = run_sar(cfg)
    fig = {"code": code, "fail": int(fail), "sar_runs": runs, "sar_unsettled": unsettled}
    done = {}
    for key, trim in (("err", code), ("pre", TRIM_MID)):
        for side in ("src", "snk"):
            # a code of 16 is the untrimmed one: the same deck, run once
            if (side, trim) not in done:
                done[side, trim] = measure(cfg, side, trim)
            e1, e2, w = done[side, trim]
            print(f"trim: {side} TRIM {trim}: {e1:+.3f}% at {R_MIN:g} Ohm, {e2:+.3f}% at "
                  f"{r_overload():.3f} Ohm", file=sys.stderr)
            fig[f"{side}_{key}_pct"] = w
    for side in ("src", "snk"):
        fig[f"{side}_rail_pct"] = e = measure_rail(cfg, side, code)
        print(f"trim: {side} TRIM {code}, short to the far rail: {e:+.3f}% at {R_MIN:g} Ohm",
              file=sys.stderr)
    # the split codes at the corners alone, not in the mismatch samples
    if not cfg.seed:
        fig.update(measure_split(cfg, code))
    lines = format_figures(fig)
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (MeasError, RunError, OSError) as exc:
        print(f"trim: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)
