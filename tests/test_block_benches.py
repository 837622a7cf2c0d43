"""Known answers for the measurements of the bias and ptat_start benches, run in ngspice on stand-in circuits."""

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BIAS = ROOT / "benches" / "bias.sp"
PTAT_START = ROOT / "benches" / "ptat_start.sp"
VDD = 1.8

# A level-1 NMOS with KP = 2e-9 and a 1 V diode drop carries w nA at L = 1 um, so each
# stand-in device's w is its current in nA.
DEVICES = """
.model standin nmos level=1 vto=0 kp=2e-9
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_01v8 bias bias 0 0 standin w={w*1e-6} l=1e-6
vbias bias 0 1
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__pfet_01v8 bias bias 0 0 standin w={w*1e-6} l=1e-6
vbias bias 0 1
.ends
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__pfet_01v8_lvt bias bias 0 0 standin w={w*1e-6} l=1e-6
vbias bias 0 1
.ends
"""


def split(deck):
    text = deck.read_text()
    start = text.index(".control")
    return text[:start], text[start:text.index(".endc") + len(".endc")]


def run(tmp_path, text):
    path = tmp_path / "run.sp"
    path.write_text(text + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M):
        figures.setdefault(name, []).append(float(value))
    return done.returncode, output, figures


# bias

def branches(name="branches"):
    _, control = split(BIAS)
    listed = re.search(rf"set {name} = \((.*?)\)", control.replace("\n+", " "), re.S).group(1).split()
    return list(zip(listed[0::2], listed[1::2]))


def bias_deck(currents, supplies, offset_mv=0.0, drop=None):
    """currents: branch name -> (nA with half low, nA with half high); others carry 100 nA."""
    circuit, control = split(BIAS)
    ports = {line.split()[-1]: len(line.split()) - 2 for line in circuit.splitlines() if re.match(r"x(ptat|iref|sub|cmp) ", line)}
    cells = {"xptat": "ptat_core", "xiref": "iref_gen", "xsub": "subtractor", "xcmp": "comparator"}
    body = {cell: [] for cell in cells.values()}
    devices = branches() + branches("half_branches") + [("i_sub_na", "xsub.xmtop_sub.msky130_fd_pr__nfet_01v8"),
                            ("i_ramp_dac_na", "xsub.xmcas_out_dac.msky130_fd_pr__pfet_01v8")]
    for name, path in devices:
        if name == drop:
            continue
        block, device, inner = path.split(".")
        low, high = currents.get(name, (100.0, 100.0))
        model = inner[1:]
        body[cells[block]].append(f"{device} 0 0 0 0 {model} w={{{low}+({high}-{low})*half_level}}")
    body["iref_gen"] += ["vve ve 0 0.6", f"vvr vr 0 {0.6 + offset_mv / 1000}"]
    lines = [DEVICES]
    for cell, count in ports.items():
        names = " ".join(f"p{index}" for index in range(1, count + 1))
        loads = [f"rport{index} p{index} 0 1g" for index in range(3, count + 1)]
        lines += [f".subckt {cell} {names}", f"rsupply p1 0 {VDD / (supplies[cell] * 1e-9)}", *loads, *body[cell], ".ends"]
    return circuit + "\n".join(lines) + f"\n.param vdd={VDD}\n" + control


SUPPLIES = {"ptat_core": 300.0, "iref_gen": 600.0, "subtractor": 900.0, "comparator": 500.0}


def test_bias_lists_every_branch_once():
    listed = branches() + branches("half_branches")
    names = [name for name, _ in listed]
    paths = [path for _, path in listed]
    assert len(names) == len(set(names)) >= 60
    assert len(paths) == len(set(paths))
    assert all(path.count(".") == 2 for path in paths)


# MOS of the four blocks that the bias bench does not judge, and why
NOT_BRANCHES = {
    "xptat": {"xmsense_a", "xmsense_b", "xmleak", "xmkick", "xmrelease", "xminj_p", "xminj_c"},  # start-up
    "xiref": {"xmhalf_on", "xmhalf_off", "xminv_p", "xminv_n"},  # switches and inverter
    "xsub": {"xmtop_sub", "xmcas_sub", "xmtop_subcopy", "xmcas_subcopy", "xmsub_on", "xmsub_dump",
             "xmin_dac", "xmcas_in_dac", "xmout_dac", "xmcas_out_dac",  # I_SUB path, the measurand
             "xmjoin_n", "xmjoin_p", "xmcas_on", "xmcas_off", "xminv_p", "xminv_n"},  # switches and inverter
    "xcmp": {"xm1", "xm2", "xm2x", "xm3", "xm4", "xm7", "xm8", "xm9", "xm10", "xm11",  # steered pairs and loads
             "xm13", "xm14", "xm15", "xm16", "xm17", "xm18"},  # output inverters
}


