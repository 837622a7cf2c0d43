#!/usr/bin/env python3
"""Figures of the whole-circuit benches, read from the waveforms that each deck writes with wrdata."""

import math
import os
import sys

FULL_SCALE = 960
BITS = 10
MID_RAMP = 0.3
SAMPLE_DELAY = 0.5e-6
RIPPLE_ON = 0.08
RIPPLE_OFF = 0.02
RIPPLE_PHASES = 4
SUPPLY_STEP_TIME = 4e-6
BIAS_NODE = "xcore.xiref.vr"


class ReadoutError(Exception):
    pass


def load(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by plain vector name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ReadoutError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise ReadoutError(f"{path} holds no waveform")
    names = [_plain(name) for name in lines[0]]
    # wrdata of all vectors writes time once more as a vector of its own
    repeated = [index for index, name in enumerate(names) if name == "time" and index > 0]
    if names[0] != "time" or len(repeated) > 1 or len(set(names)) != len(names) - len(repeated):
        raise ReadoutError(f"{path} has no single time column and unique names: {lines[0]}")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise ReadoutError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ReadoutError(f"{path}:{number}: not a number in {words}") from None
        if not all(map(math.isfinite, values)):
            raise ReadoutError(f"{path}:{number}: a value is not finite")
        if repeated and values[repeated[0]] != values[0]:
            raise ReadoutError(f"{path}:{number}: the two time columns differ")
        for index, (name, value) in enumerate(zip(names, values)):
            if index not in repeated:
                columns[name].append(value)
    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise ReadoutError(f"{path}: time runs backwards")
    return columns


def _plain(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def column(data, key):
    """The one column whose name is key or contains it (for device currents such as xmcas_out_dac ... [id])."""
    if key in data:
        return data[key]
    found = [name for name in data if key in name]
    if len(found) != 1:
        raise ReadoutError(f"no single column for {key}: {found or 'none'}")
    return data[found[0]]


def value_at(data, key, when):
    time, values = data["time"], column(data, key)
    if not time[0] <= when <= time[-1]:
        raise ReadoutError(f"{key} is not recorded at {when:.6g} s")
    for index in range(1, len(time)):
        if time[index] >= when:
            span = time[index] - time[index - 1]
            share = (when - time[index - 1]) / span if span > 0 else 1.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def crossings(data, key, level=None, rising=True):
    """Times at which a column passes a level, by linear interpolation. The level defaults to half of vdd."""
    time, values = data["time"], column(data, key)
    supply = data.get("vdd")
    found = []
    for index in range(1, len(time)):
        threshold = level if level is not None else 0.5 * supply[index]
        before, after = values[index - 1] - threshold, values[index] - threshold
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def word_at(data, prefix, when):
    """The unsigned number on the bits prefix0 .. prefix9 at a time. A bit between 30% and 60% of vdd is an error.

    The bits come from bridges whose level is the corner's supply, which a bench may move away from vdd."""
    supply = value_at(data, "vdd", when)
    word = 0
    for bit in range(BITS):
        level = value_at(data, f"{prefix}{bit}", when) / supply
        if 0.3 < level < 0.6:
            raise ReadoutError(f"{prefix}{bit} is between levels ({level:.2f} of vdd) at {when:.6g} s")
        word |= (level >= 0.6) << bit
    return word


def strobes(data):
    return crossings(data, "valid")


def codes(data):
    """(time of valid, code, unity) for every valid strobe that has its sample point in the record."""
    return [(when, word_at(data, "code", when + SAMPLE_DELAY), word_at(data, "unity", when + SAMPLE_DELAY))
            for when in strobes(data) if when + SAMPLE_DELAY <= data["time"][-1]]


def last_before(times, limit, what):
    before = [when for when in times if when < limit]
    if not before:
        raise ReadoutError(f"no {what} before {limit:.6g} s")
    return before[-1]


def swing(data, key, start, stop):
    """Peak-to-peak of a column over a window."""
    time, values = data["time"], column(data, key)
    inside = [value for when, value in zip(time, values) if start <= when <= stop]
    if not inside:
        raise ReadoutError(f"{key} has no point between {start:.6g} and {stop:.6g} s")
    return max(inside) - min(inside)


def worst(shifts):
    """The shift of largest magnitude, with its sign. Of two equal magnitudes the positive one is given."""
    if not shifts:
        raise ReadoutError("no shift to judge")
    return max(shifts, key=lambda shift: (abs(shift), shift))


def flipped_races(data):
    """Release times of the races in which both grants were high in turn before rst_ramp rose again.

    A time step that holds a whole request edge can carry the arbiter's latch into its other state,
    although the circuit has no path between them."""
    time = data["time"]
    # the buffers follow the supply ramp, so rst_ramp can cross half of vdd then
    peak = max(data["vdd"])
    releases = [when for when in crossings(data, "rst_ramp", rising=False) if value_at(data, "vdd", when) > 0.8 * peak]
    resets = crossings(data, "rst_ramp")
    found = []
    for release in releases:
        reset = next((when for when in resets if when > release), time[-1])
        inside = [index for index, when in enumerate(time) if release <= when <= reset]
        high = [any(data[name][index] > 0.5 * data["vdd"][index] for index in inside) for name in ("win_ref", "win_dac")]
        if all(high):
            found.append(release)
    return found


def check_grants(data):
    for name in ("rst_ramp", "win_ref", "win_dac"):
        if name not in data:
            raise ReadoutError(f"{name} is not recorded, so the grants cannot be checked")
    flipped = flipped_races(data)
    if flipped:
        listed = " ".join(f"{when * 1e6:.3f}" for when in flipped)
        raise ReadoutError(f"both grants were high in turn in the races released at {listed} us")


def check_rails(data, margin=0.5):
    """The VBE/R node of iref_gen stays within the rails. The kit's res_xhigh_po has false solutions
    thousands of volts away, and an initial operating point that lands on one leaves I_REF wrong
    for the whole run while the codes still look plausible."""
    if BIAS_NODE not in data:
        raise ReadoutError(f"{BIAS_NODE} is not recorded, so the bias cannot be checked")
    values = data[BIAS_NODE]
    low, high = min(values), max(values)
    if low < -margin or high > max(data["vdd"]) + margin:
        raise ReadoutError(f"{BIAS_NODE} runs from {low:.4g} to {high:.4g} V, outside the rails")


def conversion(data):
    found = codes(data)
    if not found:
        end = data["time"][-1]
        return {"t_valid_ms": end * 1e3}, [f"no valid code within the {end * 1e3:.3g} ms run"]
    when, code, unity = found[0]
    dac_cross = last_before(crossings(data, "ramp_dac", MID_RAMP), when, "ramp_dac crossing of 0.3 V")
    ref_cross = last_before(crossings(data, "ramp_ref", MID_RAMP), when, "ramp_ref crossing of 0.3 V")
    if value_at(data, "cal", dac_cross) > 0.5 * value_at(data, "vdd", dac_cross):
        raise ReadoutError("the last race before the first code ran with cal high")
    current_sub = value_at(data, "xmcas_out_dac", dac_cross)
    current_ref = value_at(data, "xmcas_out_ref", ref_cross)
    ratio = current_sub / current_ref
    if not 0 < ratio < 1.1:
        raise ReadoutError(f"I_SUB/I_REF of {ratio:.4g} lies outside the range of the DAC")
    ideal = FULL_SCALE * ratio
    return {
        "t_valid_ms": when * 1e3,
        "code": code,
        "unity": unity,
        "unity_offset_lsb": unity - FULL_SCALE,
        "i_sub_na": abs(current_sub) * 1e9,
        "i_ref_na": abs(current_ref) * 1e9,
        "code_ideal": ideal,
        "code_error_lsb": code - ideal,
    }, []


def powered(data, first_strobe):
    """The time at which vdd first comes within 0.5% of its level at the first strobe."""
    rising = crossings(data, "vdd", 0.995 * value_at(data, "vdd", first_strobe))
    if not rising:
        raise ReadoutError("vdd never comes up")
    return rising[0]


def windows(data):
    """(start, end, code) of every conversion: from the previous strobe, or from power-up, to its own."""
    found = codes(data)
    if not found:
        return []
    starts = [powered(data, found[0][0])] + [when for when, _, _ in found[:-1]]
    return [(start, when, code) for start, (when, code, _) in zip(starts, found)]


def supply(data, low=1.62, high=1.98, margin=0.02):
    """Codes of the first conversion at each supply. The deck steps VDD just after a strobe, so a window is
    judged from SUPPLY_STEP_TIME after its start, which lies before the first race is released."""
    low_code = high_code = None
    for start, end, code in windows(data):
        start += SUPPLY_STEP_TIME
        lowest = min(value for when, value in zip(data["time"], data["vdd"]) if start <= when <= end)
        highest = max(value for when, value in zip(data["time"], data["vdd"]) if start <= when <= end)
        if low_code is None and highest < low + margin:
            low_code = code
        if high_code is None and lowest > high - margin:
            high_code = code
    if low_code is None or high_code is None:
        raise ReadoutError(f"no whole conversion at {low} V and at {high} V")
    return {"code_low": low_code, "code_high": high_code, "shift_lsb": high_code - low_code}, []


def ripple(data):
    clean, shifts = None, []
    for start, end, code in windows(data):
        if swing(data, "vdd", start, end) < RIPPLE_OFF:
            clean = code
        elif swing(data, "vdd", start, start + 4e-6) > RIPPLE_ON and clean is not None:
            shifts.append(code - clean)
    if clean is None or not shifts:
        raise ReadoutError("no clean conversion followed by a rippled one")
    listed = " ".join(map(str, shifts))
    if len(shifts) < RIPPLE_PHASES:
        raise ReadoutError(f"{len(shifts)} rippled conversions of {RIPPLE_PHASES}, shifts {listed}")
    figures = {"code_clean": clean, "ripple_conversions": len(shifts), "shift_lsb": worst(shifts)}
    return figures, [f"shift of each rippled conversion: {listed}"]


def half_ref(data):
    found = codes(data)
    if not found:
        raise ReadoutError("no valid code in half mode")
    _, code, unity = found[0]
    return {"code": code, "unity": unity, "unity_offset_lsb": unity - FULL_SCALE, "unity_error_lsb": code - FULL_SCALE}, []


BENCHES = {"conversion": conversion, "supply": supply, "ripple": ripple, "half_ref": half_ref}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: readout.py {{{'|'.join(BENCHES)}}} [FILE]", file=sys.stderr)
        return 2
    path = argv[2] if len(argv) == 3 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "readout.txt")
    try:
        data = load(path)
        check_grants(data)
        check_rails(data)
        figures, notes = BENCHES[argv[1]](data)
    except ReadoutError as error:
        print(f"readout: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"* {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
