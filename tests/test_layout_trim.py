import pathlib
import sys

import klayout.db as db
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
import pa_core_trim as trim  # noqa: E402


@pytest.mark.parametrize("rows, columns, counts", [(6, 44, trim.LV_GROUPS), (10, 29, trim.HV_GROUPS)])
def test_array_is_common_centroid(rows, columns, counts):
    grid = trim.cc_assign(rows, columns, counts)
    for group, count in counts.items():
        slots = [(row, column) for row, line in enumerate(grid) for column, name in enumerate(line) if name == group]
        assert len(slots) == count
        if count > 1:
            assert abs(sum(row for row, _ in slots) / count - (rows - 1) / 2) < 0.05
            assert abs(sum(column for _, column in slots) / count - (columns - 1) / 2) < 0.05


def test_array_too_small_is_refused():
    with pytest.raises(ValueError):
        trim.cc_assign(2, 3, {"a": 4, "b": 3})


def test_pins_sit_on_the_table():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = trim.draw_trim(layout)
    box = cell.dbbox()
    assert box.left == pytest.approx(0.0) and box.bottom == pytest.approx(0.0)
    labels = {}
    for shape in cell.shapes(layout.layer(*trim.METAL3_TEXT)).each():
        text = shape.dtext
        edge = "south" if text.y < box.height() / 2 else "north"
        labels.setdefault(edge, {})[text.string] = text.x
    assert labels["south"] == pytest.approx(trim.SOUTH_PINS)
    assert labels["north"] == pytest.approx(trim.NORTH_PINS)
