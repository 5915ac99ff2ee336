import re
import subprocess

import pytest

from conftest import ROOT, built_cells

# an end contact on the site edge next to its gate: 0.07 from the gate, the
# 0.17 cut and 0.04 of diffusion past it, so 0.28 um of drain per um of width
END_DRAIN = 0.07 + 0.17 + 0.04


@pytest.fixture(scope="module")
def extracted(library_build, tmp_path_factory):
    """Flat netlists of every built cell, as the sign-off extraction writes them."""
    folder = tmp_path_factory.mktemp("extracted")
    config = folder / "scratch.toml"
    config.write_text(
        'kind = "cells"\nkit = "sky130"\nname = "scratch"\n[library]\n'
        f'cells = {built_cells()!r}\n'.replace("'", '"')
        + f'layout = "{library_build}/mag/{{cell}}.mag"\nschematic = "{library_build}/cdl/{{cell}}.cdl"\n')
    result = subprocess.run(["signoff", "extract", str(config), *built_cells(), "--out", str(folder / "out"),
                             "--to", str(folder / "spice")], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "spice"


def drain_ratios(path):
    """ad/w and as/w of every transistor in an extracted netlist."""
    ratios = []
    for line in path.read_text().splitlines():
        if line.startswith("X"):
            values = dict(re.findall(r"(\w+)=([0-9.e+-]+)", line))
            assert {"ad", "as", "w"} <= values.keys(), line
            ratios += [float(values["ad"]) / float(values["w"]), float(values["as"]) / float(values["w"])]
    assert ratios, path
    return ratios


def test_inverter_end_drains_match_the_hand_figure(extracted):
    assert drain_ratios(extracted / "hcg_inv_1.spice") == pytest.approx([END_DRAIN] * 4, abs=1e-6)


@pytest.mark.parametrize("cell", [cell for cell in built_cells() if cell != "hcg_tap_1"])
def test_no_drain_longer_than_an_end_contact(extracted, cell):
    assert max(drain_ratios(extracted / f"{cell}.spice")) <= END_DRAIN + 1e-6


def test_drain_ratios_of_a_garbled_line_fail(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n")
    with pytest.raises(AssertionError):
        drain_ratios(path)
