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
