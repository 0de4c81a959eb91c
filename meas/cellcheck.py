"""Rated-length check of the hv devices in the hand-written cells."""
from __future__ import annotations

import re
from decimal import Decimal, InvalidOperation
from pathlib import Path
from typing import NamedTuple

from .wave import MeasError

MIN_L_UM = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}

# a suffix must be exactly one of these: ngspice reads "0.5um" as 0.5u, here it is garbled
_SCALE = {"": 0, "t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6,
          "n": -9, "p": -12, "f": -15}
_NUM = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)")


class Violation(NamedTuple):
    cell: str        # file stem
    instance: str
    model: str
    l_um: float
    min_um: float
    line_no: int


def spice_value(text: str) -> Decimal:
    """A SPICE number with an optional scale suffix, such as 0.5u or 500n."""
    mt = _NUM.fullmatch(text)
    if not mt or mt.group(2).lower() not in _SCALE:
        raise MeasError(f"cannot read {text!r} as a SPICE number")
    try:
        return Decimal(mt.group(1)).scaleb(_SCALE[mt.group(2).lower()])
    except InvalidOperation:
        raise MeasError(f"cannot read {text!r} as a SPICE number") from None


def _logical_lines(path: Path):
    """(first line number, text) of each logical line, comments dropped, '+' lines joined."""
    out = []
    for no, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise MeasError(f"{path}:{no}: continuation line with nothing to continue")
            out[-1][1] += " " + line[1:]
        else:
            out.append([no, line])
    return out


def device_lengths(path):
    """(instance, model, l_um, line_no) of every hv MOS in a cell file.

    The kit's default l is shorter than the rated one, so a device without l= is an error.
    """
    p = Path(path)
    if not p.is_file():
        raise MeasError(f"{p}: no such file")
    devs = []
    for no, line in _logical_lines(p):
        if line.startswith("."):
            continue
        toks = re.sub(r"\s*=\s*", "=", line).split()
        hv = [i for i, t in enumerate(toks) if t.lower() in MIN_L_UM]
        if not hv:
            continue
        if toks[0][0] not in "Xx" or hv != [5]:
            raise MeasError(f"{p}:{no}: hv device not written as "
                            f"'X<name> d g s b <model> ...': {line!r}")
        model = toks[5].lower()
        ls = [t.split("=", 1)[1] for t in toks[6:] if t.lower().startswith("l=")]
        if not ls:
            raise MeasError(f"{p}:{no}: {toks[0]} ({model}) has no l=; "
                            "the kit default must not be used")
        if len(ls) > 1:
            raise MeasError(f"{p}:{no}: {toks[0]} has {len(ls)} l= parameters")
        l_um = spice_value(ls[0]).scaleb(6)
        if l_um <= 0:
            raise MeasError(f"{p}:{no}: {toks[0]} has l = {ls[0]}")
        devs.append((toks[0], model, float(l_um), no))
    return devs


def cell_files(cell_dir):
    """The *.sp files of a cell directory, sorted; none is an error."""
    files = sorted(Path(cell_dir).glob("*.sp"))
    if not files:
        raise MeasError(f"{cell_dir}: no .sp cell files to check")
    return files


def read_exceptions(path):
    """{(cell, instance): reason} from lines 'cell instance reason'."""
    p = Path(path)
    if not p.is_file():
        raise MeasError(f"{p}: no such file")
    exc = {}
    for no, raw in enumerate(p.read_text().splitlines(), 1):
        toks = raw.split("#", 1)[0].split(maxsplit=2)
        if not toks:
            continue
        if len(toks) < 3:
            raise MeasError(f"{p}:{no}: expected 'cell instance reason', got {raw.strip()!r}")
        key = (toks[0], toks[1].lower())
        if key in exc:
            raise MeasError(f"{p}:{no}: {toks[0]} {toks[1]} listed twice")
        exc[key] = toks[2].strip()
    return exc


def rated_length_violations(paths, exceptions):
    """Short hv devices of the files that exceptions, keyed (file stem, instance), do not excuse."""
    exc = {(c, i.lower()) for c, i in exceptions}
    return [v for v in _short_devices(paths) if (v.cell, v.instance.lower()) not in exc]


def unused_exceptions(paths, exceptions):
    """Stale exception keys, which would excuse a future device of the same name."""
    short = {(v.cell, v.instance.lower()) for v in _short_devices(paths)}
    return [k for k in exceptions if (k[0], k[1].lower()) not in short]


def _short_devices(paths):
    bad = []
    for path in paths:
        stem = Path(path).stem
        for inst, model, l_um, no in device_lengths(path):
            if l_um < MIN_L_UM[model]:
                bad.append(Violation(stem, inst, model, l_um, MIN_L_UM[model], no))
    return bad
