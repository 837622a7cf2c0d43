"""Known answers for the readout of the whole-circuit benches, on waveforms made here."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import readout  # noqa: E402

VDD = 1.8


def bits(word, prefix):
    return {f"{prefix}{bit}": (lambda t, bit=bit: VDD * ((word(t) >> bit) & 1)) for bit in range(10)}


def write(path, signals, stop, step=0.1e-6):
    names = list(signals)
    rows = []
    count = int(round(stop / step))
    for index in range(count + 1):
        time = index * step
        rows.append(" ".join(f"{value:.9e}" for value in [time] + [signals[name](time) for name in names]))
    path.write_text(" ".join(["time"] + [f"v({name})" if not name.startswith("@") else name for name in names]) + "\n" + "\n".join(rows) + "\n")
    return path


def run_readout(bench, path):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "readout.py"), bench, str(path)],
                          capture_output=True, text=True)


def pulse(start, width):
    return lambda t: VDD if start <= t < start + width else 0.0


def ramp_every(period, slope, first):
    """A ramp that restarts every period from first on, as each race releases rst_ramp."""
    return lambda t: 0.0 if t < first else slope * ((t - first) % period)


def conversion_signals(code_new=535, code_old=17, unity=958, strobe=40e-6, cal_until=10e-6):
    return {
        "vdd": lambda t: VDD,
        "valid": pulse(strobe, 2e-6),
        "cal": lambda t: VDD if t < cal_until else 0.0,
        **bits(lambda t: code_new if t >= strobe else code_old, "code"),
        **bits(lambda t: unity, "unity"),
        "xcore.ramp_dac": ramp_every(10e-6, 0.3 / 4e-6, 1e-6),
        "xcore.ramp_ref": ramp_every(10e-6, 0.3 / 5e-6, 1e-6),
        "@m.xcore.xsub.xmcas_out_dac.msky130_fd_pr__pfet_01v8[id]": lambda t: -110e-9,
        "@m.xcore.xsub.xmcas_out_ref.msky130_fd_pr__pfet_01v8[id]": lambda t: -200e-9,
    }


def test_conversion_known_answer(tmp_path):
    data = readout.load(write(tmp_path / "r.txt", conversion_signals(), 45e-6))
    figures, notes = readout.conversion(data)
    assert figures["t_valid_ms"] == pytest.approx(0.040, abs=2e-4)
    assert figures["code"] == 535
    assert figures["unity"] == 958
    assert figures["unity_offset_lsb"] == -2
    assert figures["code_ideal"] == pytest.approx(960 * 110 / 200)
    assert figures["code_error_lsb"] == pytest.approx(535 - 528)
    assert figures["i_sub_na"] == pytest.approx(110)
    assert not notes


def test_conversion_takes_the_code_after_the_rising_edge(tmp_path):
    data = readout.load(write(tmp_path / "r.txt", conversion_signals(code_new=300, code_old=700), 45e-6))
    assert readout.conversion(data)[0]["code"] == 300


def test_conversion_half_the_current_halves_the_ideal_code(tmp_path):
    signals = conversion_signals()
    signals["@m.xcore.xsub.xmcas_out_dac.msky130_fd_pr__pfet_01v8[id]"] = lambda t: -55e-9
    figures, _ = readout.conversion(readout.load(write(tmp_path / "r.txt", signals, 45e-6)))
    assert figures["code_ideal"] == pytest.approx(264)
    assert figures["code_error_lsb"] == pytest.approx(271)


def test_conversion_swapped_currents_fail(tmp_path):
    signals = conversion_signals()
    signals["@m.xcore.xsub.xmcas_out_dac.msky130_fd_pr__pfet_01v8[id]"] = lambda t: -200e-9
    signals["@m.xcore.xsub.xmcas_out_ref.msky130_fd_pr__pfet_01v8[id]"] = lambda t: -110e-9
    data = readout.load(write(tmp_path / "r.txt", signals, 45e-6))
    with pytest.raises(readout.ReadoutError):
        readout.conversion(data)


def test_conversion_rejects_a_race_in_calibration(tmp_path):
    data = readout.load(write(tmp_path / "r.txt", conversion_signals(cal_until=45e-6), 45e-6))
    with pytest.raises(readout.ReadoutError, match="cal high"):
        readout.conversion(data)


def test_conversion_without_a_strobe_gives_only_the_run_length(tmp_path):
    signals = conversion_signals(strobe=1.0)
    data = readout.load(write(tmp_path / "r.txt", signals, 45e-6))
    figures, notes = readout.conversion(data)
    assert figures == {"t_valid_ms": pytest.approx(0.045)}
    assert notes


def supply_signals(first, second):
    step = 60e-6

    def vdd(t):
        if t < 10e-6:
            return 1.62 * t / 10e-6
        return 1.62 if t < step else 1.98

    strobes = [40e-6, 80e-6, 120e-6]
    words = [first, 999, second]

    def code(t):
        passed = [word for when, word in zip(strobes, words) if t >= when]
        return passed[-1] if passed else 0

    valid = lambda t: VDD if any(when <= t < when + 2e-6 for when in strobes) else 0.0
    return {"vdd": vdd, "valid": valid, **bits(code, "code"), **bits(lambda t: 960, "unity")}


@pytest.mark.parametrize("first, second, shift", [(530, 532, 2), (532, 530, -2)])
def test_supply_shift_sign(tmp_path, first, second, shift):
    data = readout.load(write(tmp_path / "r.txt", supply_signals(first, second), 130e-6))
    figures, _ = readout.supply(data)
    assert (figures["code_low"], figures["code_high"], figures["shift_lsb"]) == (first, second, shift)


@pytest.mark.parametrize("shifts, expected", [([1, -3, 2], -3), ([-3, 1, 2], -3), ([2, -2], 2), ([-2, 2], 2), ([0, 4, 1], 4)])
def test_worst_shift_in_any_order(shifts, expected):
    assert readout.worst(shifts) == expected


def ripple_signals(codes):
    strobes = [40e-6 + 40e-6 * index for index in range(len(codes))]
    start = strobes[0] + 5e-6

    def vdd(t):
        if t < 10e-6:
            return VDD * t / 10e-6
        return VDD + (0.05 if t >= start and (t * 1e6) % 1 < 0.5 else -0.05 if t >= start else 0.0)

    def code(t):
        passed = [word for when, word in zip(strobes, codes) if t >= when]
        return passed[-1] if passed else 0

    valid = lambda t: VDD if any(when <= t < when + 2e-6 for when in strobes) else 0.0
    return {"vdd": vdd, "valid": valid, **bits(code, "code"), **bits(lambda t: 960, "unity")}, strobes[-1] + 5e-6


def test_ripple_picks_the_largest_shift(tmp_path):
    # the second strobe's conversion straddles the ripple start, so it is neither clean nor rippled
    signals, stop = ripple_signals([500, 777, 501, 497, 503, 499])
    figures, notes = readout.ripple(readout.load(write(tmp_path / "r.txt", signals, stop, 0.05e-6)))
    assert figures == {"code_clean": 500, "ripple_conversions": 4, "shift_lsb": 3}
    assert "1 -3 3 -1" in notes[0]


def test_ripple_fails_short_of_four_phases(tmp_path):
    signals, stop = ripple_signals([500, 777, 501, 497, 503])
    with pytest.raises(readout.ReadoutError, match="3 rippled conversions of 4"):
        readout.ripple(readout.load(write(tmp_path / "r.txt", signals, stop, 0.05e-6)))


def test_half_ref_reads_against_960(tmp_path):
    signals = conversion_signals(code_new=962, unity=940)
    figures, _ = readout.half_ref(readout.load(write(tmp_path / "r.txt", signals, 45e-6)))
    assert figures["unity_error_lsb"] == 2
    assert figures["unity_offset_lsb"] == -20


def test_a_bit_between_levels_fails(tmp_path):
    signals = conversion_signals()
    signals["code3"] = lambda t: 0.5 * VDD
    with pytest.raises(readout.ReadoutError, match="code3"):
        readout.conversion(readout.load(write(tmp_path / "r.txt", signals, 45e-6)))


@pytest.mark.parametrize("text, message", [
    ("", "no waveform"),
    ("time v(a)\n0 1\n1e-9 2 3\n2e-9 1\n", "values for"),
    ("time v(a)\n0 1\n1e-9 x\n2e-9 1\n", "not a number"),
    ("time v(a)\n1e-9 1\n0 1\n2e-9 1\n", "backwards"),
    ("v(a) v(b)\n0 1\n1e-9 1\n2e-9 1\n", "time column"),
])
def test_garbled_files_fail(tmp_path, text, message):
    path = tmp_path / "r.txt"
    path.write_text(text)
    with pytest.raises(readout.ReadoutError, match=message):
        readout.load(path)


def test_missing_file_fails_the_command(tmp_path):
    done = run_readout("conversion", tmp_path / "none.txt")
    assert done.returncode == 1
    assert "cannot read" in done.stderr
    assert "=" not in done.stdout


def supply_step_signals(step_after):
    strobes = [40e-6, 80e-6]

    def vdd(t):
        if t < 10e-6:
            return 1.62 * t / 10e-6
        start = strobes[0] + step_after
        return 1.62 + 0.36 * min(1.0, max(0.0, (t - start) / 2e-6))

    code = lambda t: 531 if t >= strobes[1] else 529 if t >= strobes[0] else 0
    valid = lambda t: VDD if any(when <= t < when + 2e-6 for when in strobes) else 0.0
    return {"vdd": vdd, "valid": valid, **bits(code, "code"), **bits(lambda t: 960, "unity")}


def test_supply_judges_the_conversion_right_after_the_step(tmp_path):
    data = readout.load(write(tmp_path / "r.txt", supply_step_signals(0.2e-6), 90e-6))
    figures, _ = readout.supply(data)
    assert (figures["code_low"], figures["code_high"], figures["shift_lsb"]) == (529, 531, 2)


def test_supply_step_into_the_first_race_fails(tmp_path):
    data = readout.load(write(tmp_path / "r.txt", supply_step_signals(5e-6), 90e-6))
    with pytest.raises(readout.ReadoutError, match="no whole conversion"):
        readout.supply(data)


def race_signals(ref_high, dac_high):
    """Two races released at 10 and 30 us, each ending when rst_ramp rises 8 us later; grants as (start, end) pairs."""
    rst_ramp = lambda t: 0.0 if 10e-6 <= t < 18e-6 or 30e-6 <= t < 38e-6 else VDD
    level = lambda spans: (lambda t: VDD if any(start <= t < end for start, end in spans) else 0.0)
    return {"vdd": lambda t: VDD, "rst_ramp": rst_ramp, "win_ref": level(ref_high), "win_dac": level(dac_high)}


def test_grants_in_separate_races_pass(tmp_path):
    signals = race_signals([(15e-6, 18.5e-6)], [(33e-6, 38.5e-6)])
    data = readout.load(write(tmp_path / "r.txt", signals, 45e-6))
    assert readout.flipped_races(data) == []
    readout.check_grants(data)


@pytest.mark.parametrize("ref_high, dac_high", [
    ([(15e-6, 16e-6)], [(16e-6, 18.5e-6)]),
    ([(16e-6, 18.5e-6)], [(15e-6, 16e-6)]),
])
def test_both_grants_in_one_race_fail_in_either_order(tmp_path, ref_high, dac_high):
    data = readout.load(write(tmp_path / "r.txt", race_signals(ref_high, dac_high), 45e-6))
    assert readout.flipped_races(data) == [pytest.approx(10e-6, abs=0.2e-6)]
    with pytest.raises(readout.ReadoutError, match="both grants"):
        readout.check_grants(data)


def test_a_grant_after_the_reset_is_not_a_flip(tmp_path):
    # the second grant rises 1 us after rst_ramp, as a late request meets a cleared latch
    signals = race_signals([(15e-6, 18.5e-6)], [(19e-6, 20e-6)])
    assert readout.flipped_races(readout.load(write(tmp_path / "r.txt", signals, 45e-6))) == []


def test_grants_during_the_supply_ramp_are_not_judged(tmp_path):
    signals = race_signals([(15e-6, 18.5e-6)], [(33e-6, 38.5e-6)])
    signals["vdd"] = lambda t: VDD * min(1.0, t / 5e-6)
    signals["rst_ramp"] = lambda t: 0.0 if t < 1e-6 or 10e-6 <= t < 18e-6 or 30e-6 <= t < 38e-6 else VDD
    signals["win_ref"] = lambda t: VDD if t < 2e-6 or 15e-6 <= t < 18.5e-6 else 0.0
    signals["win_dac"] = lambda t: VDD if t < 2e-6 or 33e-6 <= t < 38.5e-6 else 0.0
    assert readout.flipped_races(readout.load(write(tmp_path / "r.txt", signals, 45e-6))) == []


def test_missing_grants_fail_the_command(tmp_path):
    signals = race_signals([(15e-6, 18.5e-6)], [(33e-6, 38.5e-6)])
    del signals["win_dac"]
    done = run_readout("conversion", write(tmp_path / "r.txt", signals, 45e-6))
    assert done.returncode == 1
    assert "win_dac is not recorded" in done.stderr


def rails_signals(vr):
    signals = race_signals([(15e-6, 18.5e-6)], [(33e-6, 38.5e-6)])
    signals["xcore.xiref.vr"] = vr
    signals["@m.xcore.xsub.xmcas_out_ref.msky130_fd_pr__pfet_01v8[id]"] = lambda t: -200e-9
    return signals


def test_nodes_within_the_rails_pass(tmp_path):
    readout.check_rails(readout.load(write(tmp_path / "r.txt", rails_signals(lambda t: 0.6), 45e-6)))


@pytest.mark.parametrize("vr", [lambda t: -22415.0, lambda t: 0.6 if t < 20e-6 else 2.5])
def test_a_node_off_the_rails_fails(tmp_path, vr):
    data = readout.load(write(tmp_path / "r.txt", rails_signals(vr), 45e-6))
    with pytest.raises(readout.ReadoutError, match="xcore.xiref.vr runs from"):
        readout.check_rails(data)


def test_missing_bias_node_fails_the_command(tmp_path):
    signals = rails_signals(lambda t: 0.6)
    del signals["xcore.xiref.vr"]
    done = run_readout("half_ref", write(tmp_path / "r.txt", signals, 45e-6))
    assert done.returncode == 1
    assert "xcore.xiref.vr is not recorded" in done.stderr


def test_other_vectors_beyond_the_rails_are_not_judged(tmp_path):
    signals = rails_signals(lambda t: 0.6)
    signals["count"] = lambda t: 4.99
    readout.check_rails(readout.load(write(tmp_path / "r.txt", signals, 45e-6)))
