"""Merge the extracted array's parallel devices so that whole-circuit runs stay fast.

Magic's ext2spice merges parallel transistors but writes the junctions of one of them, times m,
where the end fingers of a diffusion have larger unshared junctions, and it keeps every MIM unit
apart with two internal nodes each. Here each merged transistor gets the junctions of its group
in the flat extraction, shared out per unit, and the MIM units of each net pair and size become
one instance. Merged devices get mf or mult as well as m, so mismatch draws the sigma of all
their units. Dummies with both plates on one net carry no charge and are dropped.

    merge_caps.py MERGED FLAT       rewrites MERGED in place
    merge_caps.py --compare FLAT MERGED
"""

import sys
from collections import defaultdict

MODEL = "sky130_fd_pr__cap_mim_m3_1"
JUNCTIONS = ("ad", "as", "pd", "ps")


def parameters(fields):
    values = {}
    for field in fields:
        name, equals, value = field.partition("=")
        if not equals:
            raise ValueError(f"not a parameter: {field}")
        values[name.lower()] = value
    return values


def is_mos(fields):
    return len(fields) >= 6 and fields[0].upper().startswith("X") and "fet_" in fields[5]


def group_key(fields, values):
    drain, gate, source, bulk, model = fields[1:6]
    return (model, gate, bulk, values["w"], values["l"], frozenset((drain, source)))


def count(values):
    return int(values.get("m", "1"))


def flat_junctions(lines):
    """Per group of parallel transistors: units, and area and perimeter on each of its two nets."""
    groups = defaultdict(lambda: [0, defaultdict(float), defaultdict(float)])
    for line in lines:
        fields = line.split()
        if not is_mos(fields):
            continue
        values = parameters(fields[6:])
        group = groups[group_key(fields, values)]
        group[0] += count(values)
        for net, area, perimeter in ((fields[1], "ad", "pd"), (fields[3], "as", "ps")):
            group[1][net] += float(values[area]) * count(values)
            group[2][net] += float(values[perimeter]) * count(values)
    return groups


def junctions(lines, flat):
    """Give every merged transistor its group's flat junctions, shared out per unit."""
    groups = flat_junctions(flat)
    merged = defaultdict(int)
    for line in lines:
        fields = line.split()
        if is_mos(fields):
            values = parameters(fields[6:])
            merged[group_key(fields, values)] += count(values)
    for key, units in merged.items():
        if key not in groups or groups[key][0] != units:
            raise ValueError(f"merged group {sorted(key[5])} gate {key[1]} has {units} units, flat has {groups.get(key, [0])[0]}")

    out = []
    for line in lines:
        fields = line.split()
        if not is_mos(fields):
            out.append(line)
            continue
        values = parameters(fields[6:])
        units, areas, perimeters = groups[group_key(fields, values)]
        drain, source = fields[1], fields[3]
        share = 2 if drain == source else 1
        values["ad"] = f"{areas[drain] / units / share:.10g}"
        values["as"] = f"{areas[source] / units / share:.10g}"
        values["pd"] = f"{perimeters[drain] / units / share:.10g}"
        values["ps"] = f"{perimeters[source] / units / share:.10g}"
        words = [f"{name}={value}" for name, value in values.items()]
        out.append(" ".join(fields[:6] + words) + "\n")
    return out


def merge(lines):
    out = []
    groups = {}
    for line in lines:
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("X") or fields[3] != MODEL:
            out.append(line)
            continue
        sizes = fields[4:]
        if any(size.lower().startswith(("m=", "mf=")) for size in sizes):
            raise ValueError(f"unit already merged: {line.strip()}")
        if fields[1] == fields[2]:
            continue
        key = (fields[1], fields[2], " ".join(sorted(sizes)))
        if key not in groups:
            groups[key] = [fields[0], len(out), 0]
            out.append(None)
        groups[key][2] += 1
    for (top, bottom, sizes), (name, index, count) in groups.items():
        out[index] = f"{name} {top} {bottom} {MODEL} {sizes} mf={count} m={count}\n"
    return out


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def farads(value):
    value = value.lower()
    if value[-1:] in SUFFIXES:
        return float(value[:-1]) * SUFFIXES[value[-1]]
    return float(value)


def net_totals(lines):
    """Junction area and perimeter, MIM area and perimeter, and wiring capacitance on each net."""
    totals = defaultdict(float)
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".", "+")):
            continue
        if fields[0].upper().startswith("C"):
            femtofarads = farads(fields[3]) * 1e15
            for net in fields[1:3]:
                totals[net, "wire_ff"] += femtofarads
        elif is_mos(fields):
            values = parameters(fields[6:])
            units = count(values)
            for net, area, perimeter in ((fields[1], "ad", "pd"), (fields[3], "as", "ps")):
                totals[net, "junction_um2"] += float(values[area]) * units
                totals[net, "junction_um"] += float(values[perimeter]) * units
        elif len(fields) >= 4 and fields[3] == MODEL:
            values = parameters(fields[4:])
            if fields[1] == fields[2]:
                continue
            units = int(values.get("m", "1"))
            width, length = float(values["w"]), float(values["l"])
            for net in fields[1:3]:
                totals[net, "mim_um2"] += width * length * units
                totals[net, "mim_um"] += 2 * (width + length) * units
        elif fields[0].upper().startswith("X"):
            raise ValueError(f"unknown device: {line.strip()}")
    if not totals:
        raise ValueError("no device or capacitance found")
    return totals


def compare(flat, merged, tolerance=1e-6):
    """Differences between the per-net totals of two extractions, as lines of text."""
    first, second = net_totals(flat), net_totals(merged)
    differences = []
    for key in sorted(set(first) | set(second)):
        expected, found = first.get(key, 0.0), second.get(key, 0.0)
        if abs(expected - found) > tolerance * max(1.0, abs(expected)):
            differences.append(f"{key[0]} {key[1]}: flat {expected:.6g}, merged {found:.6g}")
    return differences


def read(path):
    with open(path) as handle:
        return handle.readlines()


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--compare":
        differences = compare(read(sys.argv[2]), read(sys.argv[3]))
        print("\n".join(differences) or "per-net totals of the merged extraction equal the flat one")
        sys.exit(1 if differences else 0)
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    path = sys.argv[1]
    merged = merge(junctions(read(path), read(sys.argv[2])))
    if not any(line.split()[3:4] == [MODEL] for line in merged if line.strip()):
        sys.exit(f"{path}: no {MODEL} unit found")
    with open(path, "w") as handle:
        handle.writelines(merged)