def test_bias_lists_every_mos_of_the_blocks():
    cells = {"xptat": "ptat_core", "xiref": "iref_gen", "xsub": "subtractor", "xcmp": "comparator"}
    listed = {tuple(path.split(".")[:2]) for _, path in branches() + branches("half_branches")}
    for block, cell in cells.items():
        netlist = ROOT / "build" / "netlists" / f"{cell}.spice"
        assert netlist.is_file(), f"{netlist} is missing: run make netlists"
        devices = {line.split()[0].lower() for line in netlist.read_text().splitlines()
                   if re.match(r"X\S+ .* sky130_fd_pr__[np]fet_", line)}
        assert devices, f"no MOS read from {netlist}"
        judged = {device for owner, device in listed if owner == block}
        assert judged <= devices, f"{block}: listed but not in the netlist: {sorted(judged - devices)}"
        assert not judged & NOT_BRANCHES[block]
        assert devices - judged == NOT_BRANCHES[block], f"{block}: neither judged nor left out: {sorted(devices - judged - NOT_BRANCHES[block])}"


def test_bias_known_answer(tmp_path):
    code, output, figures = run(tmp_path, bias_deck({"i_ota_out_na": (80.0, 40.0), "i_vbe_na": (70.0, 90.0)}, SUPPLIES))
    assert code == 0, output
    assert figures["i_branch_min_low_na"] == [pytest.approx(70.0, rel=1e-3)]
    assert figures["i_branch_min_high_na"] == [pytest.approx(40.0, rel=1e-3)]
    assert figures["i_branch_min_na"] == [pytest.approx(40.0, rel=1e-3)]
    assert figures["i_ota_tail_na"] == [pytest.approx(180.0, rel=1e-3), pytest.approx(140.0, rel=1e-3)]
    assert "least branch with half at 0 is i_vbe_na" in output
    assert "least branch with half at 1 is i_ota_out_na" in output


@pytest.mark.parametrize("low, high, least", [((62.0, 95.0), (95.0, 64.0), 62.0), ((95.0, 64.0), (62.0, 95.0), 62.0),
                                              ((64.0, 95.0), (95.0, 62.0), 62.0), ((95.0, 62.0), (64.0, 95.0), 62.0)])
def test_bias_least_over_both_modes_in_either_order(tmp_path, low, high, least):
    code, output, figures = run(tmp_path, bias_deck({"i_pnp_na": low, "i_cmp_tail2_na": high}, SUPPLIES))
    assert code == 0, output
    assert figures["i_branch_min_na"] == [pytest.approx(least, rel=1e-3)]


def test_bias_judges_half_branches_with_half_high_only(tmp_path):
    code, output, figures = run(tmp_path, bias_deck({"i_ref_half_na": (2.0, 45.0), "i_ptat_na": (90.0, 90.0)}, SUPPLIES))
    assert code == 0, output
    assert figures["i_branch_min_low_na"] == [pytest.approx(90.0, rel=1e-3)]
    assert figures["i_branch_min_high_na"] == [pytest.approx(45.0, rel=1e-3)]
    assert "least branch with half at 1 is i_ref_half_na" in output


def test_bias_supply_currents_with_half_low(tmp_path):
    code, output, figures = run(tmp_path, bias_deck({}, SUPPLIES))
    assert code == 0, output
    assert figures["i_supply_iref_na"] == [pytest.approx(600.0, rel=1e-3)]
    assert figures["i_supply_cmp_na"] == [pytest.approx(500.0, rel=1e-3)]
    assert figures["i_supply_core_na"] == [pytest.approx(300 + 600 + 900 + 2 * 500, rel=1e-3)]


def test_bias_open_loop_fails(tmp_path):
    code, output, figures = run(tmp_path, bias_deck({}, SUPPLIES, offset_mv=8.0))
    assert code != 0
    assert "VBE loop open" in output
    assert "i_branch_min_na" not in figures


def test_bias_core_off_fails(tmp_path):
    code, output, figures = run(tmp_path, bias_deck({"i_ptat_na": (5.0, 5.0)}, SUPPLIES))
    assert code != 0
    assert "PTAT core is off" in output


