import re

import pytest

from conftest import built_cells


def channel_widths(mag):
    """Sum of the drawn channel widths of each device type in a .mag, in um."""
    widths = {"scnmos": 0.0, "scpmos": 0.0}
    layer = None
    for line in mag.splitlines():
        heading = re.match(r"<< (\w+) >>", line)
        if heading:
            layer = heading.group(1)
        elif line.startswith("rect ") and layer in ("scnmos", "scpmos"):
            x1, y1, x2, y2 = (int(value) for value in line.split()[1:5])
            widths[layer] = widths.get(layer, 0) + (y2 - y1) * 0.005
    return widths


@pytest.mark.parametrize("cell", built_cells())
def test_cdl_width_is_the_drawn_width(library_build, cell):
    drawn = channel_widths((library_build / "mag" / f"{cell}.mag").read_text())
    cdl = (library_build / "cdl" / f"{cell}.cdl").read_text()
    written = {"scnmos": 0.0, "scpmos": 0.0}
    for model, width in re.findall(r"^M\w+ \S+ \S+ \S+ \S+ sky130_fd_pr__(\w)fet_01v8 W=([0-9.]+)", cdl, re.M):
        written["scnmos" if model == "n" else "scpmos"] += float(width)
    assert written["scnmos"] == pytest.approx(drawn["scnmos"], abs=1e-6)
    assert written["scpmos"] == pytest.approx(drawn["scpmos"], abs=1e-6)


def test_channel_widths_of_a_hand_written_layout():
    mag = "<< scnmos >>\nrect 0 0 30 130\nrect 92 0 122 130\n<< scpmos >>\nrect 0 700 30 900\n"
    assert channel_widths(mag) == pytest.approx({"scnmos": 1.30, "scpmos": 1.00})
    assert channel_widths("") == {"scnmos": 0.0, "scpmos": 0.0}
