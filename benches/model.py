"""model: the model's parameters from block runs at the corner, and its limit against the transistors'."""
from __future__ import annotations

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import trim as trimbench  # noqa: E402
from meas.wave import MeasError, err_pct, loop_pm, read_wrdata, worst_abs  # noqa: E402

MODEL = ROOT / "model" / "gd_model.sv"
MODEL_BENCH = ROOT / "model" / "tb_model.sv"

# design values the model takes as they are drawn
CC = 14e-12            # gd_miller: two 7 pF cap_cmim
G_DIRECT = 0.3         # gd_cmp: 3 of 10 direct, 7 behind the lag
TAU_LAG = 1.28e-6      # gd_cmp: rppd 320 kOhm, cap_cmim 4 pF
I_FLAG = 7e-6          # gd_cmp: flag threshold of the pull
PULL_HIGH = 12e-6      # comparator runs: the loop's steady pull
PULL_LOW = 7e-6
TRIM_MID = 16
LIM_CODE = 3

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(text, names, what):
    """{name: value} of the `name = number` lines in text; MeasError when one of names is
    missing, repeated or not a finite number."""
    found = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if not m or m.group(1) not in names:
            continue
        if m.group(1) in found:
            raise MeasError(f"{what}: {m.group(1)} printed twice")
        try:
            v = float(m.group(2))
        except ValueError:
            raise MeasError(f"{what}: {m.group(1)} = {m.group(2)!r} is not a number") from None
        if not math.isfinite(v):
            raise MeasError(f"{what}: {m.group(1)} is not finite")
        found[m.group(1)] = v
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasError(f"{what}: no {', '.join(missing)}")
    return found


def block_deck(deck, header, netlist, params=None):
    """A block bench's deck with the run's header and netlist in place of its own cell
    includes; params (name -> value text) are set after the deck's own."""
    lines = Path(deck).read_text().splitlines()
    title, body = lines[0], lines[1:]
    body = [ln for ln in body if not re.match(r"\s*\.include\s+cells/", ln, re.I)]
    while body and not body[-1].strip():
        body.pop()
    if not body or body[-1].strip().lower() != ".end":
        raise MeasError(f"{deck}: its last line must be .end")
    out = [f"* {title}", f".include {header}", f".include {netlist}",
           f".include {trimbench.TOP}"]
    out += body[:-1]
    out += [f".param {k}={v}" for k, v in (params or {}).items()]
    out += [".end", ""]
    return "\n".join(out)


def model_parameters(blocks, vdd):
    """The model's parameters from the block figures."""
    p = {"VDD": vdd, "CC": CC, "G_DIRECT": G_DIRECT, "TAU_LAG": TAU_LAG, "I_FLAG": I_FLAG}

    # amplifier
    p["A0_DB"] = blocks["av_db"]
    p["GBW_HZ"] = blocks["fu_100p_hz"]
    p["SLEW_VPUS"] = blocks["slew_vus"]
    if not 0 < blocks["pm_1n_deg"] < 90:
        raise MeasError(f"phase margin {blocks['pm_1n_deg']:g} deg at 1 nF: no output pole "
                        "can be read from it")
    f_p2 = blocks["fu_1n_hz"] / math.tan(math.radians(90 - blocks["pm_1n_deg"]))
    p["GM_OUT"] = 2 * math.pi * f_p2 * 1e-9

    # sense mirrors: 100 (20 I_replica - I_pair) / I_pair, the pair 2 of 20 slices
    for side in ("src", "snk"):
        p[f"N_{side.upper()}"] = 200.0 / (1 + blocks[f"ratio_{side}_pct"] / 100)

    # DAC, fed by the bias block
    p["IUNIT"] = blocks["pre_src_ua"] * 1e-6 / (LIM_CODE + 1)
    p["GAIN_SRC"] = 1.0
    p["GAIN_SNK"] = blocks["pre_snk_ua"] / blocks["pre_src_ua"]
    p["TRIM_STEP"] = ((blocks["pre_src_t31_ua"] - blocks["pre_src_t0_ua"])
                      / (31 * blocks["pre_src_ua"]))
    p["TAU_DAC"] = blocks["tau_dac_us"] * 1e-6

    # comparator: trips at two pulls give G and the trip at zero pull
    for side in ("src", "snk"):
        hi = blocks[f"trip_{side}_12_ua"] * 1e-6
        lo = blocks[f"trip_{side}_7_ua"] * 1e-6
        if not hi > lo:
            raise MeasError(f"comparator {side}: trip at {PULL_HIGH * 1e6:g} uA of pull "
                            f"({hi * 1e6:g} uA) not above the one at {PULL_LOW * 1e6:g} uA")
        g = (PULL_HIGH - PULL_LOW) / (hi - lo)
        preload = blocks["cmp_preload_ua"] * 1e-6
        p[f"G_{side.upper()}"] = g
        p[f"TRIP_{side.upper()}"] = (hi - PULL_HIGH / g) / preload - 1
    return p


def params_svh(p):
    """The parameter list that model/tb_model.sv includes into gd_model's instance."""
    lines = [f"  .{k}({v:.8g})" for k, v in p.items()]
    return ",\n".join(lines) + "\n"


def comparison(model_ma, transistor_ma):
    """Per side error of the model against the transistors (%), and the worse."""
    errs = {side: err_pct(model_ma[side], transistor_ma[side]) for side in ("src", "snk")}
    return errs, worst_abs(list(errs.values()))


