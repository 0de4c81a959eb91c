"""flow: the stock OpenROAD flow on the trim logic, then its violations and slack."""
from __future__ import annotations

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"

DESIGN = "gd_trim_ctrl"
PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE_EARLY = 0.95
DERATE_LATE = 1.05


class FlowError(Exception):
    pass


# report parsing

def _count(text: str, pattern: str, what: str) -> int:
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} matches in the report, one expected")
    return int(found[0])


def route_violations(path: Path) -> dict[str, int]:
    """DRC violations and antenna-violating nets left after detailed routing, from the
    route step's metrics. A key given more than once keeps its last value, the check made
    after the last repair."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as err:
        raise FlowError(f"{path}: {err}") from err
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: no metrics object")
    counts = {}
    for key, name in (("detailedroute__route__drc_errors", "drc"),
                      ("detailedroute__antenna__violating__nets", "antenna_nets")):
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"{path}: {key} missing or not a count ({value!r})")
        counts[name] = value
    return counts


def final_violations(path: Path) -> dict[str, int]:
    """Max slew, capacitance and fanout violation counts of the flow's final report."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise FlowError(f"{path}: {err}") from err
    return {
        "max_slew": _count(text, r"^max slew violation count (\d+)\s*$", f"{path} max slew"),
        "max_cap": _count(text, r"^max cap violation count (\d+)\s*$", f"{path} max cap"),
        "max_fanout": _count(text, r"^max fanout violation count (\d+)\s*$",
                             f"{path} max fanout"),
    }


def worst_slack(text: str, what: str = "timing log") -> float:
    """Worst of the setup and hold slack (ns) in an OpenSTA log that ran
    report_worst_slack -max and -min once each."""
    values = []
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{what}: {len(found)} 'worst slack {kind}' lines, one expected")
        try:
            value = float(found[0])
        except ValueError as err:
            raise FlowError(f"{what}: worst slack {kind} {found[0]!r}") from err
        if not math.isfinite(value):
            raise FlowError(f"{what}: worst slack {kind} {found[0]} (no path timed)")
        values.append(value)
    return min(values)


# the flow and the timing sessions

def sta_script(corner: str, results: Path, flow_home: Path) -> str:
    liberty = flow_home / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
    return "\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {results / '6_final.v'}",
        f"link_design {DESIGN}",
        f"read_spef {results / '6_final.spef'}",
        f"read_sdc {SDC}",
        "set_propagated_clock [all_clocks]",
        "",
        "# the judged derate, set again whatever the SDC holds",
        f"set_timing_derate -early {DERATE_EARLY}",
        f"set_timing_derate -late {DERATE_LATE}",
        "",
        "report_parasitic_annotation",
        "check_setup -verbose",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        "report_checks -path_delay min_max -digits 4",
        "",
    ])


def run_flow(work: Path, flow_home: Path) -> Path:
    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    env = dict(os.environ, WORK_HOME=str(orfs), TMPDIR="/tmp")
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={orfs}", "finish"]
    with open(work / "flow.log", "w") as log:
        status = subprocess.run(command, cwd=work, env=env, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"the flow stopped with status {status} (see {work / 'flow.log'})")
    return orfs


def corner_slack(corner: str, work: Path, results: Path, flow_home: Path) -> float:
    script = work / f"sta_{corner}.tcl"
    script.write_text(sta_script(corner, results, flow_home))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          cwd=work, capture_output=True, text=True)
    log = work / f"sta_{corner}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"OpenSTA at {corner} stopped with status {done.returncode} (see {log})")
    if re.search(r"^Error", done.stdout + done.stderr, re.MULTILINE):
        raise FlowError(f"OpenSTA at {corner} reported an error (see {log})")
    return worst_slack(done.stdout, str(log))


def main() -> int:
    try:
        work = Path(os.environ["SIGNOFF_DIR"]).resolve()
        flow_home = Path(os.environ["FLOW_HOME"])
    except KeyError as err:
        print(f"flow: {err.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        orfs = run_flow(work, flow_home)
        tail = Path(PLATFORM) / DESIGN / "base"
        results = orfs / "results" / tail
        for name in ("6_final.v", "6_final.spef"):
            if not (results / name).is_file():
                raise FlowError(f"{results / name} missing")
        counts = route_violations(orfs / "logs" / tail / "5_2_route.json")
        counts.update(final_violations(orfs / "reports" / tail / "6_finish.rpt"))
        slack = {corner: corner_slack(corner, work, results, flow_home) for corner in LIBERTY}
    except FlowError as err:
        print(f"flow: {err}", file=sys.stderr)
        return 1

    print("flow: " + ", ".join(f"{name} {value}" for name, value in counts.items()),
          file=sys.stderr)
    print(f"violations = {sum(counts.values())}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
