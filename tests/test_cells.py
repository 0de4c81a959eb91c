"""Tests of meas.cellcheck, and the rated-length check of the project's cells."""
from pathlib import Path

import pytest

from meas.cellcheck import (Violation, cell_files, device_lengths,
                            rated_length_violations, read_exceptions,
                            spice_value, unused_exceptions)
from meas.wave import MeasError

CASES = Path(__file__).parent / "cases"
CELLS = Path(__file__).parents[1] / "cells"


def _names(violations):
    return sorted(v.instance for v in violations)


# parser

def test_good_cell():
    assert device_lengths(CASES / "cell_good.sp") == [
        ("XMN1", "sg13_hv_nmos", 0.6, 4),
        ("XMP1", "sg13_hv_pmos", 0.5, 5),
    ]
    assert rated_length_violations([CASES / "cell_good.sp"], {}) == []


def test_continuation_lines():
    assert device_lengths(CASES / "cell_cont.sp") == [
        ("XMN1", "sg13_hv_nmos", 0.45, 3),
        ("XMP1", "sg13_hv_pmos", 0.7, 8),
        ("XMN2", "sg13_hv_nmos", 1.0, 11),
    ]


def test_unit_suffixes():
    got = {i: (m, l) for i, m, l, _ in device_lengths(CASES / "cell_units.sp")}
    assert got == {
        "XA": ("sg13_hv_nmos", 0.5), "XB": ("sg13_hv_nmos", 0.5),
        "XC": ("sg13_hv_nmos", 0.6), "XD": ("sg13_hv_nmos", 0.6),
        "xe": ("sg13_hv_pmos", 0.6), "XF": ("sg13_hv_pmos", 1.2),
        "XG": ("sg13_hv_pmos", 0.002),
    }
    assert _names(rated_length_violations([CASES / "cell_units.sp"], {})) == ["XA", "XB", "XG"]


@pytest.mark.parametrize("text, metres", [
    ("0.5u", 0.5e-6), ("500n", 0.5e-6), ("0.5e-6", 0.5e-6), ("5E-7", 0.5e-6),
    (".5U", 0.5e-6), ("2k", 2e3), ("1meg", 1e6), ("3m", 3e-3), ("7p", 7e-12), ("1", 1.0),
])
def test_spice_value(text, metres):
    assert float(spice_value(text)) == pytest.approx(metres, rel=1e-15)


@pytest.mark.parametrize("text", ["0.5um", "0.5x", "u", "", "{lmin}", "0.5 u", "1..2u", "nan"])
def test_spice_value_garbled(text):
    with pytest.raises(MeasError, match="SPICE number"):
        spice_value(text)


def test_nmos_rating_edge():
    v = rated_length_violations([CASES / "cell_short_nmos.sp"], {})
    assert v == [Violation("cell_short_nmos", "XMN1", "sg13_hv_nmos", 0.59, 0.6, 3),
                 Violation("cell_short_nmos", "XMN3", "sg13_hv_nmos", 0.55, 0.6, 5)]


def test_pmos_rating_edge():
    # 0.55 um passes for the PMOS (rating 0.5 um) but fails for the NMOS above
    v = rated_length_violations([CASES / "cell_short_pmos.sp"], {})
    assert v == [Violation("cell_short_pmos", "XMP1", "sg13_hv_pmos", 0.49, 0.5, 3)]


@pytest.mark.parametrize("name, msg", [
    ("cell_no_l.sp", "XMN2 .* has no l="),
    ("cell_bad_um.sp", "'0.5um'"),
    ("cell_bad_expr.sp", "lmin"),
    ("cell_bad_twol.sp", "2 l= parameters"),
    ("cell_bad_nodes.sp", "d g s b <model>"),
    ("cell_bad_mprim.sp", "d g s b <model>"),
    ("cell_missing.sp", "no such file"),
])
def test_bad_cells(name, msg):
    with pytest.raises(MeasError, match=msg):
        device_lengths(CASES / name)
    with pytest.raises(MeasError):
        rated_length_violations([CASES / "cell_good.sp", CASES / name], {})


def test_no_l_reports_line():
    with pytest.raises(MeasError, match=r"cell_no_l.sp:4:"):
        device_lengths(CASES / "cell_no_l.sp")


# exceptions

def test_exceptions_excuse_listed_devices_only():
    paths = [CASES / "cell_short_nmos.sp", CASES / "cell_short_pmos.sp"]
    exc = read_exceptions(CASES / "exceptions_sample.txt")
    assert exc == {("cell_short_nmos", "xmn1"): "sees at most 1.5 V drain-source",
                   ("cell_short_pmos", "xmp1"): "cascoded, |Vds| < 1.2 V"}
    assert _names(rated_length_violations(paths, {})) == ["XMN1", "XMN3", "XMP1"]
    assert _names(rated_length_violations(paths, exc)) == ["XMN3"]
    # the key is (file stem, instance): the same name in another cell is not excused
    assert _names(rated_length_violations(paths, {("cell_short_pmos", "XMN1"): "x"})) \
        == ["XMN1", "XMN3", "XMP1"]


def test_unused_exceptions():
    paths = [CASES / "cell_short_nmos.sp"]
    exc = {("cell_short_nmos", "XMN1"): "a", ("cell_short_nmos", "XMN2"): "b",
           ("cell_gone", "XM1"): "c"}
    assert unused_exceptions(paths, exc) == [("cell_short_nmos", "XMN2"), ("cell_gone", "XM1")]


@pytest.mark.parametrize("name, msg", [
    ("exceptions_noreason.txt", "cell instance reason"),
    ("exceptions_twice.txt", "listed twice"),
    ("exceptions_missing.txt", "no such file"),
])
def test_bad_exception_files(name, msg):
    with pytest.raises(MeasError, match=msg):
        read_exceptions(CASES / name)


def test_no_cell_files_is_an_error(tmp_path):
    (tmp_path / "notes.txt").write_text("not a cell\n")
    with pytest.raises(MeasError, match="no .sp cell files"):
        cell_files(tmp_path)


# the project's cells

def test_project_cells_rated_lengths():
    files = cell_files(CELLS)
    exc = read_exceptions(CASES / "rated_length_exceptions.txt")
    bad = rated_length_violations(files, exc)
    assert not bad, "hv devices below the rated length:\n" + "\n".join(
        f"  {v.cell}.sp:{v.line_no} {v.instance} {v.model} l={v.l_um:g}u < {v.min_um}u"
        for v in bad)
    assert unused_exceptions(files, exc) == [], "stale entries in rated_length_exceptions.txt"
