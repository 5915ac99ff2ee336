import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "checks"))
import pairs  # noqa: E402

TABLE = ROOT / "generator" / "topology" / "dlxtp.tcl"


def write_layout(path, gap_nm, labels=("n0", "n2")):
    """Two nfet diffusions gap_nm apart, each with a contact, li1 and a label."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pair")
    diff, poly, licon, li1, label = (layout.layer(*pairs.LAYERS[name]) for name in ("diff", "poly", "licon", "li1", "li1_label"))
    cell.shapes(poly).insert(db.Box(0, 1000, 150, 1500))
    for index, name in enumerate(labels):
        x = index * (420 + gap_nm)
        cell.shapes(diff).insert(db.Box(x, 0, x + 420, 420))
        cell.shapes(licon).insert(db.Box(x + 125, 125, x + 295, 295))
        cell.shapes(li1).insert(db.Box(x + 125, 45, x + 295, 375))
        if name:
            cell.shapes(label).insert(db.Text(name, db.Trans(x + 210, 210)))
    layout.write(str(path))
    return path


def write_table(path, rows):
    path.write_text("cell pair\n" + "".join(f"pair {row}\n" for row in rows))
    return path


def test_pair_at_separation_passes(tmp_path):
    results = pairs.check(write_layout(tmp_path / "a.gds", 1380), write_table(tmp_path / "t.tcl", ["n0:nfet n2:nfet"]))
    assert [round(apart, 3) for _, apart, _ in results] == [1.38]
    assert all(passes for _, _, passes in results)


def test_pair_one_grid_step_closer_fails(tmp_path):
    results = pairs.check(write_layout(tmp_path / "a.gds", 1375), write_table(tmp_path / "t.tcl", ["n0:nfet n2:nfet"]))
    assert [(round(apart, 3), passes) for _, apart, passes in results] == [(1.375, False)]
    assert pairs.main([str(tmp_path / "a.gds"), str(tmp_path / "t.tcl")]) == 1


def write_middle_node(path, gap_nm):
    """A contacted n0 beside an uncontacted node w2 that carries a diffusion label."""
    write_layout(path, gap_nm, ("n0", ""))
    layout = db.Layout()
    layout.read(str(path))
    label = layout.layer(*pairs.LAYERS["diff_label"])
    layout.top_cell().shapes(label).insert(db.Text("w2", db.Trans(420 + gap_nm + 210, 210)))
    layout.write(str(path))
    return path


def test_middle_node_at_separation_passes(tmp_path):
    results = pairs.check(write_middle_node(tmp_path / "a.gds", 1380), write_table(tmp_path / "t.tcl", ["n0:nfet w2:nfet"]))
    assert [(round(apart, 3), passes) for _, apart, passes in results] == [(1.38, True)]


def test_middle_node_one_grid_step_closer_fails(tmp_path):
    results = pairs.check(write_middle_node(tmp_path / "a.gds", 1375), write_table(tmp_path / "t.tcl", ["w2 n0:nfet"]))
    assert [(round(apart, 3), passes) for _, apart, passes in results] == [(1.375, False)]


def test_unlabelled_node_fails(tmp_path):
    with pytest.raises(pairs.PairError, match="no nfet diffusion labelled n2"):
        pairs.check(write_layout(tmp_path / "a.gds", 1380, ("n0", "")), write_table(tmp_path / "t.tcl", ["n0:nfet n2:nfet"]))


def test_wrong_type_fails(tmp_path):
    with pytest.raises(pairs.PairError, match="no pfet diffusion labelled n2"):
        pairs.check(write_layout(tmp_path / "a.gds", 1380), write_table(tmp_path / "t.tcl", ["n0:nfet n2:pfet"]))


@pytest.mark.parametrize("rows, words", [([], "no pair rows"), (["n0:nmos n2"], "pair end 'n0:nmos'"), (["n0"], "is not 'pair")])
def test_garbled_table_fails(tmp_path, rows, words):
    with pytest.raises(pairs.PairError, match=words):
        pairs.pair_rows(write_table(tmp_path / "t.tcl", rows))


def test_missing_files_fail(tmp_path):
    with pytest.raises(pairs.PairError, match="cannot be read"):
        pairs.check(tmp_path / "absent.gds", TABLE)
    with pytest.raises(pairs.PairError, match="cannot be read"):
        pairs.pair_rows(tmp_path / "absent.tcl")


def placer_distances():
    """The placer's own distances of the latch's pair rows, in um."""
    script = (
        f"source {ROOT / 'generator' / 'hcg.tcl'}\n"
        f"set topo [hcg::read_topology {TABLE} hcg_dlxtp_1]\n"
        "set placement [hcg::place::place $topo [hcg::size_devices $topo 1 hcg_dlxtp_1] hcg_dlxtp_1]\n"
        "foreach pair [dict get $topo pairs] {\n"
        "  lassign [dict get $pair ends] a b\n"
        "  puts [expr {[hcg::place::pair_distance [hcg::place::net_diffusion $placement {*}$a] "
        "[hcg::place::net_diffusion $placement {*}$b]] * $hcg::template::grid}]\n"
        "}\n")
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return [float(value) for value in result.stdout.split()]


def test_latch_pairs_in_the_built_layout(library_build):
    results = pairs.check(library_build / "gds" / "hcg_dlxtp_1.gds", TABLE)
    assert len(results) == 16 and all(passes for _, _, passes in results)
    assert [apart for _, apart, _ in results] == pytest.approx(placer_distances(), abs=0.001)
