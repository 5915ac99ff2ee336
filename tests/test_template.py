import re

import klayout.db as db
import pytest

from conftest import built_cells

SITE = 0.46
TRACK_PITCH = 0.34
FIRST_TRACK = 0.17
TRACKS = 15
LANDING = 0.085


# the block router's mcon landing on a pin: met1 0.29 by 0.23, kept 0.14
# from any other met1 of the cell, the pin's own included (met1.2)
LANDING_PAD = (0.145, 0.115)
MET1_SPACE = 0.14


def macro_layers(lef):
    """li1 and met1 rectangles of each pin and of OBS in a LEF macro."""
    blocks = {name: body for name, body in re.findall(r"^\s*PIN (\w+)\n(.*?)^\s*END \1", lef, re.M | re.S)}
    obs = re.search(r"^\s*OBS\n(.*?)^\s*END\s*$", lef, re.M | re.S)
    if obs:
        blocks["OBS"] = obs.group(1)
    shapes = {}
    for name, body in blocks.items():
        layers = {"li1": [], "met1": []}
        layer = None
        for line in body.splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"] and layer in layers:
                layers[layer].append(tuple(float(value) for value in words[1:5]))
        shapes[name] = (layers, "USE SIGNAL" in body)
    return shapes


def nm(value):
    return round(value * 1000)


def region(rects):
    result = db.Region()
    for x1, y1, x2, y2 in rects:
        result.insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    return result.merged()


def reachable(rects, width, others=(), metal=()):
    """The pin covers a site centre over the landings of two adjacent met1
    tracks, where no other li1 lies and no met1 of the cell is too near."""
    pin = region(rects)
    blocked = region(others)
    met1 = region(metal)
    centres = [SITE * (k + 0.5) for k in range(round(width / SITE))]
    tracks = [FIRST_TRACK + TRACK_PITCH * k for k in range(1, TRACKS - 1)]
    for x in centres:
        for low, high in zip(tracks, tracks[1:]):
            landing = region([(x - LANDING, low - LANDING, x + LANDING, high + LANDING)])
            if not (landing - pin).is_empty() or not (landing & blocked).is_empty():
                continue
            pads = region([(x - LANDING_PAD[0], y - LANDING_PAD[1], x + LANDING_PAD[0], y + LANDING_PAD[1]) for y in (low, high)])
            if met1.is_empty() or pads.separation_check(met1, nm(MET1_SPACE)).is_empty() and (pads & met1).is_empty():
                return True
    return False


@pytest.mark.parametrize("cell", built_cells())
def test_signal_pins_on_site_tracks(library_build, cell):
    lef = (library_build / "lef" / f"{cell}.lef").read_text()
    width = float(re.search(r"SIZE ([0-9.]+) BY", lef).group(1))
    cdl = (library_build / "cdl" / f"{cell}.cdl").read_text()
    ports = set(re.search(rf"^\.SUBCKT {cell} (.*)$", cdl, re.M).group(1).split())
    shapes = macro_layers(lef)
    pins = {name for name, (layers, signal) in shapes.items() if signal}
    assert pins == ports - {"VPWR", "VGND", "VPB", "VNB"}
    met1 = [rect for layers, signal in shapes.values() for rect in layers["met1"]
            if not (rect[1] <= 0.24 or rect[3] >= 4.86)]
    for name in pins:
        others = [rect for other, (layers, signal) in shapes.items() if other != name for rect in layers["li1"]]
        assert reachable(shapes[name][0]["li1"], width, others, met1), f"{cell} pin {name}"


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


def test_pin_with_other_li1_on_its_landing_is_refused():
    strip = [(0.145, 2.125, 0.315, 2.635)]
    assert reachable(strip, 1.38)
    assert not reachable(strip, 1.38, others=[(0.145, 2.40, 0.315, 2.45)])


def test_pin_beside_a_landing_on_track_5_is_refused():
    strip = [(0.145, 2.125, 0.315, 2.635)]
    pad_on_track_5 = (0.085, 1.755, 0.375, 1.985)
    pad_on_track_4 = (0.085, 1.415, 0.375, 1.645)
    assert not reachable(strip, 1.38, metal=[pad_on_track_5])
    assert reachable(strip, 1.38, metal=[pad_on_track_4])


def test_pin_beside_met1_just_past_spacing_is_refused():
    strip = [(0.145, 2.125, 0.315, 2.635)]
    assert reachable(strip, 1.38, metal=[(0.0, 1.800, 1.38, 1.955)])
    assert not reachable(strip, 1.38, metal=[(0.0, 1.800, 1.38, 1.960)])
