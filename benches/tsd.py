"""tsd: the thermal shutdown on the whole circuit, at the temperatures that the block's own
sweep finds at the corner."""
from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import model as modelbench  # noqa: E402
import trim as trimbench  # noqa: E402
from meas.wave import MeasError, read_wrdata, settle_time, window_mean, worst_abs  # noqa: E402

BLOCK_DECK = ROOT / "benches" / "blk_tsd.sp"
OFF_DECK = ROOT / "benches" / "tsd_off.sp"
RECOVERY_DECK = ROOT / "benches" / "tsd_recovery.sp"

ABOVE_TRIP = 10.0        # C, off current
BELOW_RELEASE = 2.0      # C, recovery
ERR_BAND = 10e-3         # V, follower error
LIMIT_BAND = 0.2         # of the limit, short recovery
T_FOLLOWER = 20e-6       # s, follower run
T_SHORT = 6e-6           # s, short run
T_FINAL = 1e-6           # s, window of the final value at the end of the short run


def deck_at(deck, header, netlist, temp, params=None):
    """A whole-circuit deck with the run's header and netlist, at temp (C) set after the
    header so that it wins over the corner's."""
    text = modelbench.block_deck(deck, header, netlist, params)
    lines = [re.sub(r"^(\.include\s+)(benches/)", rf"\g<1>{ROOT}/\2", ln, flags=re.I)
             for ln in text.splitlines()]
    lines.insert(2, f".temp {temp:.3f}")
    return "\n".join(lines) + "\n"


def block_temperatures(cfg):
    """(trip, release) in C from the block's own sweep at the corner."""
    name = "blk_tsd"
    text = modelbench.block_deck(BLOCK_DECK, cfg.header, cfg.netlist)
    trimbench.run_deck(cfg.dir, name, text, [], cfg.temp)
    log = (cfg.dir / f"{name}.log").read_text(errors="replace")
    fig = modelbench.read_figures(log, ["release_c", "hysteresis_c"], name)
    trip = fig["release_c"] + fig["hysteresis_c"]
    return trip, fig["release_c"]


def recovery_figures(t, err, iout, flag, vddd, short):
    """Figures of one recovery run: the time after 0 at which the follower error (short
    False) or the output current (short True, against its mean over the last T_FINAL)
    last enters its band, and for the short the peak and final currents (A)."""
    t = np.asarray(t, dtype=float)
    flag = np.asarray(flag, dtype=float)
    if flag.size < 3 or not flag[0] > vddd / 2:
        raise MeasError("recovery: FLAG_TSD does not start high")
    if not flag[-1] < vddd / 2:
        raise MeasError("recovery: FLAG_TSD is still high at the end")
    if not short:
        return {"recovery_us": settle_time(t, err, 0.0, ERR_BAND, t[0]) * 1e6}
    final = window_mean(t, iout, t[-1] - T_FINAL, t[-1])
    if not final > 0:
        raise MeasError(f"recovery: the short's final current {final:g} A is not sourced")
    return {"recovery_short_us": settle_time(t, iout, final, LIMIT_BAND * final, t[0]) * 1e6,
            "recovery_peak_ma": float(np.max(np.abs(iout))) * 1e3,
            "recovery_limit_ma": final * 1e3}


def off_figure(src_ua, snk_ua):
    """The larger magnitude of the two off currents."""
    return abs(worst_abs([src_ua, snk_ua]))


def off_current(cfg, temp, side):
    """Output current (A, positive out of OUT) with the detector tripped, and the flag."""
    name = f"off_{side}"
    text = deck_at(OFF_DECK, cfg.header, cfg.netlist, temp, {"side": 1 if side == "src" else -1})
    trimbench.run_deck(cfg.dir, name, text, [], temp)
    log = (cfg.dir / f"{name}.log").read_text(errors="replace")
    fig = modelbench.read_figures(log, ["off_ua", "flag_tsd_v"], name)
    if not fig["flag_tsd_v"] > cfg.vddd / 2:
        raise MeasError(f"{name}: FLAG_TSD low at {temp:.1f} C, above the block's trip")
    return fig["off_ua"] * 1e-6


def recovery(cfg, temp, short):
    name = "recovery_short" if short else "recovery"
    data = "tsd_recovery_wave.txt"
    params = {"short": int(short), "tstop": T_SHORT if short else T_FOLLOWER}
    text = deck_at(RECOVERY_DECK, cfg.header, cfg.netlist, temp, params)
    trimbench.run_deck(cfg.dir, name, text, [data], temp)
    t, (err, iout, flag) = read_wrdata(cfg.dir / data, nvec=3)
    (cfg.dir / data).rename(cfg.dir / f"{name}_wave.txt")
    return recovery_figures(t, err, iout, flag, cfg.vddd, short)


def main():
    cfg = trimbench.Config()
    trip, release = block_temperatures(cfg)
    print(f"tsd: {cfg.tag}, VDD {cfg.vdd:g} V; block trip {trip:.2f} C, release "
          f"{release:.2f} C", file=sys.stderr)
    fig = {"block_trip_c": trip, "block_release_c": release}
    hot = round(trip + ABOVE_TRIP, 3)
    fig["off_src_ua"] = off_current(cfg, hot, "src") * 1e6
    fig["off_snk_ua"] = off_current(cfg, hot, "snk") * 1e6
    fig["off_ua"] = off_figure(fig["off_src_ua"], fig["off_snk_ua"])
    warm = round(release - BELOW_RELEASE, 3)
    fig.update(recovery(cfg, warm, short=False))
    fig.update(recovery(cfg, warm, short=True))
    for k, v in fig.items():
        print(f"{k} = {v:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasError, trimbench.RunError) as e:
        print(f"tsd: {e}", file=sys.stderr)
        sys.exit(1)