def test_bias_missing_device_is_an_error(tmp_path):
    _, output, _ = run(tmp_path, bias_deck({}, SUPPLIES, drop="i_refcopy_na"))
    assert "Error" in output


# ptat_start

def settling(t0, tau, final, stop=400e-6, step=0.5e-6):
    points = []
    for index in range(int(round(stop / step)) + 1):
        time = index * step
        value = 0.0 if time <= t0 else final * (1 - math.exp(-(time - t0) / tau))
        points.append(f"{time:.6e} {value:.6e}")
    return "pwl(" + " ".join(points) + ")"


def ptat_start_deck(ptat, low, high, offsets=(0.0, 0.0), drop=None):
    """Each copy is (t0, tau, final current in A); a negative current is a sink."""
    _, control = split(PTAT_START)
    lines = [".subckt loop_nodes offset=0", "vve ve 0 0.6", "vvr vr 0 {0.6 + offset}", ".ends loop_nodes"]
    for mode, offset in zip(("low", "high"), offsets):
        lines.append(f"xiref_{mode} loop_nodes offset={offset / 1000}")
    for load, (t0, tau, final) in zip(("vload", "vload_low", "vload_high"), (ptat, low, high)):
        if load == drop:
            continue
        node = load.replace("v", "n", 1)
        lines += [f"{load} {node} 0 0.5", f"i{load} 0 {node} {settling(t0, tau, final)}"]
    return "stand-in copies\n" + "\n".join(lines) + "\n" + control


def expected(t0, tau):
    return (t0 + tau * math.log(100)) * 1e6


def test_ptat_start_known_answers_in_order(tmp_path):
    copies = (100e-6, 5e-6, 25e-9), (100e-6, 20e-6, -50e-9), (110e-6, 10e-6, -25e-9)
    code, output, figures = run(tmp_path, ptat_start_deck(*copies))
    assert code == 0, output
    assert figures["t_settle_us"] == [pytest.approx(expected(100e-6, 5e-6), abs=0.3)]
    assert figures["iref_settle_us"] == [pytest.approx(expected(100e-6, 20e-6), abs=0.3),
                                         pytest.approx(expected(110e-6, 10e-6), abs=0.3)]
    assert figures["i_vload_low_na"] == [pytest.approx(50.0, rel=1e-3)]


def test_ptat_start_modes_keep_their_order(tmp_path):
    copies = (100e-6, 5e-6, 25e-9), (110e-6, 10e-6, 25e-9), (100e-6, 20e-6, 50e-9)
    _, _, figures = run(tmp_path, ptat_start_deck(*copies))
    assert figures["iref_settle_us"] == [pytest.approx(expected(110e-6, 10e-6), abs=0.3),
                                         pytest.approx(expected(100e-6, 20e-6), abs=0.3)]


def test_ptat_start_stuck_core_reads_the_whole_run(tmp_path):
    copies = (100e-6, 5e-6, 0.5e-9), (100e-6, 5e-6, -50e-9), (100e-6, 5e-6, -25e-9)
    code, output, figures = run(tmp_path, ptat_start_deck(*copies))
    assert code == 0, output
    assert figures["t_settle_us"] == [400]
    assert "stuck off" in output


def test_ptat_start_late_settling_reads_the_whole_run(tmp_path):
    copies = (100e-6, 5e-6, 25e-9), (100e-6, 50e-6, -50e-9), (100e-6, 5e-6, -25e-9)
    _, _, figures = run(tmp_path, ptat_start_deck(*copies))
    assert figures["iref_settle_us"][0] == 400


def test_ptat_start_open_loop_reads_the_whole_run(tmp_path):
    copies = (100e-6, 5e-6, 25e-9), (100e-6, 5e-6, -50e-9), (100e-6, 5e-6, -25e-9)
    code, output, figures = run(tmp_path, ptat_start_deck(*copies, offsets=(0.0, 12.0)))
    assert code == 0, output
    assert figures["iref_settle_us"][0] < 150
    assert figures["iref_settle_us"][1] == 400
    assert "VBE loop open behind vload_high" in output


def test_ptat_start_missing_copy_is_an_error(tmp_path):
    copies = (100e-6, 5e-6, 25e-9), (100e-6, 5e-6, -50e-9), (100e-6, 5e-6, -25e-9)
    _, output, _ = run(tmp_path, ptat_start_deck(*copies, drop="vload_high"))
    assert "Error" in output
