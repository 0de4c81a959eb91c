"""model: the model's parameters from block runs at the corner, and its limit against the
transistors' at the code points."""
from __future__ import annotations

import math
import re
import subprocess
import sys
from pathlib import Path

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
PULL_HIGH = 12e-6      # comparator runs: two pulls about the loop's steady pull
PULL_LOW = 7e-6
PRELOAD_CODES = (0, 7)  # comparator runs: the LIM 0 and LIM 7 preloads
TRIM_MID = 16
LIM_CODE = 3
SIDES = ("src", "snk")

# code points against the transistors: name, LIM (both halves), TRIM
POINTS = (("lim0", 0, TRIM_MID), ("lim3", LIM_CODE, TRIM_MID), ("lim7", 7, TRIM_MID),
          ("trim0", LIM_CODE, 0), ("trim31", LIM_CODE, 31))
AGREEMENT = "agreement.csv"

# shutdown check: the model's ramp reads each threshold within two of its 0.01 C steps, and
# the output must be off when tripped and back in limit after the release
TSD_TOLERANCE_C = 0.05
TSD_OFF_MA = 1e-3
TSD_RESTART_PCT = 1.0
TSD_FIGURES = ("tsd_trip_c", "tsd_off_ma", "tsd_release_c", "tsd_restart_ma")

# a meas result and its echo, printed to 7 and 6 digits
ECHO_REL = 1e-5

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(text, names, what, echoed=False):
    """{name: value} of the `name = number` lines in text; MeasError when one of names is
    missing, repeated or not a finite number. With echoed, a name may be printed again (a
    deck that echoes its meas results) if every print agrees within ECHO_REL."""
    found = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if not m or m.group(1) not in names:
            continue
        try:
            v = float(m.group(2))
        except ValueError:
            raise MeasError(f"{what}: {m.group(1)} = {m.group(2)!r} is not a number") from None
        if not math.isfinite(v):
            raise MeasError(f"{what}: {m.group(1)} is not finite")
        if m.group(1) in found:
            first = found[m.group(1)]
            if not echoed:
                raise MeasError(f"{what}: {m.group(1)} printed twice")
            if abs(v - first) > ECHO_REL * max(abs(v), abs(first)):
                raise MeasError(f"{what}: {m.group(1)} printed as {first:g} and as {v:g}")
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

    # comparator: trips at two preloads and two pulls give G and the trip's two parts
    for side in SIDES:
        trips = {}
        for code in PRELOAD_CODES:
            for pull in (PULL_HIGH, PULL_LOW):
                tag = cmp_tag(code, pull)
                preload = blocks[f"cmp_{tag}_preload_ua"] * 1e-6
                trips[preload, pull] = blocks[f"trip_{side}_{tag}_ua"] * 1e-6
        g, scale, fixed = comparator_fit(trips, f"comparator {side}")
        p[f"G_{side.upper()}"] = g
        p[f"TRIP_SCALE_{side.upper()}"] = scale
        p[f"TRIP_FIXED_{side.upper()}"] = fixed

    # output stage held in limit: the input is the follower's offset less the limit's drop
    # across the short
    p["V_HOLD"] = trimbench.DV_FOLLOW - trimbench.I_LIM * trimbench.R_MIN
    for side in SIDES:
        off, hold = blocks[f"off_{side}_ua"], blocks[f"hold_{side}_ua"]
        if not (off > 0 and hold > 0):
            raise MeasError(f"stage {side}: off side {off:g} uA and pull {hold:g} uA must both "
                            "be positive")
        p[f"I_OFF_{side.upper()}"] = off * 1e-6
        p[f"I_HOLD_{side.upper()}"] = hold * 1e-6

    # thermal shutdown as gd_tsd trips and releases at the corner's process and supply
    trip, release = blocks["tsd_trip_c"], blocks["tsd_release_c"]
    if not release < trip:
        raise MeasError(f"thermal shutdown: release {release:g} C is not below trip {trip:g} C")
    p["TSD_TRIP_C"] = trip
    p["TSD_RELEASE_C"] = release
    return p


