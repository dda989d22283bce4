import klayout.db as db
import pytest

from measure import latchup


def drawing(path, boxes):
    """A GDS of boxes (layer pair, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for pair, *box in boxes:
        cell.shapes(layout.layer(*pair)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [(latchup.ACTIV, x1, y1, x2, y2), (latchup.PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


def test_the_far_end_of_a_long_shape_is_found(tmp_path):
    gds = drawing(tmp_path / "long.gds", [(latchup.ACTIV, 0, 0, 10, 1)] + tie(25, 0, 26, 1))
    assert latchup.far_parts(gds) == [(0.0, 0.0, 5.0, 1.0)]


def test_a_shape_within_the_distance_passes(tmp_path):
    gds = drawing(tmp_path / "near.gds", [(latchup.ACTIV, 6, 0, 10, 1)] + tie(25, 0, 26, 1))
    assert latchup.far_parts(gds) == []


def test_the_distance_is_measured_across_a_corner(tmp_path):
    # the corner (0, 0) lies 15 um across and 15 um up from the tie's corner (15, 15): 21.2 um
    gds = drawing(tmp_path / "corner.gds", [(latchup.ACTIV, 0, 0, 1, 1)] + tie(15, 15, 16, 16))
    assert len(latchup.far_parts(gds)) == 1
    gds = drawing(tmp_path / "close.gds", [(latchup.ACTIV, 0, 0, 1, 1)] + tie(14, 14, 15, 15))
    assert latchup.far_parts(gds) == []


def test_p_activ_and_activ_in_a_well_are_not_counted(tmp_path):
    boxes = [(latchup.ACTIV, 0, 0, 1, 1), (latchup.PSD, -0.1, -0.1, 1.1, 1.1),
             (latchup.ACTIV, 0, 5, 1, 6), (latchup.NWELL, -1, 4, 2, 7)] + tie(60, 0, 61, 1)
    assert latchup.far_parts(drawing(tmp_path / "kinds.gds", boxes)) == []


def test_a_drawing_without_a_tie_fails(tmp_path):
    with pytest.raises(ValueError):
        latchup.far_parts(drawing(tmp_path / "bare.gds", [(latchup.ACTIV, 0, 0, 1, 1)]))


def test_status_of_the_command(tmp_path):
    far = drawing(tmp_path / "far.gds", [(latchup.ACTIV, 0, 0, 10, 1)] + tie(25, 0, 26, 1))
    near = drawing(tmp_path / "near.gds", [(latchup.ACTIV, 6, 0, 10, 1)] + tie(25, 0, 26, 1))
    assert latchup.main([str(near)]) == 0
    assert latchup.main([str(near), str(far)]) == 1
    assert latchup.main([str(tmp_path / "missing.gds")]) == 2
    assert latchup.main([]) == 2
