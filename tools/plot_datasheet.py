"""The datasheet's transistor curves from bench runs at typical: limit current against load
(trim), the overload step (step, 1 nF) and the open-loop gain and phase (pm, 1 nF, 1 kOhm)."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import post_step  # noqa: E402
import trim as trimbench  # noqa: E402
from meas import wave  # noqa: E402


def one(folder, pattern):
    found = sorted(Path(folder).glob(pattern))
    if len(found) != 1:
        raise wave.MeasError(f"{folder}: {len(found)} files match {pattern}, expected 1")
    return found[0]


def limit_against_load(trim_dir, dst):
    fig, ax = plt.subplots(figsize=(5, 3), dpi=100)
    for side, label in (("src", "source"), ("snk", "sink")):
        # the split-code sweeps (lim_SIDE_tNN_sXkY) are not drawn
        paths = sorted(p for p in Path(trim_dir).glob(f"lim_{side}_t*.txt")
                       if p.stem[len(f"lim_{side}_t"):].isdigit())
        if not paths:
            raise wave.MeasError(f"{trim_dir}: no lim_{side}_t*.txt")
        for path in paths:
            k, (i, _vdd) = wave.read_wrdata(path, nvec=2)
            code = int(path.stem[-2:])
            ax.semilogx(trimbench.load_r(k), np.abs(i) * 1e3, ls="--" if code == 16 else "-",
                        label=f"{label}, TRIM {code}")
    ax.axhline(20, color="k", lw=0.5)
    ax.invert_xaxis()
    ax.set_xlabel("load to VDD/2 (Ohm)")
    ax.set_ylabel("output current (mA)")
    ax.set_title("limit against load, LIM 3, untrimmed (16) and trimmed, typical (trim bench)", fontsize=8)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(dst)


def overload_step(step_dir, dst):
    t, (i,) = wave.read_wrdata(one(step_dir, "step_wave.txt"), nvec=1)
    start = {name: t_on for name, t_on, _, _ in post_step.CASES}
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(7, 3), dpi=100, sharey=False)
    for ax, cases, sign, label in ((a1, (("g", "1.3 x"), ("c", "1 Ohm")), 1, "source"),
                                   (a2, (("i", "1.3 x"), ("f", "1 Ohm")), -1, "sink")):
        for name, load in cases:
            t0 = start[name]
            w = (t >= t0 - 1e-6) & (t <= t0 + 11e-6)
            ax.plot((t[w] - t0) * 1e6, sign * i[w] * 1e3, lw=1, label=load)
        ax.set_xlabel("time after the step (us)")
        ax.set_title(f"{label}", fontsize=8)
        ax.legend(fontsize=7)
        ax.grid(alpha=0.3)
    a1.set_ylabel("output current (mA)")
    fig.suptitle("overload step to 1.3 x the limit and to 1 Ohm, LIM 3, TRIM 16, 1 nF and "
                 "1 kOhm, typical (step bench)", fontsize=8)
    fig.tight_layout()
    fig.savefig(dst)


def open_loop(pm_dir, dst):
    f, (t,) = wave.read_wrdata(one(pm_dir, "pm_v.txt"), nvec=1, complex=True)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5, 4), dpi=100, sharex=True)
    a1.semilogx(f, 20 * np.log10(np.abs(t)), lw=1)
    a1.set_ylabel("gain (dB)")
    a2.semilogx(f, np.degrees(np.unwrap(np.angle(t))), lw=1)
    a2.set_ylabel("phase (deg)")
    a2.set_xlabel("frequency (Hz)")
    a1.set_title("open-loop gain and phase, 1 nF and 1 kOhm, typical (pm bench)", fontsize=8)
    for a in (a1, a2):
        a.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(dst)


def logic_layout(flow_dir, dst):
    from PIL import Image

    # the flow's own picture of the routed block, small and in 64 colours
    image = Image.open(one(flow_dir, "orfs/reports/*/*/base/final_routing.webp.png"))
    image.convert("RGB").resize((400, 400)).quantize(64).save(dst, optimize=True)


def main(argv):
    if len(argv) != 5:
        raise SystemExit("usage: plot_datasheet.py TRIM_DIR STEP_DIR PM_DIR FLOW_DIR DOC_DIR")
    trim_dir, step_dir, pm_dir, flow_dir, doc = map(Path, argv)
    limit_against_load(trim_dir, doc / "limit_vs_load.png")
    overload_step(step_dir, doc / "overload_step.png")
    open_loop(pm_dir, doc / "open_loop.png")
    logic_layout(flow_dir, doc / "gd_trim_ctrl_layout.png")


if __name__ == "__main__":
    main(sys.argv[1:])
