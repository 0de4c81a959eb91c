"""logic: the Icarus bench of gd_trim_ctrl around the model, and its reset test."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# figure, top module, sources, prefix of each line that the figure counts
BENCHES = (
    ("failures", "tb_gd_trim_ctrl",
     ("rtl/tb_gd_trim_ctrl.sv", "model/gd_model.sv", "rtl/gd_trim_ctrl.sv"), "FAIL "),
    ("reset_unknowns", "tb_reset", ("rtl/tb_reset.sv", "rtl/gd_trim_ctrl.sv"), "UNKNOWN "),
)


class LogicError(Exception):
    """A compile or run that failed, or output that cannot be read."""


def read_count(text, name, prefix):
    """The count printed once as `name = N` (N a whole number), which must equal the
    number of lines that start with prefix."""
    found = [line for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if not found:
        raise LogicError(f"no '{name} =' line")
    if len(found) > 1:
        raise LogicError(f"{len(found)} '{name} =' lines")
    m = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\d+)\s*", found[0])
    if not m:
        raise LogicError(f"garbled line: {found[0].strip()!r}")
    count = int(m.group(1))
    listed = sum(1 for line in text.splitlines() if line.startswith(prefix))
    if listed != count:
        raise LogicError(f"{name} = {count}, but {listed} lines start with {prefix.strip()!r}")
    return count


def run(cmd, workdir, log):
    """Run cmd in workdir with its output in log; the output, or LogicError on a non-zero
    exit status."""
    with open(log, "w") as fh:
        rc = subprocess.run(cmd, cwd=workdir, stdout=fh, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if rc != 0:
        raise LogicError(f"{' '.join(cmd[:2])}: exit status {rc} (see {log})")
    return text


def run_bench(workdir, name, top, sources, prefix, root=ROOT):
    """Compile and run one bench in workdir; its count."""
    image = workdir / f"{top}.vvp"
    image.unlink(missing_ok=True)
    paths = [str(root / s) for s in sources]
    for p in paths:
        if not Path(p).is_file():
            raise LogicError(f"{p}: no such file")
    run(["iverilog", "-g2012", "-s", top, "-o", image.name, *paths], workdir,
        workdir / f"{top}.compile.log")
    if not image.is_file():
        raise LogicError(f"{top}: iverilog wrote no {image.name}")
    text = run(["vvp", "-n", image.name], workdir, workdir / f"{top}.log")
    for line in text.splitlines():
        if line.startswith(prefix):
            print(f"logic: {line}", file=sys.stderr)
    try:
        return read_count(text, name, prefix)
    except LogicError as exc:
        raise LogicError(f"{top}: {exc} (see {workdir / (top + '.log')})") from None


def main(env=os.environ):
    if not env.get("SIGNOFF_DIR"):
        raise LogicError("environment lacks SIGNOFF_DIR")
    workdir = Path(env["SIGNOFF_DIR"]).resolve()
    if not workdir.is_dir():
        raise LogicError(f"{workdir}: no such folder")
    figures = {name: run_bench(workdir, name, top, sources, prefix)
               for name, top, sources, prefix in BENCHES}
    print("\n".join(f"{name} = {value}" for name, value in figures.items()))


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as exc:
        print(f"logic: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)
