"""Phase margins from the loop-break benches (pm, sense, lloop).

Each deck writes, for every loop it breaks, a file LOOP_v.txt (voltage injection:
T_v = -v_y/v_x) and, where the break is not into a gate, LOOP_i.txt (current injection:
T_i = -i_y/i_x); the return ratio is then Middlebrook's combination of the two, else T_v.
The margin of a loop is meas.wave.loop_pm (180 + angle(T) at |T| = 1, worst crossing).
Usage: post_loop.py FIGURE=GLOB [FIGURE=GLOB ...]: each FIGURE is printed as the worst
(smallest) margin over the loops whose files match GLOB, with the loop that set it.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import wave  # noqa: E402


def loop_margin(run_dir, stem):
    """(pm_deg, fc_hz) of one loop from STEM_v.txt and, if present, STEM_i.txt."""
    f, (tv,) = wave.read_wrdata(Path(run_dir) / f"{stem}_v.txt", nvec=1, complex=True)
    ipath = Path(run_dir) / f"{stem}_i.txt"
    if ipath.exists():
        fi, (ti,) = wave.read_wrdata(ipath, nvec=1, complex=True)
        if len(fi) != len(f) or not (fi == f).all():
            raise wave.MeasError(f"{stem}: the two injections have different sweeps")
        tv = wave.middlebrook(tv, ti)
    return wave.loop_pm(f, tv)


def worst_margin(run_dir, pattern):
    stems = sorted({p.name[:-6] for p in Path(run_dir).glob(pattern + "_v.txt")})
    if not stems:
        raise wave.MeasError(f"no loop file matches {pattern}_v.txt in {run_dir}")
    res = {s: loop_margin(run_dir, s) for s in stems}
    worst = wave.worst_min([pm for pm, _ in res.values()])
    stem = next(s for s, (pm, _) in res.items() if pm == worst)
    return worst, res[stem][1], stem, res


def main(argv):
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    if not argv:
        raise SystemExit("usage: post_loop.py FIGURE=GLOB ...")
    for arg in argv:
        name, _, pattern = arg.partition("=")
        if not name or not pattern:
            raise SystemExit(f"bad argument {arg!r}: FIGURE=GLOB expected")
        pm, fc, stem, res = worst_margin(run_dir, pattern)
        for s, (p, f) in sorted(res.items()):
            print(f"* {s}: {p:.2f} deg at {f / 1e3:.4g} kHz")
        print(f"{name} = {pm:.4g}")
        print(f"{name.replace('_deg', '')}_fc_khz = {fc / 1e3:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
