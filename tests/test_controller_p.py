"""The cap_array bench judges p against the controller's own value."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def controller_p():
    text = (ROOT / "logic/simtherm_ctrl.sv").read_text()
    match = re.search(r"parameter int FIXED_CAP_QUARTER_LSB = (\d+)", text)
    assert match, "FIXED_CAP_QUARTER_LSB not found in simtherm_ctrl.sv"
    return int(match.group(1)) / 4


def bench_p():
    text = (ROOT / "benches/cap_array.sp").read_text()
    match = re.search(r"^\.csparam p_controller = ([0-9.]+)$", text, re.MULTILINE)
    assert match, "p_controller not found in benches/cap_array.sp"
    return float(match.group(1))


def test_bench_uses_the_controllers_p():
    assert bench_p() == controller_p()