class Runner:
    def __init__(self, cfg):
        self.cfg = cfg

    def deck(self, name, deck, params=None):
        text = block_deck(ROOT / deck, self.cfg.header, self.cfg.netlist, params)
        trimbench.run_deck(self.cfg.dir, name, text, [], self.cfg.temp)
        return (self.cfg.dir / f"{name}.log").read_text(errors="replace")

    def figures(self, name, deck, names, params=None):
        return read_figures(self.deck(name, deck, params), names, name)

    def loop(self, name, cl):
        self.deck(name, "benches/pm.sp", {"cl": cl, "rl": "1T"})
        f, (t,) = read_wrdata(self.cfg.dir / "pm_v.txt", nvec=1, complex=True)
        (self.cfg.dir / "pm_v.txt").rename(self.cfg.dir / f"{name}_v.txt")
        return loop_pm(f, t)


def block_runs(run):
    b = {}
    b["ratio_src_pct"] = run.figures("sense_src", "benches/blk_sense_src.sp",
                                     ["ratio_err_pct"])["ratio_err_pct"]
    b["ratio_snk_pct"] = run.figures("sense_snk", "benches/blk_sense_snk.sp",
                                     ["ratio_err_pct"])["ratio_err_pct"]
    for pull in (PULL_HIGH, PULL_LOW):
        tag = f"{pull * 1e6:.0f}"
        f = run.figures(f"cmp_{tag}", "benches/blk_cmp.sp",
                        ["preload_ua", "trip_src_ua", "trip_snk_ua"], {"ipull": f"{pull:g}"})
        b[f"trip_src_{tag}_ua"] = f["trip_src_ua"]
        b[f"trip_snk_{tag}_ua"] = f["trip_snk_ua"]
        b["cmp_preload_ua"] = f["preload_ua"]
    b.update(run.figures("dac", "benches/model_dac.sp",
                         ["pre_src_ua", "pre_snk_ua", "pre_src_t0_ua", "pre_src_t31_ua",
                          "tau_dac_us"]))
    b["av_db"] = run.figures("gain", "benches/gain.sp", ["av_db"])["av_db"]
    b["pm_100p_deg"], b["fu_100p_hz"] = run.loop("loop_100p", "100p")
    b["pm_1n_deg"], b["fu_1n_hz"] = run.loop("loop_1n", "1n")
    s = run.figures("slew", "benches/model_slew.sp", ["slew_rise_vus", "slew_fall_vus"])
    b["slew_vus"] = 0.5 * (s["slew_rise_vus"] + s["slew_fall_vus"])
    return b


def transistor_limits(cfg):
    """The IP's limit current (mA) at 1 Ohm, LIM 3, TRIM 16, each side, at the corner."""
    out = {}
    for side in ("src", "snk"):
        k, i = trimbench.sweep(cfg, side, TRIM_MID, rail=False)
        r = trimbench.load_r(k)
        out[side] = 1e3 * float(trimbench.interp_at(r, i, trimbench.R_MIN))
    return out


def run_model(cfg, params):
    (cfg.dir / "gd_model_params.svh").write_text(params_svh(params))
    exe = cfg.dir / "tb_model.vvp"
    cmd = ["iverilog", "-g2012", f"-DVDD_V={cfg.vdd:g}", "-I", str(cfg.dir), "-o", str(exe),
           str(MODEL_BENCH), str(MODEL)]
    res = subprocess.run(cmd, capture_output=True, text=True)
    if res.returncode != 0:
        raise MeasError(f"iverilog: {res.stderr.strip() or res.stdout.strip()}")
    res = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, cwd=cfg.dir)
    (cfg.dir / "tb_model.log").write_text(res.stdout + res.stderr)
    if res.returncode != 0:
        raise MeasError(f"vvp exit status {res.returncode}")
    return read_figures(res.stdout, ["model_src_ma", "model_snk_ma", "pre_src_pct",
                                     "pre_snk_pct", "delay_src_us", "delay_snk_us",
                                     "slew_vus", "gbw_mhz"], "model run")


def main():
    cfg = trimbench.Config()
    print(f"model: {cfg.tag}, VDD {cfg.vdd:g} V, {cfg.temp:g} C, in {cfg.dir}", file=sys.stderr)
    blocks = block_runs(Runner(cfg))
    for k, v in blocks.items():
        print(f"model: block {k} {v:.6g}", file=sys.stderr)
    params = model_parameters(blocks, cfg.vdd)
    fig = run_model(cfg, params)
    transistors = transistor_limits(cfg)
    model_ma = {"src": fig["model_src_ma"], "snk": fig["model_snk_ma"]}
    errs, worst = comparison(model_ma, transistors)
    print(f"model: transistors {transistors['src']:.4f} / {transistors['snk']:.4f} mA, model "
          f"{model_ma['src']:.4f} / {model_ma['snk']:.4f} mA", file=sys.stderr)
    lines = [f"ilim_err_pct = {worst:.4f}",
             f"ilim_src_err_pct = {errs['src']:.4f}",
             f"ilim_snk_err_pct = {errs['snk']:.4f}",
             f"transistor_src_ma = {transistors['src']:.5f}",
             f"transistor_snk_ma = {transistors['snk']:.5f}"]
    lines += [f"{k} = {v:.5g}" for k, v in fig.items()]
    lines += [f"av_db = {params['A0_DB']:.4g}",
              f"g_src = {params['G_SRC']:.4g}",
              f"g_snk = {params['G_SNK']:.4g}"]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (MeasError, trimbench.RunError, OSError) as exc:
        print(f"model: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)
