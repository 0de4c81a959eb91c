"""Tests of benches/nodeset.py."""
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("nodeset_bench", ROOT / "benches" / "nodeset.py")
nodeset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(nodeset)


def _write_point(folder, k, vdd, nodes, bench="sense"):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"vdd = {vdd:.10e}", "vdd#branch = -1.0e-03", "@n.xa.xm1[gm] = 1.0e-05"]
    lines += [f"{name} = {value:.10e}" for name, value in nodes.items()]
    (folder / f"{bench}_bias_{k}.txt").write_text("\n".join(lines) + "\n")


def _nodesets(text):
    """[(condition stack, node, value)] of every .nodeset entry of a table."""
    stack, out = [], []
    for line in text.splitlines():
        if line.startswith(".if"):
            stack.append(line[4:])
        elif line.startswith((".elseif", ".else")):
            stack[-1] = line.split(None, 1)[1] if line.startswith(".elseif") else "else"
        elif line.startswith(".endif"):
            stack.pop()
        elif line.startswith(".nodeset"):
            for node, value in re.findall(r"v\((\S+?)\)=(\S+)", line):
                out.append((tuple(stack), node, float(value)))
    assert not stack
    return out


def test_common_and_point_blocks(tmp_path):
    """xa.bias moves 4 mV over the points (common, its median), out moves 1.3 V (one
    value a point); the branch current and the device parameter are left out."""
    run = tmp_path / "typical"
    _write_point(run / "a", 1, 3.3, {"xa.bias": 0.800, "out": 1.65})
    _write_point(run / "a", 2, 3.3, {"xa.bias": 0.804, "out": 2.95})
    _write_point(run / "a", 3, 3.3, {"xa.bias": 0.802, "out": 1.00})
    got = _nodesets(nodeset.table("sense", [run]))
    assert ((), "xa.bias", 0.802) in got
    assert ((), "vdd", 3.3) in got
    assert (("(point == 1)",), "out", 1.65) in got
    assert (("(point == 2)",), "out", 2.95) in got
    assert (("(point == 3)",), "out", 1.0) in got
    assert len(got) == 5


@pytest.mark.parametrize("order", [(3.0, 3.3, 3.6), (3.6, 3.0, 3.3)])
def test_corners_by_supply_in_any_order(tmp_path, order):
    folders = []
    for vdd in order:
        folder = tmp_path / f"v{vdd}"
        _write_point(folder, 1, vdd, {"gp": vdd - 0.9})
        folders.append(folder)
    text = nodeset.table("sense", folders)
    got = _nodesets(text)
    assert (("(vdd < 3.15)",), "gp", 2.1) in got
    assert (("(vdd < 3.45)",), "gp", 2.4) in got
    assert (("else",), "gp", 2.7) in got
    assert text.index("vdd < 3.15") < text.index("vdd < 3.45") < text.index("\n.else\n")


def test_point_recorded_twice_alike_is_one(tmp_path):
    """The lloop bench's two load capacitances record the same bias twice."""
    _write_point(tmp_path / "cl_100p", 1, 3.3, {"out": 1.8849}, bench="lloop")
    _write_point(tmp_path / "cl_1n", 1, 3.3, {"out": 1.8853}, bench="lloop")
    assert _nodesets(nodeset.table("lloop", [tmp_path])) == [((), "out", 1.8853),
                                                             ((), "vdd", 3.3)]


def test_point_recorded_twice_unlike_fails(tmp_path):
    _write_point(tmp_path / "cl_100p", 1, 3.3, {"out": 1.88}, bench="lloop")
    _write_point(tmp_path / "cl_1n", 1, 3.3, {"out": 1.90}, bench="lloop")
    with pytest.raises(nodeset.BiasError, match="different bias"):
        nodeset.table("lloop", [tmp_path])


def test_missing_point_fails(tmp_path):
    _write_point(tmp_path, 1, 3.3, {"out": 1.65})
    _write_point(tmp_path, 3, 3.3, {"out": 1.0})
    with pytest.raises(nodeset.BiasError, match="expected"):
        nodeset.table("sense", [tmp_path])


def test_no_record_run_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    with pytest.raises(nodeset.BiasError, match="no sense_bias_K.txt"):
        nodeset.table("sense", [tmp_path / "empty"])


def test_two_runs_at_one_supply_fail(tmp_path):
    _write_point(tmp_path / "a", 1, 3.3, {"out": 1.65})
    _write_point(tmp_path / "b", 1, 3.3, {"out": 1.65})
    with pytest.raises(nodeset.BiasError, match="one supply"):
        nodeset.table("sense", [tmp_path / "a", tmp_path / "b"])


@pytest.mark.parametrize("line", ["out 1.65", "out = 1.6x5", "out = "])
def test_garbled_bias_fails(tmp_path, line):
    _write_point(tmp_path, 1, 3.3, {"gp": 2.4})
    path = tmp_path / "sense_bias_1.txt"
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(nodeset.BiasError):
        nodeset.table("sense", [tmp_path])


def test_points_with_different_nodes_fail(tmp_path):
    _write_point(tmp_path, 1, 3.3, {"gp": 2.4, "gn": 0.7})
    _write_point(tmp_path, 2, 3.3, {"gp": 2.4})
    with pytest.raises(nodeset.BiasError, match="differ"):
        nodeset.table("sense", [tmp_path])
