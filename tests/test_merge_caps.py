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
