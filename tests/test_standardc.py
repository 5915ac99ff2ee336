import sys

import klayout.db as db
import pytest

from conftest import ROOT, built_cells

sys.path.insert(0, str(ROOT / "checks"))
import standardc  # noqa: E402


def write_gds(path, marker=None, outline=(0, 0, 1380, 5100), tops=1):
    layout = db.Layout()
    layout.dbu = 0.001
    for index in range(tops):
        cell = layout.create_cell(f"cell_{index}")
        if outline:
            cell.shapes(layout.layer(235, 4)).insert(db.Box(*outline))
        if marker:
            cell.shapes(layout.layer(81, 4)).insert(db.Box(*marker))
    layout.write(str(path))
    return path


def test_every_built_cell_has_marker_on_outline(library_build):
    paths = sorted((library_build / "gds").glob("*.gds"))
    names = {path.stem for path in paths}
    assert set(built_cells()) <= names
    for path in paths:
        assert standardc.check(path) == [], path


def test_equal_marker_passes(tmp_path):
    assert standardc.check(write_gds(tmp_path / "a.gds", marker=(0, 0, 1380, 5100))) == []


@pytest.mark.parametrize("marker", [
    (0, 0, 1380, 5095),
    (0, 0, 1385, 5100),
    (5, 0, 1380, 5100),
])
def test_marker_one_grid_off_fails(tmp_path, marker):
    faults = standardc.check(write_gds(tmp_path / "a.gds", marker=marker))
    assert len(faults) == 1 and "differs from the outline" in faults[0]


def test_missing_marker_fails(tmp_path):
    faults = standardc.check(write_gds(tmp_path / "a.gds"))
    assert faults and "no areaid.standardc" in faults[0]


def test_missing_outline_fails(tmp_path):
    faults = standardc.check(write_gds(tmp_path / "a.gds", marker=(0, 0, 1380, 5100), outline=None))
    assert faults and "no outline" in faults[0]


def test_two_top_cells_fail(tmp_path):
    faults = standardc.check(write_gds(tmp_path / "a.gds", marker=(0, 0, 1380, 5100), tops=2))
    assert faults and "2 top cells" in faults[0]


def test_missing_file_fails(tmp_path):
    assert standardc.check(tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is no stream file")
    assert standardc.check(path)


def test_command_fails_without_files(capsys):
    assert standardc.main([]) == 1
