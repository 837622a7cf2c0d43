"""The MIM merge of the extracted array, on a netlist written here."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_caps  # noqa: E402

CASE = ROOT / "tests" / "cases" / "array_units.spice"


def caps(lines):
    return [line.split() for line in lines if merge_caps.MODEL in line]


def test_units_join_by_net_pair_and_size():
    merged = caps(merge_caps.merge(CASE.read_text().splitlines(keepends=True)))
    found = {(fields[1], fields[2], fields[4], fields[5], fields[6]) for fields in merged}
    assert found == {
        ("plate_ref", "VSS", "l=6.29", "w=6.29", "mf=1"),
        ("plate9", "VSS", "l=6.29", "w=6.29", "mf=3"),
        ("plate_ref", "VSS", "l=2.85", "w=2.85", "mf=1"),
    }
    assert all(fields[-1] == "m=" + fields[-2][3:] for fields in merged)


def test_dummy_dropped_and_other_lines_kept():
    text = CASE.read_text().splitlines(keepends=True)
    merged = merge_caps.merge(text)
    assert not any(line.split()[1:3] == ["VSS", "VSS"] for line in merged if merge_caps.MODEL in line)
    others = [line for line in text if merge_caps.MODEL not in line]
    assert [line for line in merged if merge_caps.MODEL not in line] == others


def test_merged_netlist_refused():
    with pytest.raises(ValueError):
        merge_caps.merge(["X0 plate9 VSS sky130_fd_pr__cap_mim_m3_1 l=6.29 w=6.29 mf=3 m=3\n"])


def test_netlist_without_units_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt cap_array VSS\n.ends\n")
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_caps.py"), str(path)])
    assert result.returncode != 0


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_caps.py"), str(tmp_path / "none.spice")])
    assert result.returncode != 0


# junctions of merged transistors
NFET = "sky130_fd_pr__nfet_01v8"
FLAT = [
    f"X1 plate g ramp VSS {NFET} ad=1 pd=10 as=2 ps=20 w=0.42 l=0.15\n",
    f"X2 plate g ramp VSS {NFET} ad=1 pd=10 as=2 ps=20 w=0.42 l=0.15\n",
    f"X3 ramp g plate VSS {NFET} ad=3 pd=30 as=4 ps=40 w=0.42 l=0.15\n",
    f"X4 plate other VSS VSS {NFET} ad=5 pd=50 as=6 ps=60 w=0.42 l=0.15\n",
]


def junction_values(line):
    return {field.split("=")[0]: float(field.split("=")[1]) for field in line.split()[6:]}


def test_merged_junctions_are_the_flat_sums_per_unit():
    merged = merge_caps.junctions([f"X1 plate g ramp VSS {NFET} ad=1 pd=10 as=2 ps=20 w=0.42 l=0.15 mult=3 m=3\n"], FLAT)
    values = junction_values(merged[0])
    assert values["ad"] == pytest.approx(6 / 3)
    assert values["as"] == pytest.approx(7 / 3)
    assert values["pd"] == pytest.approx(60 / 3)
    assert values["ps"] == pytest.approx(70 / 3)
    assert values["m"] == 3


def test_merged_junctions_follow_the_merged_orientation():
    merged = merge_caps.junctions([f"X1 ramp g plate VSS {NFET} ad=1 pd=10 as=2 ps=20 w=0.42 l=0.15 mult=3 m=3\n"], FLAT)
    values = junction_values(merged[0])
    assert values["ad"] == pytest.approx(7 / 3)
    assert values["as"] == pytest.approx(6 / 3)


def test_merged_group_with_other_units_refused():
    with pytest.raises(ValueError):
        merge_caps.junctions([f"X1 plate g ramp VSS {NFET} ad=1 pd=10 as=2 ps=20 w=0.42 l=0.15 mult=2 m=2\n"], FLAT)


def test_garbled_parameter_refused():
    with pytest.raises(ValueError):
        merge_caps.junctions([f"X1 plate g ramp VSS {NFET} ad 1 w=0.42 l=0.15\n"], FLAT)


# per-net totals
def test_net_totals_known_answer():
    totals = merge_caps.net_totals(FLAT + ["C1 plate VSS 2.5f\n", "C2 ramp plate 0.001p\n",
                                           "X9 plate VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=3 mf=2 m=2\n"])
    assert totals["plate", "junction_um2"] == pytest.approx(1 + 1 + 4 + 5)
    assert totals["ramp", "junction_um"] == pytest.approx(20 + 20 + 30)
    assert totals["plate", "wire_ff"] == pytest.approx(3.5)
    assert totals["plate", "mim_um2"] == pytest.approx(12)
    assert totals["plate", "mim_um"] == pytest.approx(20)


def test_compare_finds_a_lost_junction_both_ways():
    merged = [f"X1 plate g ramp VSS {NFET} ad=1 pd=10 as=2 ps=20 w=0.42 l=0.15 mult=3 m=3\n", FLAT[3]]
    assert any(line.startswith("plate junction_um2") for line in merge_caps.compare(FLAT, merged))
    assert any(line.startswith("plate junction_um2") for line in merge_caps.compare(merged, FLAT))
    assert merge_caps.compare(FLAT, merge_caps.junctions(merged, FLAT)) == []


def test_net_totals_of_garbage_fail():
    with pytest.raises(ValueError):
        merge_caps.net_totals(["X1 a b c\n"])
    with pytest.raises(ValueError):
        merge_caps.net_totals(["* nothing\n"])


def test_drawn_array_merged_matches_flat():
    flat = ROOT / "build" / "extracted" / "cap_array_flat.spice"
    merged = ROOT / "build" / "extracted" / "cap_array_merged.spice"
    assert flat.exists() and merged.exists(), "run make layout first"
    assert merge_caps.compare(merge_caps.read(flat), merge_caps.read(merged)) == []
