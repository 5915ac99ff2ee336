import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "checks"))
import write_paths  # noqa: E402

NODES = {"n0", "n1", "n2", "n3"}


def table_cdl(table, path):
    """The CDL that the generator writes from a table, placed but not routed."""
    script = (
        f"source {ROOT / 'generator' / 'hcg.tcl'}\n"
        f"set topo [hcg::read_topology {table} hcg_dlxtp_1]\n"
        "set placement [hcg::place::place $topo [hcg::size_devices $topo 1 hcg_dlxtp_1] hcg_dlxtp_1]\n"
        f"hcg::write_cdl $topo [dict get $placement netlist] hcg_dlxtp_1 {path}\n")
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return path


def test_the_latch_has_26_devices_and_every_clock_nfet_on_gate(library_build):
    assert write_paths.check(library_build / "cdl" / "hcg_dlxtp_1.cdl", "GATE", 26, NODES) == []


@pytest.mark.parametrize("count", [25, 27])
def test_one_device_more_or_fewer_fails(library_build, count):
    faults = write_paths.check(library_build / "cdl" / "hcg_dlxtp_1.cdl", "GATE", count, NODES)
    assert faults == [f"26 devices, not {count}"]


def test_da_on_one_clock_gate_fails(tmp_path):
    # the latch's own table with da on the clock nfet of n0
    table = (ROOT / "generator" / "topology" / "dlxtp.tcl").read_text()
    changed, count = re.subn(r"^(device\s+MC0\s+nfet\s+n0\s+)GATE(\s)", r"\1da\2", table, flags=re.M)
    assert count == 1
    path = tmp_path / "dlxtp.tcl"
    path.write_text(changed)
    faults = write_paths.check(table_cdl(path, tmp_path / "case.cdl"), "GATE", 26, NODES)
    assert faults == ["clock nfet MC0 takes da, not GATE"]


def test_the_placed_table_gives_the_built_cdl(library_build, tmp_path):
    built = (library_build / "cdl" / "hcg_dlxtp_1.cdl").read_text()
    assert table_cdl(ROOT / "generator" / "topology" / "dlxtp.tcl", tmp_path / "table.cdl").read_text() == built


def test_an_internal_net_on_two_clock_gates_is_named():
    faults = write_paths.check(CASES / "write_paths" / "shared_clock.cdl", "GATE", 4, NODES)
    assert faults == ["clock nfet MC0 MC2 takes gb, not GATE", "internal net gb is the gate of 2 clock nfets (MC0 MC2)"]


def test_a_cell_with_no_clock_nfet_fails():
    faults = write_paths.check(CASES / "write_paths" / "no_stack.cdl", "GATE", 2, NODES)
    assert faults == ["no clock nfet on any storage node"]


@pytest.mark.parametrize("case", ["garbled.cdl", "unended.cdl", "missing.cdl"])
def test_an_unreadable_cdl_fails(case):
    with pytest.raises(write_paths.CdlError):
        write_paths.check(CASES / "write_paths" / case, "GATE", 26, NODES)


def test_a_clock_that_is_no_port_fails():
    with pytest.raises(write_paths.CdlError, match="not a port"):
        write_paths.check(CASES / "write_paths" / "no_stack.cdl", "CLK", 2, NODES)


def test_command_line_exit_codes(library_build, capsys):
    cdl = str(library_build / "cdl" / "hcg_dlxtp_1.cdl")
    assert write_paths.main([cdl, "GATE", "26", *sorted(NODES)]) == 0
    assert write_paths.main([cdl, "GATE", "25", *sorted(NODES)]) == 1
    assert write_paths.main([cdl, "GATE"]) == 2
    assert "fail 26 devices, not 25" in capsys.readouterr().out
