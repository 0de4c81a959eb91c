"""Plot FLAG_TSD's level against temperature, rising and falling, at three corners."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import wave  # noqa: E402


def main(dst, title, runs):
    fig, ax = plt.subplots(figsize=(6, 3), dpi=100)
    for k, (name, run_dir) in enumerate(runs):
        for sweep, style in (("up", "-"), ("down", "--")):
            temp, (tsd, _, _) = wave.read_wrdata(Path(run_dir) / f"tsd_{sweep}.txt", nvec=3)
            ax.plot(temp, tsd, style, color=f"C{k}", lw=1,
                    label=f"{name}, {'rising' if sweep == 'up' else 'falling'}")
    ax.set_xlim(100, 220)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("TSD (V)")
    ax.set_title(title, fontsize=8)
    ax.legend(fontsize=7, loc="center left")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(dst)


if __name__ == "__main__":
    if len(sys.argv) < 5 or len(sys.argv) % 2 != 1:
        raise SystemExit("usage: plot_tsd.py OUT.png TITLE NAME RUN_DIR [NAME RUN_DIR ...]")
    args = sys.argv[3:]
    main(sys.argv[1], sys.argv[2], list(zip(args[0::2], args[1::2])))
