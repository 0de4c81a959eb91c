"""Write benches/BENCH_nodeset.sp from the bias printed by the bench's record runs."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMMON_SPREAD_V = 0.01
SAME_POINT_V = 0.001
PER_LINE = 5


class BiasError(ValueError):
    """A record run that is missing, garbled or unlike the others."""


def read_bias(path):
    """{node: volts} of one operating point printed by `print all`."""
    nodes = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+) = (\S+)\s*", line)
        if not match:
            raise BiasError(f"{path}:{number}: not a 'name = value' line: {line.strip()!r}")
        name, value = match.groups()
        if "#" in name or name.startswith(("@", "i(")):
            continue
        try:
            nodes[name] = float(value)
        except ValueError:
            raise BiasError(f"{path}:{number}: {value!r} is not a number") from None
    if "vdd" not in nodes:
        raise BiasError(f"{path}: no node vdd")
    return nodes


def read_corner(bench, folder):
    """(vdd, {point: {node: volts}}) of one corner's record run."""
    points = {}
    for path in Path(folder).rglob(f"{bench}_bias_*.txt"):
        match = re.fullmatch(rf"{bench}_bias_(\d+)\.txt", path.name)
        if not match:
            continue
        k, nodes = int(match[1]), read_bias(path)
        if k in points and (points[k].keys() != nodes.keys() or any(
                abs(points[k][name] - value) > SAME_POINT_V for name, value in nodes.items())):
            raise BiasError(f"{folder}: point {k} recorded twice with different bias")
        points[k] = nodes
    if not points:
        raise BiasError(f"{folder}: no {bench}_bias_K.txt")
    expected = list(range(1, max(points) + 1))
    if sorted(points) != expected:
        raise BiasError(f"{folder}: points {sorted(points)}, expected {expected}")
    supplies = {round(p["vdd"], 6) for p in points.values()}
    names = {frozenset(p) for p in points.values()}
    if len(supplies) != 1 or len(names) != 1:
        raise BiasError(f"{folder}: its points differ in supply or in nodes")
    return supplies.pop(), points


def nodeset_lines(nodes):
    items = [f"v({name})={value:.4f}" for name, value in sorted(nodes.items())]
    return [".nodeset " + " ".join(items[i:i + PER_LINE]) for i in range(0, len(items), PER_LINE)]


def corner_lines(points):
    names = sorted(next(iter(points.values())))
    common, varying = {}, []
    for name in names:
        values = sorted(p[name] for p in points.values())
        if values[-1] - values[0] <= COMMON_SPREAD_V:
            common[name] = values[len(values) // 2]
        else:
            varying.append(name)
    lines = nodeset_lines(common)
    if not varying:
        return lines
    for k in sorted(points):
        lines.append(f".{'if' if k == 1 else 'elseif'} (point == {k})")
        lines += nodeset_lines({name: points[k][name] for name in varying})
    return lines + [".endif"]


def table(bench, folders):
    corners = sorted(read_corner(bench, folder) for folder in folders)
    supplies = [vdd for vdd, _ in corners]
    if len(set(supplies)) != len(supplies):
        raise BiasError(f"two record runs at one supply: {supplies}")
    lines = [f"* {bench} bias at {', '.join(f'{v:g} V' for v in supplies)}, "
             "written by benches/nodeset.py from the record runs"]
    for i, (vdd, points) in enumerate(corners):
        if len(corners) > 1:
            if i < len(corners) - 1:
                split = (vdd + corners[i + 1][0]) / 2
                lines.append(f".{'if' if i == 0 else 'elseif'} (vdd < {split:g})")
            else:
                lines.append(".else")
        lines += corner_lines(points)
    if len(corners) > 1:
        lines.append(".endif")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: nodeset.py BENCH FOLDER [FOLDER ...]")
    bench, folders = argv[0], argv[1:]
    text = table(bench, folders)
    (ROOT / "benches" / f"{bench}_nodeset.sp").write_text(text)


if __name__ == "__main__":
    main(sys.argv[1:])
