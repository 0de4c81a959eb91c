"""Static checks of the hand-written SPICE cells.

Rated length: the ihp-sg13g2 high-voltage devices are used at full supply
only at l >= 0.6 um (sg13_hv_nmos) and l >= 0.5 um (sg13_hv_pmos). The kit
subcircuit defaults to a shorter l, so a device without an explicit l= is an
error, never a pass.
"""
from __future__ import annotations

import re
from decimal import Decimal, InvalidOperation
from pathlib import Path
from typing import NamedTuple

from .wave import MeasError

MIN_L_UM = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}

# SPICE scale factors, lower case; anything after the number must be one of
# these exactly (ngspice would read "0.5um" as 0.5u; here it is garbled).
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
    """A SPICE number with an optional scale suffix (t g meg k m u n p f),
    e.g. '0.5u', '500n', '0.5e-6'. MeasError on anything else."""
    mt = _NUM.fullmatch(text)
    if not mt or mt.group(2).lower() not in _SCALE:
        raise MeasError(f"cannot read {text!r} as a SPICE number")
    try:
        return Decimal(mt.group(1)).scaleb(_SCALE[mt.group(2).lower()])
    except InvalidOperation:
        raise MeasError(f"cannot read {text!r} as a SPICE number") from None


def _logical_lines(path: Path):
    """(first line number, text) of each logical line: '*' comment lines and
    blank lines dropped, ';' tails cut, '+' lines joined to the previous."""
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
    """Every sg13_hv_nmos / sg13_hv_pmos instance in a cell file as
    (instance, model, l_um, line_no).

    Device line: 'X<name> d g s b <model> key=value ...'. MeasError on a
    missing file, an hv model in any other position or on a non-X line,
    a missing, repeated or unreadable l=, or l <= 0.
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
    """The *.sp files of a cell directory, sorted; MeasError if there are
    none (an empty check is not a pass)."""
    files = sorted(Path(cell_dir).glob("*.sp"))
    if not files:
        raise MeasError(f"{cell_dir}: no .sp cell files to check")
    return files


def read_exceptions(path):
    """{(cell, instance): reason} from lines 'cell instance reason...';
    '#' starts a comment. MeasError on a missing file, a line without a
    reason or a repeated entry."""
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
    """Every hv NMOS with l < 0.6 um and hv PMOS with l < 0.5 um in the
    given cell files that is not in exceptions {(file_stem, instance):
    reason} (instance names compare case-insensitively, as in SPICE)."""
    exc = {(c, i.lower()) for c, i in exceptions}
    return [v for v in _short_devices(paths) if (v.cell, v.instance.lower()) not in exc]


def unused_exceptions(paths, exceptions):
    """Exception keys that match no short hv device in the given files:
    a stale entry that would excuse a future device of the same name."""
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
