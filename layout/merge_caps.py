"""Merge the extracted array's parallel MIM units into one instance a net pair.

Magic's ext2spice merges parallel transistors but keeps every MIM unit apart, and each unit
brings two internal nodes from the kit's subcircuit. A merged unit gets mf as well as m, so
mismatch draws the sigma of all its units. Dummies with both plates on one net carry no
charge and are dropped.
"""

import sys

MODEL = "sky130_fd_pr__cap_mim_m3_1"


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


if __name__ == "__main__":
    path = sys.argv[1]
    with open(path) as handle:
        lines = handle.readlines()
    merged = merge(lines)
    if not any(line.split()[3:4] == [MODEL] for line in merged if line.strip()):
        sys.exit(f"{path}: no {MODEL} unit found")
    with open(path, "w") as handle:
        handle.writelines(merged)
