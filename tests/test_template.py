import re

import klayout.db as db
import pytest

from conftest import library_cells

SITE = 0.46
TRACK_PITCH = 0.34
FIRST_TRACK = 0.17
TRACKS = 15
LANDING = 0.085


def signal_pins(lef):
    """li1 rectangles of each signal pin in a LEF macro."""
    pins = {}
    for name, body in re.findall(r"^\s*PIN (\w+)\n(.*?)^\s*END \1", lef, re.M | re.S):
        if "USE SIGNAL" not in body:
            continue
        rects = []
        layer = None
        for line in body.splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"] and layer == "li1":
                rects.append(tuple(float(value) for value in words[1:5]))
        pins[name] = rects
    return pins


def reachable(rects, width):
    """The pin covers a site centre over the landings of two adjacent met1 tracks."""
    def nm(value):
        return round(value * 1000)

    pin = db.Region()
    for x1, y1, x2, y2 in rects:
        pin.insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    pin.merge()
    centres = [SITE * (k + 0.5) for k in range(round(width / SITE))]
    tracks = [FIRST_TRACK + TRACK_PITCH * k for k in range(1, TRACKS - 1)]
    for x in centres:
        for low, high in zip(tracks, tracks[1:]):
            landing = db.Region(db.Box(nm(x - LANDING), nm(low - LANDING), nm(x + LANDING), nm(high + LANDING)))
            if (landing - pin).is_empty():
                return True
    return False


@pytest.mark.parametrize("cell", library_cells() + ["hcg_inv_4"])
def test_signal_pins_on_site_tracks(library_build, cell):
    lef = (library_build / "lef" / f"{cell}.lef").read_text()
    width = float(re.search(r"SIZE ([0-9.]+) BY", lef).group(1))
    cdl = (library_build / "cdl" / f"{cell}.cdl").read_text()
    ports = set(re.search(rf"^\.SUBCKT {cell} (.*)$", cdl, re.M).group(1).split())
    pins = signal_pins(lef)
    assert set(pins) == ports - {"VPWR", "VGND", "VPB", "VNB"}
    for name, rects in pins.items():
        assert reachable(rects, width), f"{cell} pin {name}: {rects}"


def test_pin_in_strips_is_reachable():
    assert reachable([(0.145, 2.025, 0.315, 2.4), (0.145, 2.4, 0.315, 2.775)], 1.38)


def test_pin_one_grid_off_track_is_refused():
    assert reachable([(0.145, 2.025, 0.315, 2.775)], 1.38)
    assert not reachable([(0.150, 2.025, 0.315, 2.775)], 1.38)
    assert not reachable([(0.145, 2.025, 0.310, 2.775)], 1.38)


def test_pin_one_grid_short_of_second_track_is_refused():
    assert not reachable([(0.145, 2.130, 0.315, 2.775)], 1.38)
    assert not reachable([(0.145, 2.025, 0.315, 2.630)], 1.38)


def test_pin_with_a_gap_is_refused():
    assert not reachable([(0.145, 2.025, 0.315, 2.4), (0.145, 2.405, 0.315, 2.775)], 1.38)


def test_pin_with_no_li1_is_refused():
    assert not reachable([], 1.38)
