"""Model records too long for CI: the limit at every code, each side against the other
side's code, and the overload step at every LIM code."""
from __future__ import annotations

import csv
import re
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas.wave import MeasError  # noqa: E402

I_STEP_MA = 5.0
SIDES = ("src", "snk")
AGREEMENT_COLUMNS = ["side", "point", "lim", "trim", "transistor_ma", "model_ma", "err_pct"]


def parse(text):
    """(limits, cross, steps) from tb_sweep's output: limits[side] an 8 x 32 array (mA) over
    the side's own LIM and TRIM, cross[side] 8 values (mA) at its own LIM 3 over the other
    side's LIM, steps[side] a list of (lim, final_ma, peak_ma, delay_us)."""
    limits = {s: np.full((8, 32), np.nan) for s in SIDES}
    cross = {s: np.full(8, np.nan) for s in SIDES}
    steps = {s: [] for s in SIDES}
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0] not in ("limit", "cross", "step"):
            continue
        try:
            if tok[0] == "limit" and len(tok) == 5 and tok[1] in limits:
                limits[tok[1]][int(tok[2]), int(tok[3])] = _finite(tok[4])
            elif tok[0] == "cross" and len(tok) == 4 and tok[1] in cross:
                cross[tok[1]][int(tok[2])] = _finite(tok[3])
            elif tok[0] == "step" and len(tok) == 6 and tok[1] in steps:
                steps[tok[1]].append((int(tok[2]), *map(_finite, tok[3:])))
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise MeasError(f"sweep: garbled line {line.strip()!r}") from None
    for side in SIDES:
        if np.isnan(limits[side]).any():
            raise MeasError(f"sweep: {int(np.isnan(limits[side]).sum())} {side} limits missing")
        if np.isnan(cross[side]).any():
            raise MeasError(f"sweep: {int(np.isnan(cross[side]).sum())} {side} cross limits "
                            "missing")
        if sorted(s[0] for s in steps[side]) != list(range(8)):
            raise MeasError(f"sweep: {side} overload steps missing")
    return limits, cross, steps


