"""The major-step deck of the drawn array, run in ngspice on a stand-in array of ideal parts."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LSB = 10e-15
RAMP = 50e-15


def stand_in(weights):
    """An array with the drawn array's ports, bit b weighing weights[b] LSB."""
    lines = [
        ".subckt cap_array VDD VSS ramp_ref ramp_dac rst_ramp dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9",
        "srst ramp_dac VSS rst_ramp VSS switch",
        f"cramp ramp_dac VSS {RAMP:g}",
    ]
    for bit, weight in enumerate(weights):
        lines.append(f"s{bit} ramp_dac plate{bit} dac{bit} VSS switch")
        lines.append(f"c{bit} plate{bit} VSS {weight * LSB:g}")
    lines += [".ends", ".model switch sw vt=0.9 vh=0.1 ron=10 roff=1e13", ".param vdd=1.8"]
    return lines


def run(tmp_path, weights):
    deck = tmp_path / "steps.sp"
    subprocess.run([sys.executable, str(ROOT / "benches" / "steps" / "steps.py"), str(deck)], check=True)
    title, *body = deck.read_text().splitlines()
    deck.write_text("\n".join([title, *stand_in(weights), *body]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    return result


def figures(result):
    assert result.returncode == 0, result.stdout + result.stderr
    codes = [int(code) for code in re.findall(r"^code (\d+)", result.stdout, re.M)]
    steps = [float(value) for value in re.findall(r"^step_lsb\s*=\s*(\S+)", result.stdout, re.M)]
    p = float(re.search(r"^p_lsb\s*=\s*(\S+)", result.stdout, re.M).group(1))
    c_lsb = float(re.search(r"^c_lsb_ff\s*=\s*(\S+)", result.stdout, re.M).group(1))
    assert codes == [2**bit for bit in range(1, 10)]
    assert len(steps) == 9
    return dict(zip(codes, steps)), p, c_lsb


def expected(weights):
    lsb = sum(weights) / 1023
    return {2**bit: (weights[bit] - sum(weights[:bit])) / lsb - 1 for bit in range(1, 10)}


@pytest.mark.parametrize("bit, scale", [(5, 1.01), (2, 0.99)])
def test_one_bit_off_weight(tmp_path, bit, scale):
    weights = [2.0**b for b in range(10)]
    weights[bit] *= scale
    steps, p, c_lsb = figures(run(tmp_path, weights))
    want = expected(weights)
    for code, value in steps.items():
        assert value == pytest.approx(want[code], abs=0.01), code
    sign = 1 if scale > 1 else -1
    assert sign * steps[2**bit] == pytest.approx(0.01 * 2**bit, abs=0.01)
    assert sign * steps[2 ** (bit + 1)] == pytest.approx(-0.01 * 2**bit, abs=0.01)
    assert p == pytest.approx(RAMP / LSB, abs=0.01)
    assert c_lsb == pytest.approx(LSB * 1e15, rel=1e-3)


def test_ramp_that_never_arrives_fails(tmp_path):
    weights = [2.0**b for b in range(10)]
    weights[9] = 1e6
    result = run(tmp_path, weights)
    assert result.returncode != 0
    assert "never reached 0.6 V" in result.stdout + result.stderr
