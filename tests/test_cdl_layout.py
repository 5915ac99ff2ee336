import re

import pytest

from conftest import generate


def channel_widths(mag):
    """Sum of the drawn channel widths of each device type in a .mag, in um."""
    widths = {}
    layer = None
    for line in mag.splitlines():
        heading = re.match(r"<< (\w+) >>", line)
        if heading:
            layer = heading.group(1)
        elif line.startswith("rect ") and layer in ("scnmos", "scpmos"):
            x1, y1, x2, y2 = (int(value) for value in line.split()[1:5])
            widths[layer] = widths.get(layer, 0) + (y2 - y1) * 0.005
    return widths


@pytest.mark.parametrize("drive", [1, 4])
def test_cdl_width_is_the_drawn_width(tmp_path, drive):
    result = generate("inv", drive, tmp_path)
    assert result.returncode == 0, result.stderr
    cell = f"hcg_inv_{drive}"
    drawn = channel_widths((tmp_path / "mag" / f"{cell}.mag").read_text())
    cdl = (tmp_path / "cdl" / f"{cell}.cdl").read_text()
    written = {name: float(width) for name, width in re.findall(r"^M(\w+) .* W=([0-9.]+)", cdl, re.M)}
    assert written["MN"] == pytest.approx(drawn["scnmos"], abs=1e-6)
    assert written["MP"] == pytest.approx(drawn["scpmos"], abs=1e-6)
