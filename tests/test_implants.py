import sys

import klayout.db as db
import pytest

from conftest import ROOT, built_cells

sys.path.insert(0, str(ROOT / "checks"))
import implants  # noqa: E402


def write_gds(path, gap_nm, tops=1, tap=True):
    """An n+ tap in nsdm whose top edge stands gap_nm below a psdm band."""
    layout = db.Layout()
    layout.dbu = 0.001
    for index in range(tops):
        cell = layout.create_cell(f"cell_{index}")
        if tap:
            cell.shapes(layout.layer(*implants.TAP)).insert(db.Box(135, 2885, 325, 4520 - gap_nm))
        cell.shapes(layout.layer(*implants.NSDM)).insert(db.Box(0, 2760, 460, 4520))
        cell.shapes(layout.layer(*implants.PSDM)).insert(db.Box(0, 4520, 460, 5100))
    layout.write(str(path))
    return path


def test_every_built_cell_keeps_its_diffusion_clear(library_build):
    paths = sorted((library_build / "gds").glob("*.gds"))
    assert set(built_cells()) <= {path.stem for path in paths}
    for path in paths:
        assert implants.check(path) == [], path


def test_tap_at_the_least_distance_passes(tmp_path):
    assert implants.check(write_gds(tmp_path / "a.gds", 130)) == []


@pytest.mark.parametrize("gap_nm", [125, 129])
def test_tap_closer_fails(tmp_path, gap_nm):
    faults = implants.check(write_gds(tmp_path / "a.gds", gap_nm))
    assert len(faults) == 1 and f"0.{gap_nm} um from the opposite implant" in faults[0]


def test_tap_in_the_opposite_implant_fails(tmp_path):
    faults = implants.check(write_gds(tmp_path / "a.gds", -20))
    assert any("overlaps the opposite implant" in fault for fault in faults)


def test_no_diffusion_fails(tmp_path):
    assert implants.check(write_gds(tmp_path / "a.gds", 130, tap=False)) == ["cell_0: no diffusion or tap"]


def test_two_top_cells_fail(tmp_path):
    assert "holds 2 top cells" in implants.check(write_gds(tmp_path / "a.gds", 130, tops=2))[0]


def test_missing_or_garbled_file_fails(tmp_path):
    assert "cannot be read" in implants.check(tmp_path / "absent.gds")[0]
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a gds")
    assert "cannot be read" in implants.check(garbled)[0]


def test_command_fails_without_files(capsys):
    assert implants.main([]) == 1
