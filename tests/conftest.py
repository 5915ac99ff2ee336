import os
import pathlib
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PDK_ROOT = pathlib.Path(os.environ["PDK_ROOT"])
MAGICRC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


# drives and test tables built beside the library cells
EXTRA_CELLS = [("inv", 4), ("buf", 2), ("maj3", 8), ("limits", 1)]


def generate(family, drive, build, topology=None):
    """Runs hcg::generate in batch Magic; returns the finished process."""
    build = pathlib.Path(build)
    build.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, HCG_FAMILY=family, HCG_DRIVE=str(drive), HCG_BUILD=str(build))
    if topology is None and not (ROOT / "generator" / "topology" / f"{family}.tcl").exists():
        topology = CASES / "topology" / f"{family}.tcl"
    if topology is not None:
        env["HCG_TOPOLOGY"] = str(topology)
    return subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(ROOT / "generator" / "build_cell.tcl")],
        cwd=build, env=env, capture_output=True, text=True, timeout=120)


def built_cells():
    return library_cells() + [f"hcg_{family}_{drive}" for family, drive in EXTRA_CELLS]


def library_cells():
    with open(ROOT / "signoff" / "hcg.toml", "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def split_cell(name):
    family, drive = name.removeprefix("hcg_").rsplit("_", 1)
    return family, int(drive)


@pytest.fixture(scope="session")
def library_build(tmp_path_factory):
    """Every library cell and the extra cells, built once into a scratch folder."""
    build = tmp_path_factory.mktemp("build")
    cells = [split_cell(name) for name in library_cells()] + EXTRA_CELLS
    for family, drive in cells:
        result = generate(family, drive, build)
        assert result.returncode == 0, result.stderr
    return build
