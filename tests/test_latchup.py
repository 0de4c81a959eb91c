"""Tests of meas.latchup on small layouts drawn here."""
import math

import klayout.db as db
import pytest

from meas.latchup import ACTIV, NWELL, PSD, lu_b_violations, main
from meas.wave import MeasError


def _gds(path, shapes, name="cut"):
    """shapes: (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.005
    cell = layout.create_cell(name)
    for layer, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def _tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]


def test_strip_within_reach(tmp_path):
    gds = _gds(tmp_path / "cut.gds", _tie(0, 0, 1, 1) + [(ACTIV, 2, 0, 15, 1)])
    assert lu_b_violations(gds) == []


def test_strip_beyond_reach_from_20_um(tmp_path):
    gds = _gds(tmp_path / "cut.gds", _tie(0, 0, 1, 1) + [(ACTIV, 2, 0, 30, 1)])
    [(x, y)] = lu_b_violations(gds)
    # the tie's edge is at x 1: the strip is out of reach from x 21 on
    assert x == pytest.approx(21.0, abs=0.05)
    assert y == pytest.approx(0.0, abs=0.05)


def test_tie_on_the_right(tmp_path):
    gds = _gds(tmp_path / "cut.gds", _tie(40, 0, 41, 1) + [(ACTIV, 2, 0, 39, 1)])
    [(x, _)] = lu_b_violations(gds)
    assert x == pytest.approx(2.0, abs=0.05)


def test_tall_device_with_one_tie_at_its_foot(tmp_path):
    # a 24 um diffusion touching the grown tie at one end, as the kit's deck lets pass
    gds = _gds(tmp_path / "cut.gds", _tie(0, 0, 5, 0.36) + [(ACTIV, 0, 0.96, 5, 24.96)])
    [(_, y)] = lu_b_violations(gds)
    assert y == pytest.approx(20.36, abs=0.05)


def test_diagonal_distance(tmp_path):
    # 15 um away on each axis is 21.2 um away
    far = _gds(tmp_path / "far.gds", _tie(0, 0, 1, 1) + [(ACTIV, 16, 16, 17, 17)], "far")
    assert len(lu_b_violations(far)) == 1
    # its far corner 19 um from the tie's corner
    d = 19.0 / math.sqrt(2)
    near = _gds(tmp_path / "near.gds", _tie(0, 0, 1, 1) + [(ACTIV, d, d, 1 + d, 1 + d)], "near")
    assert lu_b_violations(near) == []


def test_two_parts_in_order(tmp_path):
    shapes = _tie(0, 0, 1, 1) + [(ACTIV, 50, 0, 51, 1), (ACTIV, 30, 0, 31, 1)]
    assert lu_b_violations(_gds(tmp_path / "cut.gds", shapes)) == [(30.0, 0.0), (50.0, 0.0)]
    shapes = _tie(0, 0, 1, 1) + [(ACTIV, 30, 0, 31, 1), (ACTIV, 50, 0, 51, 1)]
    assert lu_b_violations(_gds(tmp_path / "cut.gds", shapes)) == [(30.0, 0.0), (50.0, 0.0)]


def test_n_plus_in_nwell_is_no_case(tmp_path):
    shapes = _tie(0, 0, 1, 1) + [(ACTIV, 40, 0, 41, 1), (NWELL, 38, -2, 43, 3)]
    assert lu_b_violations(_gds(tmp_path / "cut.gds", shapes)) == []


def test_tie_in_nwell_is_no_substrate_tie(tmp_path):
    shapes = _tie(0, 0, 1, 1) + [(NWELL, -2, -2, 3, 3), (ACTIV, 5, 0, 6, 1)]
    assert len(lu_b_violations(_gds(tmp_path / "cut.gds", shapes))) == 1


def test_no_tie_at_all(tmp_path):
    gds = _gds(tmp_path / "cut.gds", [(ACTIV, 0, 0, 1, 1)])
    assert lu_b_violations(gds) == [(0.0, 0.0)]


def test_missing_file(tmp_path):
    with pytest.raises(MeasError, match="no such file"):
        lu_b_violations(tmp_path / "none.gds")


def test_garbled_file(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a stream file\n")
    with pytest.raises(MeasError, match="cannot read"):
        lu_b_violations(bad)


def test_no_cell_of_that_name(tmp_path):
    gds = _gds(tmp_path / "cut.gds", [(ACTIV, 0, 0, 1, 1)], "other")
    with pytest.raises(MeasError, match="no cell cut"):
        lu_b_violations(gds)


def test_no_activ(tmp_path):
    gds = _gds(tmp_path / "cut.gds", [(NWELL, 0, 0, 1, 1)])
    with pytest.raises(MeasError, match="no Activ"):
        lu_b_violations(gds)


def test_main_exit_codes(tmp_path, capsys):
    good = _gds(tmp_path / "good.gds", _tie(0, 0, 1, 1) + [(ACTIV, 2, 0, 15, 1)], "good")
    bad = _gds(tmp_path / "bad.gds", _tie(0, 0, 1, 1) + [(ACTIV, 2, 0, 30, 1)], "bad")
    assert main(["latchup", str(good)]) == 0
    assert main(["latchup", str(good), str(bad)]) == 1
    assert main(["latchup", str(tmp_path / "none.gds")]) == 1
    out = capsys.readouterr().out
    assert "LU.b pass good" in out and "LU.b FAIL bad: 1 parts" in out and "LU.b ERROR" in out