def cmp_tag(code, pull):
    return f"lim{code}_{pull * 1e6:.0f}"


def comparator_fit(trips, what="comparator"):
    """(G, scale, fixed) of one comparator half from its trips (A) at two preloads and two
    pulls, trips[preload, pull]: trip = (1 + scale) preload + fixed + pull / G.

    1/G is the mean of the two preloads' slopes in pull, and each preload's trip at zero
    pull the mean of its two pulls'. MeasError unless there are exactly two preloads and
    two pulls, all finite, and the trip rises with the pull at each preload."""
    preloads = sorted({key[0] for key in trips})
    pulls = sorted({key[1] for key in trips})
    if len(preloads) != 2 or len(pulls) != 2 or len(trips) != 4:
        raise MeasError(f"{what}: need trips at two preloads and two pulls, got {len(trips)} "
                        f"at {len(preloads)} preloads and {len(pulls)} pulls")
    if not all(math.isfinite(v) for v in [*preloads, *pulls, *trips.values()]):
        raise MeasError(f"{what}: a preload, pull or trip is not finite")
    if not (preloads[0] > 0 and pulls[0] >= 0):
        raise MeasError(f"{what}: preloads must be positive and pulls not negative")
    (low, high), (weak, strong) = preloads, pulls
    slopes = []
    for preload in preloads:
        rise = trips[preload, strong] - trips[preload, weak]
        if not rise > 0:
            raise MeasError(f"{what}: at {preload * 1e6:g} uA of preload the trip at "
                            f"{strong * 1e6:g} uA of pull ({trips[preload, strong] * 1e6:g} uA) "
                            f"is not above the one at {weak * 1e6:g} uA")
        slopes.append(rise / (strong - weak))
    inverse_g = sum(slopes) / 2
    zero = {pre: sum(trips[pre, pull] - pull * inverse_g for pull in pulls) / 2
            for pre in preloads}
    scale = (zero[high] - zero[low]) / (high - low) - 1
    fixed = zero[low] - (1 + scale) * low
    return 1 / inverse_g, scale, fixed


def params_svh(p):
    """The parameter list that model/tb_model.sv includes into gd_model's instance."""
    lines = [f"  .{k}({v:.8g})" for k, v in p.items()]
    return ",\n".join(lines) + "\n"


def comparison(model_ma, transistor_ma):
    """The model's error against the transistors (%) at each of the transistors' points,
    and the worst. MeasError when the model lacks a point."""
    missing = sorted(set(transistor_ma) - set(model_ma))
    if missing or not transistor_ma:
        raise MeasError(f"model: no figure at {missing or 'any point'}")
    errs = {key: err_pct(model_ma[key], transistor_ma[key]) for key in transistor_ma}
    return errs, worst_abs(list(errs.values()))


