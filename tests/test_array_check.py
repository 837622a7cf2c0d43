"""The common-centroid check of the drawn array, on grids and a GDS written here."""

import os
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import array_check  # noqa: E402

PITCH = 10.0
UNIT = 6.0

# A 6 x 6 grid: a dummy ring round two nets of eight units, each point-symmetric about the centre.
INNER = ["ABBA",
         "BAAB",
         "BAAB",
         "ABBA"]


def grid(inner=INNER):
    units = []
    for row in range(6):
        for column in range(6):
            if 1 <= row <= 4 and 1 <= column <= 4:
                net = {"A": "plateA", "B": "plateB"}[inner[row - 1][column - 1]]
            else:
                net = "VSS"
            units.append((net, column * PITCH, row * PITCH, UNIT, UNIT))
    return units


def schematic(extra=None):
    expected = {"plateA": Counter({(UNIT, UNIT): 8}), "plateB": Counter({(UNIT, UNIT): 8})}
    expected.update(extra or {})
    return expected


def test_symmetric_grid_passes():
    assert array_check.check(grid(), schematic()) == []


def test_placement_slip_at_equal_counts_fails():
    slipped = ["ABBA",
               "BAAB",
               "BABA",
               "ABBA"]
    faults = array_check.check(grid(slipped), schematic())
    assert any(fault.startswith("plateA: centroid +1.250, +0.000") for fault in faults)
    assert any(fault.startswith("plateB: centroid -1.250, +0.000") for fault in faults)
    assert not any("schematic" in fault for fault in faults)


def test_open_ring_fails():
    units = grid()
    units[1] = ("plateA", PITCH, 0.0, UNIT, UNIT)
    faults = array_check.check(units, schematic())
    assert any(fault.startswith("dummy ring open at 1 places") for fault in faults)


def test_hole_and_lost_unit_fail():
    units = [unit for unit in grid() if (unit[1], unit[2]) != (2 * PITCH, 2 * PITCH)]
    faults = array_check.check(units, schematic())
    assert any(fault.startswith("grid has 1 empty places") for fault in faults)
    assert any(fault.startswith("plateA: drawn") for fault in faults)


def test_unit_beside_the_grid_counted_and_unlabelled_shape_fails():
    units = grid() + [("plateC", 100.0, 0.0, 3.0, 3.0), (None, 120.0, 0.0, 2.0, 2.0)]
    faults = array_check.check(units, schematic({"plateC": Counter({(3.0, 3.0): 1})}))
    assert faults == ["1 MIM shapes on unlabelled nets, the first at (120.00, 0.00)"]
    faults = array_check.check(units[:-1], schematic({"plateC": Counter({(2.0, 2.0): 1})}))
    assert faults == ["plateC: drawn {(3.0, 3.0): 1}, schematic {(2.0, 2.0): 1}"]


def test_schematic_units_read_and_garbage_refused():
    lines = [f"XC1 plateA VSS {array_check.MODEL} W=6 L=6 MF=1 m=1\n",
             f"XC2 plateA VSS {array_check.MODEL} W=6 L=6 mf=2 m=2\n",
             f"XC3 plateB VSS {array_check.MODEL} W=3 L=2\n",
             "XM1 a b c d sky130_fd_pr__nfet_01v8 W=1 L=1\n"]
    assert array_check.schematic_units(lines) == {"plateA": Counter({(6.0, 6.0): 5}),
                                                  "plateB": Counter({(3.0, 2.0): 1})}
    with pytest.raises(ValueError):
        array_check.schematic_units([f"XC1 plateA VSS {array_check.MODEL} W=6 L\n"])
    with pytest.raises(ValueError):
        array_check.schematic_units([f"XC1 plateA ramp {array_check.MODEL} W=6 L=6\n"])
    with pytest.raises(ValueError):
        array_check.schematic_units(["* no units\n"])


def write_gds(path):
    """Two MIM units on one m3 bottom plate (VSS): one strapped to VSS, one to plateA."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("array")

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*layer)).insert(db.Box(int(x1 * 1000), int(y1 * 1000), int(x2 * 1000), int(y2 * 1000)))

    def label(layer, text, x, y):
        top.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(int(x * 1000), int(y * 1000))))

    box((70, 20), -2, -2, 40, 8)
    label((70, 5), "VSS", -1, -1)
    for x in (0, 20):
        box((89, 44), x, 0, x + 6, 6)
        box((70, 44), x + 2, 2, x + 3, 3)
        box((71, 20), x, 0, x + 8, 6)
    box((70, 44), 7, 2, 7.5, 2.5)
    box((71, 20), 20, 6, 21, 12)
    label((71, 5), "plateA", 20.5, 11)
    layout.write(str(path))


def test_gds_traced_to_plate_nets(tmp_path):
    path = tmp_path / "array.gds"
    write_gds(path)
    units = sorted(array_check.read_units(str(path)), key=lambda unit: unit[1])
    assert [(net, round(x, 3), w) for net, x, _, w, _ in units] == [("VSS", 3.0, 6.0), ("plateA", 23.0, 6.0)]


def test_missing_gds_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "array_check.py"),
                             str(tmp_path / "none.gds"), str(ROOT / "build" / "netlists" / "cap_array_drawn.spice")],
                            capture_output=True)
    assert result.returncode != 0


def test_extra_dummy_column_and_unit_size_bank_cap_kept_out_of_the_grid():
    units = grid() + [("VSS", 6 * PITCH, row * PITCH, UNIT, UNIT) for row in range(6)]
    units.append(("plateC", 20 * PITCH, 2 * PITCH, UNIT, UNIT))
    assert array_check.check(units, schematic({"plateC": Counter({(UNIT, UNIT): 1})})) == []


def test_planted_placement_slip_fails_the_drawn_array(tmp_path):
    """The planted slip of the layout faults, applied to a copy of the script and drawn by Magic."""
    (tmp_path / "layout").mkdir()
    script = tmp_path / "layout" / "cap_array.tcl"
    script.write_text((ROOT / "layout" / "cap_array.tcl").read_text())
    patch = ROOT / "tests" / "faults" / "cap_array_placement_slip.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)], cwd=tmp_path, check=True,
                   stdin=subprocess.DEVNULL, capture_output=True, env={**os.environ, "LAYOUT_OUT": str(tmp_path)})
    schematic = ROOT / "build" / "netlists" / "cap_array_drawn.spice"
    assert schematic.exists(), "run make layout first"
    expected = array_check.schematic_units(schematic.read_text().splitlines())
    faults = array_check.check(array_check.read_units(str(tmp_path / "cap_array.gds")), expected)
    assert any(fault.startswith("plate8: centroid") for fault in faults)
    assert not any("schematic" in fault for fault in faults)
