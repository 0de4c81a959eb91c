"""Plot INP, OUT and the output current of the function bench."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import wave  # noqa: E402


def main(src, dst):
    t, (vin, vout, iout) = wave.read_wrdata(src, nvec=3)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, dpi=100)
    a1.plot(t * 1e6, vin, label="INP", lw=1)
    a1.plot(t * 1e6, vout, label="OUT", lw=1)
    a1.set_ylabel("V")
    a1.legend(loc="upper right", fontsize=8)
    a2.plot(t * 1e6, iout * 1e3, lw=1, color="C3")
    a2.set_ylabel("I(OUT) mA")
    a2.set_xlabel("time (us)")
    a1.set_title("function bench, typical, extracted core: 10 Ohm short to VDD/2 at 10-30 and "
                 "50-70 us", fontsize=8)
    for a in (a1, a2):
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(dst)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_function.py WAVE.txt OUT.png")
    main(sys.argv[1], sys.argv[2])
