import os
import sys

import klayout.db
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches import strip  # noqa: E402


def write_cell(path, name, width_um, height_um, tops=1):
    layout = klayout.db.Layout()
    layout.dbu = 0.005
    layer = layout.layer(71, 20)
    for index in range(tops):
        cell = layout.create_cell(f"{name}{index}" if index else name)
        cell.shapes(layer).insert(klayout.db.DBox(0, 0, width_um, height_um))
    layout.write(str(path))
    return str(path)


def test_heights_add_and_the_widest_cell_is_the_width(tmp_path):
    top = write_cell(tmp_path / "top.gds", "top", 50.0, 212.8)
    bottom = write_cell(tmp_path / "bottom.gds", "bottom", 40.0, 19.26)
    for order in ([top, bottom], [bottom, top]):
        cells, width, height = strip.strip(order)
        assert height == pytest.approx(232.06, abs=1e-3)
        assert width == pytest.approx(50.0, abs=1e-3)
    assert [name for name, _, _ in cells] == ["bottom", "top"]


def test_printed_figures(tmp_path, capsys):
    path = write_cell(tmp_path / "cds.gds", "cds", 50.0, 534.26)
    strip.main([path])
    printed = capsys.readouterr().out
    assert "cds_height_um = 534.260" in printed
    assert "height_um = 534.260" in printed.splitlines()[-1]


def test_missing_layout_fails(tmp_path):
    with pytest.raises(strip.StripError, match="no layout"):
        strip.strip([str(tmp_path / "absent.gds")])


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream file\n")
    with pytest.raises(strip.StripError, match="unreadable"):
        strip.strip([str(path)])


def test_two_top_cells_fail(tmp_path):
    path = write_cell(tmp_path / "two.gds", "cell", 50.0, 10.0, tops=2)
    with pytest.raises(strip.StripError, match="2 top cells"):
        strip.strip([path])


def test_no_cells_fail():
    with pytest.raises(strip.StripError):
        strip.strip([])
