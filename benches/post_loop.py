"""Phase margins of the loop-break benches (pm, sense, lloop), printed as FIGURE=GLOB."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import wave  # noqa: E402


def loop_margins(run_dir, pattern):
    """{stem: (pm_deg, fc_hz) or the reason it has none} for the loops matching pattern."""
    stems = sorted({p.name[:-6] for kind in ("v", "i")
                    for p in Path(run_dir).glob(f"{pattern}_{kind}.txt")})
    if not stems:
        raise wave.MeasError(f"no loop file matches {pattern}_v.txt or {pattern}_i.txt "
                             f"in {run_dir}")
    res = {}
    for s in stems:
        f, t = read_loop(run_dir, s)
        try:
            res[s] = wave.loop_pm(f, t)
        except wave.MeasError as e:
            res[s] = str(e)
    return res


def read_loop(run_dir, stem):
    """(f, T) of one loop: T_v or T_i alone, or Middlebrook's combination of both."""
    vpath, ipath = (Path(run_dir) / f"{stem}_{kind}.txt" for kind in ("v", "i"))
    if not ipath.exists():
        f, (tv,) = wave.read_wrdata(vpath, nvec=1, complex=True)
        return f, tv
    fi, (ti,) = wave.read_wrdata(ipath, nvec=1, complex=True)
    if not vpath.exists():
        return fi, ti
    f, (tv,) = wave.read_wrdata(vpath, nvec=1, complex=True)
    if len(fi) != len(f) or not (fi == f).all():
        raise wave.MeasError(f"{stem}: the two injections have different sweeps")
    return f, wave.middlebrook(tv, ti)


def figure_lines(name, res):
    """Comment lines for every loop, then the worst margin if every loop has one."""
    lines = []
    for s, r in sorted(res.items()):
        lines.append(f"* {s}: {r[0]:.2f} deg at {r[1] / 1e3:.4g} kHz" if isinstance(r, tuple)
                     else f"* {s}: no margin: {r}")
    if all(isinstance(r, tuple) for r in res.values()):
        worst = wave.worst_min([r[0] for r in res.values()])
        fc = next(r[1] for r in res.values() if r[0] == worst)
        lines.append(f"{name} = {worst:.4g}")
        lines.append(f"{name.replace('_deg', '')}_fc_khz = {fc / 1e3:.4g}")
    else:
        # left unprinted, so that its row reads as not measured rather than met
        lines.append(f"* {name} not printed: a loop above has no measurable margin")
    return lines


def main(argv):
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    if not argv:
        raise SystemExit("usage: post_loop.py FIGURE=GLOB ...")
    for arg in argv:
        name, _, pattern = arg.partition("=")
        if not name or not pattern:
            raise SystemExit(f"bad argument {arg!r}: FIGURE=GLOB expected")
        print("\n".join(figure_lines(name, loop_margins(run_dir, pattern))))


if __name__ == "__main__":
    main(sys.argv[1:])
