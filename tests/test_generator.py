import re

import pytest

from conftest import CASES, built_cells, generate, split_cell

TOPOLOGY = CASES / "topology"


def refusal(result):
    assert result.returncode != 0, "the generator accepted the table"
    lines = [line for line in result.stderr.splitlines() if line.startswith("hcg: ")]
    assert lines, result.stderr
    return lines[-1]


def cell_width(build, cell):
    text = (build / "lef" / f"{cell}.lef").read_text()
    return float(re.search(r"SIZE ([0-9.]+) BY", text).group(1))


def cdl_widths(build, cell):
    text = (build / "cdl" / f"{cell}.cdl").read_text()
    return {name: float(width) for name, width in re.findall(r"^M(\w+) .* W=([0-9.]+)", text, re.M)}


def test_refuses_nfet_below_model_bins(tmp_path):
    message = refusal(generate("inv", 1, tmp_path, TOPOLOGY / "inv_nfet_036.tcl"))
    assert "hcg_inv_1: topology row 7:" in message
    assert "MN is 0.360 um wide" in message
    assert not (tmp_path / "mag" / "hcg_inv_1.mag").exists()


def test_refuses_just_below_least_width(tmp_path):
    message = refusal(generate("inv", 1, tmp_path, TOPOLOGY / "inv_nfet_0415.tcl"))
    assert "hcg_inv_1: topology row 7:" in message


def test_accepts_least_width(tmp_path):
    result = generate("inv", 1, tmp_path, TOPOLOGY / "inv_nfet_042.tcl")
    assert result.returncode == 0, result.stderr
    assert cdl_widths(tmp_path, "hcg_inv_1")["MN"] == 0.42


def test_widest_nfet_is_one_finger(tmp_path):
    result = generate("inv", 1, tmp_path, TOPOLOGY / "inv_nfet_160.tcl")
    assert result.returncode == 0, result.stderr
    assert cell_width(tmp_path, "hcg_inv_1") == pytest.approx(1.38)


def test_nfet_just_past_finger_limit_folds(tmp_path):
    result = generate("inv", 1, tmp_path, TOPOLOGY / "inv_nfet_1605.tcl")
    assert result.returncode == 0, result.stderr
    assert cell_width(tmp_path, "hcg_inv_1") == pytest.approx(1.84)
    assert cdl_widths(tmp_path, "hcg_inv_1")["MN"] == pytest.approx(1.605, abs=0.006)


def test_refuses_drive_that_does_not_fit(tmp_path):
    message = refusal(generate("inv", 1, tmp_path, TOPOLOGY / "inv_folds_too_narrow.tcl"))
    assert "hcg_inv_1: topology row 7:" in message
    assert "does not fit the template" in message


def test_refuses_unknown_cell(tmp_path):
    message = refusal(generate("nokit", 1, tmp_path))
    assert "hcg_nokit_1: no topology table" in message


@pytest.mark.parametrize("case, row, words", [
    ("garbled_fields", 5, "expected 'device NAME TYPE DRAIN GATE SOURCE BODY WIDTH GROUP'"),
    ("garbled_brace", 5, "not a list of fields"),
    ("garbled_width", 5, "not a positive number"),
    ("unknown_keyword", 5, "unknown keyword 'transistor'"),
])
def test_refuses_garbled_row(tmp_path, case, row, words):
    message = refusal(generate("inv", 1, tmp_path, TOPOLOGY / f"{case}.tcl"))
    assert f"hcg_inv_1: topology row {row}:" in message
    assert words in message


def test_drive_scales_the_table(library_build):
    widths = cdl_widths(library_build, "hcg_inv_4")
    assert widths["MN"] == pytest.approx(4 * 0.65, abs=0.006)
    assert widths["MP"] == pytest.approx(4 * 1.00, abs=0.006)
    assert cell_width(library_build, "hcg_inv_4") == pytest.approx(2.30)


@pytest.mark.parametrize("cell", built_cells())
def test_two_runs_are_byte_equal(tmp_path, library_build, cell):
    family, drive = split_cell(cell)
    result = generate(family, drive, tmp_path)
    assert result.returncode == 0, result.stderr
    for view in ("mag/{}.mag", "cdl/{}.cdl", "lef/{}.lef"):
        assert (tmp_path / view.format(cell)).read_bytes() == (library_build / view.format(cell)).read_bytes(), view


def test_unroutable_net_is_refused_by_name(tmp_path):
    message = refusal(generate("nand2_gap", 1, tmp_path))
    assert message.startswith("hcg: hcg_nand2_gap_1: net ")
    assert "cannot be routed" in message