def _finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def read_agreement(path):
    """The model bench's comparison at the code points: a list of (side, point, lim, trim,
    transistor_ma, model_ma, err_pct). MeasError when the file is missing, its header is
    not AGREEMENT_COLUMNS, a row is garbled or the error does not follow from the currents."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no such file (run the model bench first)")
    with open(path, newline="") as fh:
        rows = list(csv.reader(fh))
    if not rows or rows[0] != AGREEMENT_COLUMNS:
        raise MeasError(f"{path}: header is not {','.join(AGREEMENT_COLUMNS)}")
    out = []
    for row in rows[1:]:
        try:
            side, point, lim, trim, *values = row
            if side not in SIDES or len(values) != 3:
                raise ValueError
            transistor, model, err = map(_finite, values)
            if transistor <= 0 or abs(100 * (model / transistor - 1) - err) > 1e-3:
                raise ValueError
            out.append((side, point, int(lim), int(trim), transistor, model, err))
        except ValueError:
            raise MeasError(f"{path}: garbled row {','.join(row)!r}") from None
    if not out:
        raise MeasError(f"{path}: no rows")
    return out


def view_of(cells_text):
    """'extracted core' when the run's cells hold a drawn cell's extraction, else 'schematic'."""
    drawn = re.search(r"^\* gd_\w+, extracted by", cells_text, re.M)
    return "extracted core" if drawn else "schematic"


def run(params_dir, vdd):
    work = Path(params_dir).resolve()
    if not (work / "gd_model_params.svh").is_file():
        raise MeasError(f"{work}: no gd_model_params.svh (run the model bench first)")
    exe = work / "tb_sweep.vvp"
    cmd = ["iverilog", "-g2012", f"-DVDD_V={vdd:g}", "-I", str(work), "-o", str(exe),
           str(ROOT / "model" / "tb_sweep.sv"), str(ROOT / "model" / "gd_model.sv")]
    res = subprocess.run(cmd, capture_output=True, text=True)
    if res.returncode != 0:
        raise MeasError(f"iverilog: {res.stderr.strip()}")
    res = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, cwd=work)
    if res.returncode != 0:
        raise MeasError(f"vvp exit status {res.returncode}")
    (work / "tb_sweep.log").write_text(res.stdout)
    return res.stdout


def report(limits, cross, steps, agreement, origin, view):
    ideal = I_STEP_MA * (np.arange(8) + 1)
    lines = [
        "# Model sweep: limit at every code, overload step at every LIM code",
        "",
        f"Made by model/sweep.py from {origin}. Every limit here comes from the model "
        "(model/gd_model.sv), whose parameters that model bench run took from block runs at "
        f"the typical corner on the {view} view, except the transistors' column of the first "
        "table, which the same run swept on that view. The load is a 1 Ohm short to VDD/2 with "
        "the follower 0.25 V away, as in the trim bench. Each side's limit is taken at its own "
        "code (LIM_SRC for the source, LIM_SNK for the sink) with the other side's code at 0. "
        "The whole table of codes is in runs/model-limit-codes.csv (generated by the same "
        "script).",
    ]
    if view == "schematic":
        lines += ["", "Every cell was simulated from its schematic (`signoff sim --schematic`), "
                  "not from the drawn cells' extracted views."]
    lines += [
        "",
        "## Model against the transistors at the code points",
        "",
        "Both codes at the point's LIM, as the model bench compares them.",
        "",
        "| side | LIM | TRIM | transistors (mA) | model (mA) | model error (%) |",
        "|---|---|---|---|---|---|",
    ]
    for side, _point, lim, trim, transistor, model, err in agreement:
        lines.append(f"| {side} | {lim} | {trim} | {transistor:.3f} | {model:.3f} | {err:+.2f} |")
    lines += [
        "",
        "## Limit against its own LIM at TRIM 16 (untrimmed)",
        "",
        "| LIM | nominal (mA) | source (mA) | sink (mA) | source error (%) | sink error (%) |",
        "|---|---|---|---|---|---|",
    ]
    for lim in range(8):
        s, k = limits["src"][lim, 16], limits["snk"][lim, 16]
        lines.append(f"| {lim} | {ideal[lim]:.0f} | {s:.3f} | {k:.3f} | "
                     f"{100 * (s / ideal[lim] - 1):+.2f} | {100 * (k / ideal[lim] - 1):+.2f} |")
    step = {s: (limits[s][3, 31] - limits[s][3, 0]) / 31 / limits[s][3, 16] * 100
            for s in SIDES}
    lines += [
        "",
        "## Trim range at LIM 3",
        "",
        "| side | TRIM 0 (mA) | TRIM 16 (mA) | TRIM 31 (mA) | mean step (%) |",
        "|---|---|---|---|---|",
    ]
    for side in SIDES:
        lines.append(f"| {side} | {limits[side][3, 0]:.3f} | {limits[side][3, 16]:.3f} | "
                     f"{limits[side][3, 31]:.3f} | {step[side]:.3f} |")
    lines += [
        "",
        "## Each side against the other side's code",
        "",
        "The source limit at LIM_SRC 3 while LIM_SNK takes every code, and the sink limit at "
        "LIM_SNK 3 while LIM_SRC does (TRIM 16).",
        "",
        "| other side's LIM | source (mA) | sink (mA) |",
        "|---|---|---|",
    ]
    for lim in range(8):
        lines.append(f"| {lim} | {cross['src'][lim]:.3f} | {cross['snk'][lim]:.3f} |")
    lines += [
        "",
        "## Overload step at every LIM code (TRIM 16, 1 nF and 1 kOhm, 1 Ohm short)",
        "",
        "Delay: the last time after the short closes that the output current is more than "
        "20 % off its DC limit at the same code.",
        "",
        "| side | LIM | DC limit (mA) | peak (mA) | delay (us) |",
        "|---|---|---|---|---|",
    ]
    for side in SIDES:
        for lim, final, peak, delay in sorted(steps[side]):
            lines.append(f"| {side} | {lim} | {final:.3f} | {peak:.3f} | {delay:.3f} |")
    return "\n".join(lines) + "\n"


def table(limits):
    rows = ["# generated by model/sweep.py: model limit (mA) at 1 Ohm, every LIM and TRIM code; "
            "source at LIM_SRC = lim, sink at LIM_SNK = lim, the other side's code 0",
            "lim,trim,source_ma,sink_ma"]
    for lim in range(8):
        for t in range(32):
            rows.append(f"{lim},{t},{limits['src'][lim, t]:.4f},{limits['snk'][lim, t]:.4f}")
    return "\n".join(rows) + "\n"


def plot(limits, agreement, view, dst):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (a1, a2) = plt.subplots(1, 2, figsize=(7, 3), dpi=100)
    for t, style in ((0, ":"), (16, "-"), (31, "--")):
        a1.plot(range(8), limits["src"][:, t], style, marker="o", ms=3, label=f"TRIM {t}")
    lims = [(lim, tr) for side, _, lim, trim, tr, _, _ in agreement if side == "src" and trim == 16]
    a1.plot(*zip(*lims), "kx", ms=6, label="transistors, same run")
    a1.set_xlabel("LIM_SRC")
    a1.set_ylabel("source limit (mA)")
    a1.legend(fontsize=7)
    a2.plot(range(32), limits["src"][3], marker=".", label="source")
    a2.plot(range(32), limits["snk"][3], marker=".", label="sink")
    for side, marker in (("src", "kx"), ("snk", "k+")):
        trims = [(trim, tr) for s, _, lim, trim, tr, _, _ in agreement if s == side and lim == 3]
        a2.plot(*zip(*trims), marker, ms=6, label=f"transistors, {side}")
    a2.axhline(20, color="k", lw=0.5)
    a2.set_xlabel("TRIM (own LIM 3)")
    a2.set_ylabel("limit (mA)")
    a2.legend(fontsize=7)
    for a in (a1, a2):
        a.grid(alpha=0.3)
    fig.suptitle(f"model, typical, {view} view: limit at 1 Ohm against the codes",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(dst)


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: sweep.py MODEL_RUN_DIR VDD RUNS_DIR DOC_DIR")
    work, vdd, runs, doc = Path(argv[0]), float(argv[1]), Path(argv[2]), Path(argv[3])
    cells = work / "cells.spice"
    if not cells.is_file():
        raise MeasError(f"{cells}: no such file (run the model bench first)")
    view = view_of(cells.read_text(errors="replace"))
    agreement = read_agreement(work / "agreement.csv")
    limits, cross, steps = parse(run(work, vdd))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, cwd=ROOT).stdout.strip() or "an unknown commit"
    origin = f"the model bench run at typical of commit {commit} ({work})"
    (runs / "model-sweep.md").write_text(report(limits, cross, steps, agreement, origin, view))
    (runs / "model-limit-codes.csv").write_text(table(limits))
    plot(limits, agreement, view, doc / "model_limit_codes.png")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasError as exc:
        print(f"sweep: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)
