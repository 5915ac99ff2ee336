import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "checks"))
import wiring  # noqa: E402

WIRING = CASES / "wiring"


def run(*arguments):
    command = [sys.executable, str(ROOT / "checks" / "wiring.py"), *map(str, arguments)]
    return subprocess.run(command, capture_output=True, text=True, timeout=30)


def test_hand_calculation():
    # C1 couples A and Y, so its 0.1 fF is on both
    expected = {"A": 0.025 + 0.1, "Y": 0.1 + 0.32 + 0.04, "VGND": 0.025 + 0.32, "VPWR": 0.04}
    assert wiring.net_capacitance(WIRING / "tiny.spice") == pytest.approx(expected)


def test_continuation_lines():
    expected = {"A": 0.15, "Y": 0.15 + 0.2, "VGND": 0.2}
    assert wiring.net_capacitance(WIRING / "continued.spice") == pytest.approx(expected)


@pytest.mark.parametrize("name, message", [
    ("absent.spice", "cannot be read"),
    ("garbled_value.spice", "garbled value '2.7.8e-17'"),
    ("unparsed_line.spice", "not understood: L0 A VGND 1n"),
    ("no_subckt.spice", "no .subckt"),
])
def test_unreadable_netlist_fails(name, message):
    with pytest.raises(wiring.NetlistError, match=re.escape(message)):
        wiring.net_capacitance(WIRING / name)


def test_command_prints_named_nets():
    result = run(WIRING / "tiny.spice", "Y", "A")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "Y 0.460\nA 0.125\n"


def test_command_fails_on_unknown_net():
    result = run(WIRING / "tiny.spice", "A", "Q")
    assert result.returncode == 1
    assert "no net named Q" in result.stderr and result.stdout == ""
