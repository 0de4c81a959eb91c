"""Record of make trim-logic: the logic's trim code through d_cosim against the trim bench's."""
from __future__ import annotations

import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNER = "typical"


class RecordError(ValueError):
    """Printed figures that are missing, garbled or out of their range."""


def read_figures(text, bench, corner=CORNER):
    """{name: value} of the one line `BENCH CORNER: name=value, ...` in signoff's output."""
    lines = [line for line in text.splitlines() if line.startswith(f"{bench} {corner}: ")]
    if len(lines) != 1:
        raise RecordError(f"{len(lines)} lines for bench {bench} at {corner}, need 1")
    figures = {}
    for item in lines[0].split(": ", 1)[1].split(", "):
        match = re.fullmatch(r"(\w+)=(\S+)", item.strip())
        if not match:
            raise RecordError(f"{bench}: not a figure: {item.strip()!r}")
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise RecordError(f"{bench}: {match[1]} is not a number: {match[2]!r}") from None
    return figures


def _code(figures, name, bench, top=31):
    if name not in figures:
        raise RecordError(f"{bench} printed no {name}")
    value = figures[name]
    if value != round(value) or not 0 <= value <= top:
        raise RecordError(f"{bench}: {name} = {value:g} is no integer in 0..{top}")
    return int(value)


def results(logic, trim):
    """The record's numbers from the figures of both benches."""
    out = {"code": _code(logic, "code", "trim_logic"),
           "done": _code(logic, "done", "trim_logic", 1),
           "trim_fail": _code(logic, "trim_fail", "trim_logic", 1),
           "bench_code": _code(trim, "code", "trim"),
           "bench_fail": _code(trim, "fail", "trim", 1)}
    if out["done"] != 1:
        raise RecordError("trim_logic: DONE did not rise")
    if "done_us" not in logic or not logic["done_us"] > 0:
        raise RecordError("trim_logic printed no positive done_us")
    out["done_us"] = logic["done_us"]
    return out


def verdict(code, bench_code):
    """One sentence on the two codes."""
    step = code - bench_code
    if step == 0:
        return "The two codes agree."
    return (f"The logic's code is {abs(step)} step{'s' * (abs(step) > 1)} "
            f"{'above' if step > 0 else 'below'} the trim bench's.")


def source_state():
    """(short commit, whether tracked files differ from it)."""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        if done.returncode:
            raise RecordError(f"git {' '.join(words)}: {done.stderr.strip()}")
        return done.stdout.strip()

    return git("rev-parse", "--short", "HEAD"), bool(git("status", "--porcelain",
                                                          "--untracked-files=no"))


def render(r, commit, changed, day):
    tree = " with local changes" if changed else ""
    return "\n".join([
        "# Trim by the logic",
        "",
        f"`signoff sim` of the benches trim_logic and trim at the typical corner (tt, 27 C, 3.3 V),",
        f"commit {commit}{tree}, {day}, the four drawn cells from their extracted netlists.",
        "In trim_logic, gd_trim_ctrl ran in Icarus through d_cosim and trimmed the transistors in",
        "the tester's order: reset, TEST raised, the 20 mA load applied, the search. TRIM_OVR was",
        "low, LIM_SRC_PIN and LIM_SNK_PIN held 5 and 2 (TEST forces both codes to 3), and the",
        "follower sat at VDD/2 with 1 nF on OUT. The trim bench ran its own SAR on the same circuit.",
        "",
        "| run | code | DONE | TRIM_FAIL |",
        "|---|---|---|---|",
        f"| gd_trim_ctrl through d_cosim | {r['code']} | {r['done']} (at {r['done_us']:.1f} us) "
        f"| {r['trim_fail']} |",
        f"| trim bench | {r['bench_code']} | | {r['bench_fail']} |",
        "",
        verdict(r["code"], r["bench_code"]),
        ""])


def main(argv):
    if len(argv) != 3:
        raise RecordError("usage: record_trim_logic.py LOGIC.txt TRIM.txt RECORD.md")
    logic_text, trim_text = (Path(p).read_text() for p in argv[:2])
    r = results(read_figures(logic_text, "trim_logic"), read_figures(trim_text, "trim"))
    commit, changed = source_state()
    Path(argv[2]).write_text(render(r, commit, changed, datetime.date.today().isoformat()))
    print(f"trim-logic: code {r['code']} (DONE {r['done']}, TRIM_FAIL {r['trim_fail']}), "
          f"trim bench {r['bench_code']}: {verdict(r['code'], r['bench_code'])}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RecordError, OSError) as exc:
        print(f"trim-logic: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)