class Runner:
    def __init__(self, cfg):
        self.cfg = cfg

    def deck(self, name, deck, params=None):
        text = block_deck(ROOT / deck, self.cfg.header, self.cfg.netlist, params)
        trimbench.run_deck(self.cfg.dir, name, text, [], self.cfg.temp)
        return (self.cfg.dir / f"{name}.log").read_text(errors="replace")

    def figures(self, name, deck, names, params=None, echoed=False):
        return read_figures(self.deck(name, deck, params), names, name, echoed)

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
    b.update(run.figures("dac", "benches/model_dac.sp",
                         ["pre_src_ua", "pre_snk_ua", "pre_src_t0_ua", "pre_src_t31_ua",
                          "tau_dac_us"]))

    # comparator at the DAC's own unit times (LIM + 1)
    unit = b["pre_src_ua"] * 1e-6 / (LIM_CODE + 1)
    for code in PRELOAD_CODES:
        for pull in (PULL_HIGH, PULL_LOW):
            tag = cmp_tag(code, pull)
            f = run.figures(f"cmp_{tag}", "benches/blk_cmp.sp",
                            ["preload_ua", "trip_src_ua", "trip_snk_ua"],
                            {"ipre": f"{(code + 1) * unit:.6g}", "ipull": f"{pull:g}"})
            b[f"cmp_{tag}_preload_ua"] = f["preload_ua"]
            b[f"trip_src_{tag}_ua"] = f["trip_src_ua"]
            b[f"trip_snk_{tag}_ua"] = f["trip_snk_ua"]

    # output stage held in limit at the LIM 3 limit, as the limit is measured
    for side, sign in (("src", 1), ("snk", -1)):
        f = run.figures(f"stage_{side}", "benches/model_stage.sp", ["off_ua", "hold_ua"],
                        {"side": sign, "ilim": f"{trimbench.I_LIM:g}",
                         "dv": f"{trimbench.DV_FOLLOW:g}"})
        b[f"off_{side}_ua"] = f["off_ua"]
        b[f"hold_{side}_ua"] = f["hold_ua"]

    b["av_db"] = run.figures("gain", "benches/gain.sp", ["av_db"])["av_db"]
    b["pm_100p_deg"], b["fu_100p_hz"] = run.loop("loop_100p", "100p")
    b["pm_1n_deg"], b["fu_1n_hz"] = run.loop("loop_1n", "1n")
    s = run.figures("slew", "benches/model_slew.sp", ["slew_rise_vus", "slew_fall_vus"])
    b["slew_vus"] = 0.5 * (s["slew_rise_vus"] + s["slew_fall_vus"])

    # thermal shutdown, the temperature swept up and down from the corner's operating point
    t = run.figures("tsd", "benches/blk_tsd.sp", ["trip_c", "release_c"], echoed=True)
    b["tsd_trip_c"], b["tsd_release_c"] = t["trip_c"], t["release_c"]
    return b


def transistor_limits(cfg):
    """The IP's limit current (mA) at 1 Ohm, {(side, point): mA}, at each code point with
    LIM_SRC and LIM_SNK both at the point's LIM, at the corner."""
    out = {}
    for side in SIDES:
        for point, lim, trim in POINTS:
            k, i = trimbench.sweep(cfg, side, trim, rail=False, lim_src=lim, lim_snk=lim)
            r = trimbench.load_r(k)
            out[side, point] = 1e3 * float(trimbench.interp_at(r, i, trimbench.R_MIN))
    return out


def model_limits(fig):
    """{(side, point): mA} from the model run's figures; MeasError when one is missing."""
    names = {(side, point): f"model_{side}_{point}_ma" for side in SIDES for point, _, _ in POINTS}
    missing = [name for name in names.values() if name not in fig]
    if missing:
        raise MeasError(f"model run: no {', '.join(missing)}")
    return {key: fig[name] for key, name in names.items()}


def check_shutdown(fig, trip_c, release_c, limit_ma):
    """MeasError unless the model run tripped and released within TSD_TOLERANCE_C of its
    parameters trip_c and release_c, carried no more than TSD_OFF_MA while tripped, and came
    back within TSD_RESTART_PCT of its limit at 1 Ohm (limit_ma) after the release."""
    missing = [name for name in TSD_FIGURES if name not in fig]
    if missing:
        raise MeasError(f"shutdown: no {', '.join(missing)}")
    for name, want in (("tsd_trip_c", trip_c), ("tsd_release_c", release_c)):
        if not abs(fig[name] - want) <= TSD_TOLERANCE_C:
            raise MeasError(f"shutdown: {name} = {fig[name]:g}, the parameter is {want:g}")
    if not abs(fig["tsd_off_ma"]) <= TSD_OFF_MA:
        raise MeasError(f"shutdown: {fig['tsd_off_ma']:g} mA out while tripped")
    if not abs(err_pct(fig["tsd_restart_ma"], limit_ma)) <= TSD_RESTART_PCT:
        raise MeasError(f"shutdown: {fig['tsd_restart_ma']:g} mA after the release, the limit "
                        f"is {limit_ma:g} mA")


