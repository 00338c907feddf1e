"""Substrate-tie reach check on small drawn cases"""

import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import tie_reach  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def cell(tmp_path, shapes, name="case"):
    """Write a GDS whose cell holds the given (layer, x1, y1, x2, y2) boxes in um; return its folder."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, *box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(tmp_path / f"{name}.gds"))
    return tmp_path


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.03, y - 0.03, x + 1.03, y + 1.03)]


def parts(tmp_path, shapes):
    layout, top = tie_reach.read(str(cell(tmp_path, shapes) / "case.gds"), "case")
    return tie_reach.out_of_reach(layout, top)


def test_part_just_inside_reach_passes(tmp_path):
    # its far edge 19.9 um from the tie's right edge: a reach of half would flag it
    assert parts(tmp_path, tie(0, 0) + [(ACTIV, 20.4, 0, 20.9, 1)]) == []


def test_part_just_outside_reach_is_flagged(tmp_path):
    # from 19.5 to 20.5 um away: the half beyond 20 um is flagged, and a reach of twice as
    # much would pass it all
    found = parts(tmp_path, tie(0, 0) + [(ACTIV, 20.5, 0, 21.5, 1)])
    assert found == [pytest.approx((21.0, 0.0, 21.5, 1.0), abs=1e-3)]


def test_only_the_far_part_of_a_long_shape_is_flagged(tmp_path):
    # one shape from 9 to 30 um: the kit's deck passes it, because part of it is within reach
    found = parts(tmp_path, tie(0, 0) + [(ACTIV, 10, 0, 30, 1)])
    assert len(found) == 1
    x1, y1, x2, y2 = found[0]
    assert x1 == pytest.approx(21.0, abs=0.01)
    assert (y1, x2, y2) == pytest.approx((0.0, 30.0, 1.0), abs=1e-3)


def test_reach_is_round_at_a_corner(tmp_path):
    # a far corner 14.1 um in x and y from the tie's corner is 19.94 um away; a near corner
    # 15 um in both is 21.2 um away, which a square or octagonal growth of 20 um would pass
    near = tie(0, 0) + [(ACTIV, 14.6, 14.6, 15.1, 15.1)]
    far = tie(0, 0) + [(ACTIV, 16.0, 16.0, 16.5, 16.5)]
    assert parts(tmp_path, near) == []
    assert len(parts(tmp_path, far)) == 1


def test_two_parts_are_each_judged_in_either_order(tmp_path):
    # one part in reach and one beyond, left and right of the tie, then mirrored
    right_far = tie(0, 0) + [(ACTIV, -10, 0, -9.5, 1), (ACTIV, 25, 0, 25.5, 1)]
    left_far = tie(0, 0) + [(ACTIV, -24.5, 0, -24, 1), (ACTIV, 10, 0, 10.5, 1)]
    assert parts(tmp_path, right_far) == [pytest.approx((25.0, 0.0, 25.5, 1.0), abs=1e-3)]
    assert parts(tmp_path, left_far) == [pytest.approx((-24.5, 0.0, -24.0, 1.0), abs=1e-3)]


def test_wells_hold_neither_ties_nor_flagged_diffusion(tmp_path):
    # N+ inside NWell is a well tie, not flagged; P+ inside NWell is no substrate tie
    in_well = tie(0, 0) + [(NWELL, 29, -1, 33, 2), (ACTIV, 30, 0, 31, 1)]
    assert parts(tmp_path, in_well) == []
    well_p = [(NWELL, 39, -1, 43, 2)] + tie(40, 0) + tie(0, 0) + [(ACTIV, 30, 0, 30.5, 1)]
    assert len(parts(tmp_path, well_p)) == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(tie_reach.ReachError, match="missing"):
        tie_reach.read(str(tmp_path / "none.gds"), "none")
    assert tie_reach.main(str(tmp_path), ["none"]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "case.gds").write_text("not a layout\n")
    with pytest.raises(tie_reach.ReachError, match="cannot be read"):
        tie_reach.read(str(tmp_path / "case.gds"), "case")
    assert tie_reach.main(str(tmp_path), ["case"]) == 1


def test_wrong_cell_and_empty_cell_fail(tmp_path):
    folder = cell(tmp_path, [(NWELL, 0, 0, 1, 1)])
    with pytest.raises(tie_reach.ReachError, match="no cell"):
        tie_reach.read(str(folder / "case.gds"), "other")
    with pytest.raises(tie_reach.ReachError, match="no Activ"):
        tie_reach.out_of_reach(*tie_reach.read(str(folder / "case.gds"), "case"))
    assert tie_reach.main(str(folder), ["case"]) == 1


def test_main_passes_a_clean_cell_and_fails_a_far_one(tmp_path, capsys):
    clean = tmp_path / "clean"
    far = tmp_path / "far"
    clean.mkdir()
    far.mkdir()
    cell(clean, tie(0, 0) + [(ACTIV, 5, 0, 6, 1)])
    cell(far, tie(0, 0) + [(ACTIV, 30, 0, 31, 1)])
    assert tie_reach.main(str(clean), ["case"]) == 0
    assert tie_reach.main(str(far), ["case"]) == 1
    assert "1 parts" in capsys.readouterr().out
