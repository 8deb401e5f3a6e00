import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("well_junction", ROOT / "layout" / "well_junction.py")
well_junction = importlib.util.module_from_spec(spec)
spec.loader.exec_module(well_junction)

NETLIST = """* core, extracted by Magic
.subckt core VDDA VSS D1 D2
Cw0 D1 VSS 1e-15
.ends core
"""


def write_wells(path, holes):
    """A deep n-well 30 x 10 um under an n-well with the given p-well holes cut out."""
    layout = db.Layout()
    layout.dbu = 0.005
    top = layout.create_cell("core")
    um = lambda value: int(round(value / layout.dbu))
    top.shapes(layout.layer(64, 18)).insert(db.Box(0, 0, um(30), um(10)))
    nwell = db.Region(db.Box(um(-0.4), um(-0.4), um(30.4), um(10.4)))
    for x1, y1, x2, y2 in holes:
        nwell -= db.Region(db.Box(um(x1), um(y1), um(x2), um(y2)))
    top.shapes(layout.layer(64, 20)).insert(nwell)
    layout.write(str(path))


def test_two_equal_wells_get_their_junction(tmp_path):
    write_wells(tmp_path / "core.gds", [(2, 2, 8, 7), (20, 2, 26, 7)])
    (tmp_path / "core.spice").write_text(NETLIST)
    well_junction.main(str(tmp_path / "core.gds"), str(tmp_path / "core.spice"), str(tmp_path / "out.spice"))

    # 30 um2 and 22 um per well
    expected = 30 * (0.3824 - 0.12) + 22 * 0.3743
    lines = (tmp_path / "out.spice").read_text().splitlines()
    added = [line.split() for line in lines if line.startswith("Cpw2dn_")]
    assert [(name, plus, minus) for name, plus, minus, _ in added] == [
        ("Cpw2dn_D1", "D1", "VDDA"), ("Cpw2dn_D2", "D2", "VDDA")]
    for *_, value in added:
        assert float(value) * 1e15 == pytest.approx(expected, rel=1e-4)
    assert lines[-1] == ".ends core"


def test_area_and_perimeter_of_a_well(tmp_path):
    write_wells(tmp_path / "core.gds", [(2, 2, 12, 4), (20, 2, 30, 4)])
    found = well_junction.wells(str(tmp_path / "core.gds"))
    assert sorted(found) == [pytest.approx((20.0, 24.0))] * 2


@pytest.mark.parametrize("holes", [[(2, 2, 8, 7), (20, 2, 27, 7)], [(20, 2, 27, 7), (2, 2, 8, 7)]])
def test_unequal_wells_fail(tmp_path, holes):
    write_wells(tmp_path / "core.gds", holes)
    (tmp_path / "core.spice").write_text(NETLIST)
    with pytest.raises(SystemExit, match="differ"):
        well_junction.main(str(tmp_path / "core.gds"), str(tmp_path / "core.spice"), str(tmp_path / "out.spice"))


def test_one_well_fails(tmp_path):
    write_wells(tmp_path / "core.gds", [(2, 2, 8, 7)])
    (tmp_path / "core.spice").write_text(NETLIST)
    with pytest.raises(SystemExit, match="found 1"):
        well_junction.main(str(tmp_path / "core.gds"), str(tmp_path / "core.spice"), str(tmp_path / "out.spice"))


def test_garbled_netlist_fails(tmp_path):
    write_wells(tmp_path / "core.gds", [(2, 2, 8, 7), (20, 2, 26, 7)])
    (tmp_path / "core.spice").write_text(NETLIST.replace(".ends core\n", ""))
    with pytest.raises(SystemExit, match="not one extracted subcircuit"):
        well_junction.main(str(tmp_path / "core.gds"), str(tmp_path / "core.spice"), str(tmp_path / "out.spice"))


def test_missing_layout_fails(tmp_path):
    (tmp_path / "core.spice").write_text(NETLIST)
    with pytest.raises(RuntimeError):
        well_junction.main(str(tmp_path / "none.gds"), str(tmp_path / "core.spice"), str(tmp_path / "out.spice"))


FINGERS = """\
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=2
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=0.5 ps=3 w=5 l=2
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=2 ps=6 w=5 l=2
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=2
X4 VSS G VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=0 ps=0 w=6 l=6
X5 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=0.15
X6 A A B VDDA sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=5 l=1.5
X7 B A A VDDA sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=5 l=1.5
C0 A VSS 1e-15
X8 A B VSS sky130_fd_pr__res_high_po_2p85 l=12
X9 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=12
"""


def folded(text):
    lines, fingers, devices, dummies = well_junction.fold(text.splitlines())
    return {line.split()[0]: line.split() for line in lines}, fingers, devices, dummies


def test_fingers_fold_into_one_device():
    by_name, fingers, devices, dummies = folded(FINGERS)
    assert (fingers, devices, dummies) == (8, 4, 2)

    # three fingers between A and B: A takes ad of X0 and X2 and as of X1
    words = by_name["X0"]
    assert words[1:6] == ["A", "G", "B", "VSS", "sky130_fd_pr__nfet_01v8"]
    values = dict(word.split("=") for word in words[6:])
    assert {key: float(value) for key, value in values.items()} == pytest.approx(
        {"ad": 2.0, "pd": 10.0, "as": 6.0, "ps": 18.0, "w": 15.0, "l": 2.0, "nf": 3})
    assert "X1" not in by_name and "X2" not in by_name


def test_fold_keeps_the_area_with_its_net_in_either_order():
    reordered = "\n".join(FINGERS.splitlines()[1::-1] + FINGERS.splitlines()[2:])
    by_name, *_ = folded(reordered)
    values = dict(word.split("=") for word in by_name["X1"][6:])
    assert by_name["X1"][1:4] == ["B", "G", "A"]
    assert (float(values["ad"]), float(values["as"])) == pytest.approx((6.0, 2.0))


def test_fold_drops_dummies_and_keeps_the_rest():
    by_name, *_ = folded(FINGERS)
    assert "X3" not in by_name and "X9" not in by_name
    assert by_name["X4"] == FINGERS.splitlines()[4].split()
    assert by_name["X5"] == FINGERS.splitlines()[5].split()
    assert by_name["C0"] == ["C0", "A", "VSS", "1e-15"]
    assert by_name["X8"][-1] == "l=12"
    assert by_name["X6"][-1] == "nf=2"


def test_fold_refuses_a_multiplied_device():
    with pytest.raises(SystemExit, match="mismatch"):
        well_junction.fold(["X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=2 m=2"])


@pytest.mark.parametrize("line", ["X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=five l=2",
                                  "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 l=2"])
def test_fold_refuses_a_garbled_device(line):
    with pytest.raises(SystemExit):
        well_junction.fold([line])


def test_cell_without_wells(tmp_path):
    write_wells(tmp_path / "cell.gds", [])
    (tmp_path / "cell.spice").write_text("* cell, extracted by Magic\n.subckt cell A B G VSS\n" + FINGERS + ".ends cell\n")
    well_junction.main(str(tmp_path / "cell.gds"), str(tmp_path / "cell.spice"), str(tmp_path / "out.spice"), 0)
    text = (tmp_path / "out.spice").read_text()
    assert "nf=3" in text and "Cpw2dn" not in text
    with pytest.raises(SystemExit, match="expected 2"):
        well_junction.main(str(tmp_path / "cell.gds"), str(tmp_path / "cell.spice"), str(tmp_path / "out.spice"))
