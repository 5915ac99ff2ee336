import re
import subprocess

import pytest

from conftest import ROOT

TCL = ROOT / "tests" / "tcl"

# cases of misses.test that fail today, each with its row in signoff/pending
LISTED_MISSES = {"nand2-x2-routes", "nand2-x3-routes", "kit-hold-rising"}


def run_suite(name):
    result = subprocess.run(["tclsh", str(TCL / name)], cwd=TCL, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    totals = re.search(r"Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)", output)
    assert totals, output
    total, passed, skipped, failed = (int(value) for value in totals.groups())
    assert total > 0 and skipped == 0, output
    return set(re.findall(r"^==== (\S+) FAILED", output, re.M)), failed, output


@pytest.mark.parametrize("name", sorted(path.name for path in TCL.glob("*.test") if path.name != "misses.test"))
def test_tclsh_suite(name):
    names, failed, output = run_suite(name)
    assert failed == 0, output


def test_listed_misses():
    names, failed, output = run_suite("misses.test")
    assert len(names) == failed and names <= LISTED_MISSES, output
    print(f"listed misses still failing: {sorted(names)}; now passing: {sorted(LISTED_MISSES - names)}")