def agreement_table(model_ma, transistor_ma, errs):
    """The comparison as CSV, one row a side and point."""
    rows = ["side,point,lim,trim,transistor_ma,model_ma,err_pct"]
    for side in SIDES:
        for point, lim, trim in POINTS:
            key = side, point
            rows.append(f"{side},{point},{lim},{trim},{transistor_ma[key]:.5f},"
                        f"{model_ma[key]:.5f},{errs[key]:.4f}")
    return "\n".join(rows) + "\n"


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
    names = [f"model_{side}_{point}_ma" for side in SIDES for point, _, _ in POINTS]
    names += ["pre_src_pct", "pre_snk_pct", "delay_src_us", "delay_snk_us", "slew_vus",
              "gbw_mhz", *TSD_FIGURES]
    return read_figures(res.stdout, names, "model run")


def main():
    cfg = trimbench.Config()
    print(f"model: {cfg.tag}, VDD {cfg.vdd:g} V, {cfg.temp:g} C, in {cfg.dir}", file=sys.stderr)
    blocks = block_runs(Runner(cfg))
    for k, v in blocks.items():
        print(f"model: block {k} {v:.6g}", file=sys.stderr)
    params = model_parameters(blocks, cfg.vdd)
    for k, v in params.items():
        print(f"model: parameter {k} {v:.6g}", file=sys.stderr)
    fig = run_model(cfg, params)
    check_shutdown(fig, params["TSD_TRIP_C"], params["TSD_RELEASE_C"], fig["model_src_lim3_ma"])
    transistors = transistor_limits(cfg)
    model_ma = model_limits(fig)
    errs, worst = comparison(model_ma, transistors)
    (cfg.dir / AGREEMENT).write_text(agreement_table(model_ma, transistors, errs))
    for (side, point), err in errs.items():
        print(f"model: {side} {point}: transistors {transistors[side, point]:.4f} mA, model "
              f"{model_ma[side, point]:.4f} mA, {err:+.3f} %", file=sys.stderr)

    lines = [f"ilim_err_pct = {worst:.4f}"]
    for side in SIDES:
        side_worst = worst_abs([errs[side, point] for point, _, _ in POINTS])
        lines.append(f"ilim_{side}_err_pct = {side_worst:.4f}")
    for side in SIDES:
        for point, _, _ in POINTS:
            lines += [f"{side}_{point}_err_pct = {errs[side, point]:.4f}",
                      f"transistor_{side}_{point}_ma = {transistors[side, point]:.5f}",
                      f"model_{side}_{point}_ma = {model_ma[side, point]:.5f}"]
    lines += [f"{k} = {v:.5g}" for k, v in fig.items() if not k.startswith("model_")]
    lines += [f"transistor_tsd_trip_c = {blocks['tsd_trip_c']:.3f}",
              f"transistor_tsd_release_c = {blocks['tsd_release_c']:.3f}"]
    lines += [f"av_db = {params['A0_DB']:.4g}"]
    for side in SIDES:
        upper = side.upper()
        lines += [f"g_{side} = {params[f'G_{upper}']:.4g}",
                  f"trip_scale_{side}_pct = {100 * params[f'TRIP_SCALE_{upper}']:.4f}",
                  f"trip_fixed_{side}_ua = {1e6 * params[f'TRIP_FIXED_{upper}']:.4f}",
                  f"off_{side}_ua = {1e6 * params[f'I_OFF_{upper}']:.3f}",
                  f"hold_{side}_ua = {1e6 * params[f'I_HOLD_{upper}']:.3f}"]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (MeasError, trimbench.RunError, OSError) as exc:
        print(f"model: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)
