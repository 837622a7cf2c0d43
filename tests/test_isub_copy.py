"""Known answers for the isub_copy bench, run by ngspice on stand-in blocks with set currents and voltages."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "isub_copy.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

# Stand-ins for the three blocks. Each current and voltage is a B-source in temper, so the
# bench's answer at -40 C and 85 C is known exactly. The MOS stand-ins only carry the
# forced currents under the names the bench saves.
STUB = """
.model stub_n nmos level=1 vto=0.4 kp=100u lambda=0
.subckt sky130_fd_pr__nfet_01v8 d g s b W=1 L=1
msky130_fd_pr__nfet_01v8 d g s b stub_n W={{W*1u}} L={{L*1u}}
.ends

.subckt ptat_core VDD VSS vp_ptat vpc_ptat
rp vp_ptat VSS 1meg
rpc vpc_ptat VSS 1meg
.ends

.subckt iref_gen VDD VSS vp_ptat vpc_ptat half vg_out vg_in vn_ref vnc_ref
bve ve VSS v = {ve}
rvg vg_out VSS 1meg
rvn vn_ref VSS 1meg
rvnc vnc_ref VSS 1meg
.ends

.subckt subtractor VDD VSS vp_ptat vpc_ptat vn_ref vnc_ref cal ramp_ref ramp_dac
bdiode VDD diode i = {diode}
{diode_device}
bcopy VDD copy i = {copy}
{copy_device}
bisub isub VSS v = {isub}
bmid_sub mid_sub VSS v = {mid_sub}
bsub_out sub_out VSS v = {sub_out}
bmid_subcopy mid_subcopy VSS v = {mid_subcopy}
.ends
"""

DIODE_DEVICE = "xmtop_sub diode diode VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1"
COPY_DEVICE = "xmtop_subcopy copy copy VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1"

# VBE falls by 2 mV/K, 0.764 V at -40 C and 0.514 V at 85 C
NOMINAL = {
    "ve": "0.63 - 0.002*(temper - 27)",
    "diode": "100n",
    "copy": "101n*(1 + 1e-5*(temper - 27))",
    "isub": "0.45 - 0.0008*(temper - 27)",
    "mid_sub": "0.15",
    "sub_out": "1.0",
    "mid_subcopy": "0.16",
    "diode_device": DIODE_DEVICE,
    "copy_device": COPY_DEVICE,
}


def run_bench(tmp_path, **changes):
    values = dict(NOMINAL, **changes)
    (tmp_path / "stub.spice").write_text(STUB.format(**values))
    title, body = BENCH.read_text().split("\n", 1)
    header = ".temp 27\n.param vdd=1.8\n.include stub.spice\n"
    (tmp_path / "run.sp").write_text(title + "\n" + header + body)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return done, figures


def test_known_answer(tmp_path):
    done, figures = run_bench(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    cold = 1.01 * (1 - 67e-5)
    hot = 1.01 * (1 + 58e-5)
    assert figures["ratio_cold"] == pytest.approx(cold, rel=1e-5)
    assert figures["ratio_hot"] == pytest.approx(hot, rel=1e-5)
    assert figures["ratio_change_pct"] == pytest.approx(100 * (hot / cold - 1), rel=1e-3)
    assert figures["i_sub_cold_na"] == pytest.approx(100, rel=1e-6)
    assert figures["ve_cold_v"] == pytest.approx(0.764, abs=1e-6)
    assert figures["ve_hot_v"] == pytest.approx(0.514, abs=1e-6)
    # the diode's cascode is the lower one: isub - mid_sub
    assert figures["vds_cas_min_cold_mv"] == pytest.approx(353.6, abs=0.01)
    assert figures["vds_cas_min_hot_mv"] == pytest.approx(253.6, abs=0.01)
    assert figures["vds_bottom_min_cold_mv"] == pytest.approx(150, abs=0.01)


def test_falling_ratio_is_negative(tmp_path):
    done, figures = run_bench(tmp_path, copy="101n*(1 - 1e-5*(temper - 27))")
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["ratio_change_pct"] == pytest.approx(-0.1250, abs=2e-4)


def test_least_voltage_in_either_order(tmp_path):
    done, figures = run_bench(tmp_path, sub_out="0.3", mid_sub="0.17")
    assert done.returncode == 0, done.stdout + done.stderr
    # now the copy's cascode (0.3 - 0.16) and the copy's bottom (0.16) are the lower ones
    assert figures["vds_cas_min_cold_mv"] == pytest.approx(140, abs=0.01)
    assert figures["vds_cas_min_hot_mv"] == pytest.approx(140, abs=0.01)
    assert figures["vds_bottom_min_hot_mv"] == pytest.approx(160, abs=0.01)


@pytest.mark.parametrize("changes", [
    {"diode": "0"},
    {"copy": "2n"},
    {"copy": "150n"},
    {"copy_device": ""},
    {"ve": "0.63"},
])
def test_fails(tmp_path, changes):
    done, figures = run_bench(tmp_path, **changes)
    assert done.returncode != 0
    assert "ratio_change_pct" not in figures


def test_missing_block_fails(tmp_path):
    done, figures = run_bench(tmp_path)
    (tmp_path / "stub.spice").write_text(STUB.format(**NOMINAL).replace(".subckt subtractor", ".subckt other"))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode != 0
    assert "ratio_change_pct" not in done.stdout
