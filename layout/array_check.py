"""Common-centroid check of the drawn capacitor array, read from its GDS.

Every MIM top plate is traced through the metal stack to its labelled net. The unit shapes
must fill a closed grid whose outer ring is dummies on VSS, every net in the grid must have
its centroid on the centre of the grid's active units, and each net must hold the units that the schematic gives
it, in number and size. Nets beside the grid (the bank's small bits) are counted only.

    array_check.py GDS SCHEMATIC
"""

import sys
from collections import Counter, defaultdict

MODEL = "sky130_fd_pr__cap_mim_m3_1"
DUMMY_NET = "VSS"
# A tenth of a unit pitch: C_REF's odd dummy leaves it 0.7 um off, and one unit of a four-unit
# bit swapped with its neighbour moves that bit by a quarter pitch.
CENTRE_TOLERANCE_UM = 1.0
GRID_SNAP_UM = 0.01

# sky130 GDS layers: drawing and label purposes
CAPM = (89, 44)
VIA3 = (70, 44)
METALS = {"li": ((67, 20), (67, 5)), "m1": ((68, 20), (68, 5)), "m2": ((69, 20), (69, 5)),
          "m3": ((70, 20), (70, 5)), "m4": ((71, 20), (71, 5))}
CUTS = {"mcon": ((67, 44), "li", "m1"), "via1": ((68, 44), "m1", "m2"), "via2": ((69, 44), "m2", "m3")}


def read_units(path):
    """(net, x, y, width, height) in um of every MIM top plate in the GDS's top cell."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, (drawing, label) in METALS.items():
        layers[name] = extractor.make_polygon_layer(layout.layer(*drawing), name)
        extractor.connect(layers[name])
        extractor.connect(layers[name], extractor.make_text_layer(layout.layer(*label), name + "_label"))
    for name, (layer, below, above) in CUTS.items():
        cut = extractor.make_polygon_layer(layout.layer(*layer), name)
        extractor.connect(layers[below], cut)
        extractor.connect(cut, layers[above])

    # via3 lands on the MIM top plate or on m3, never both
    capm = extractor.make_polygon_layer(layout.layer(*CAPM), "capm")
    via3 = extractor.make_polygon_layer(layout.layer(*VIA3), "via3")
    via3_plate = via3 & capm
    via3_metal = via3 - capm
    extractor.register(via3_plate, "via3_plate")
    extractor.register(via3_metal, "via3_metal")
    extractor.connect(capm)
    extractor.connect(capm, via3_plate)
    extractor.connect(via3_plate, layers["m4"])
    extractor.connect(layers["m3"], via3_metal)
    extractor.connect(via3_metal, layers["m4"])
    extractor.extract_netlist()

    units = []
    for polygon in capm.each():
        box = polygon.bbox()
        net = extractor.probe_net(capm, box.center())
        name = net.name if net is not None and net.name else None
        units.append((name, box.center().x * layout.dbu, box.center().y * layout.dbu,
                      box.width() * layout.dbu, box.height() * layout.dbu))
    if not units:
        raise ValueError(f"{path}: no MIM shape")
    return units


def schematic_units(lines):
    """Units per net and size, from the schematic netlist: {net: Counter((w, l))}."""
    units = defaultdict(Counter)
    for line in lines:
        fields = line.split()
        if len(fields) < 4 or fields[3] != MODEL:
            continue
        values = dict(field.lower().split("=", 1) for field in fields[4:])
        if fields[2] != DUMMY_NET:
            raise ValueError(f"bottom plate not on {DUMMY_NET}: {line.strip()}")
        count = int(values.get("m", "1")) * int(values.get("mf", "1"))
        units[fields[1]][round(float(values["w"]), 3), round(float(values["l"]), 3)] += count
    if not units:
        raise ValueError("no MIM unit in the schematic")
    return units


def snap(value):
    return round(value / GRID_SNAP_UM) * GRID_SNAP_UM


def largest_block(places):
    """The largest set of places linked by steps of at most 1.5 of the commonest pitch in x and y."""
    # Rows come in pairs, so the row pitch alternates: take the larger of the common steps.
    def pitch(values):
        counts = Counter(round(b - a, 3) for a, b in zip(values, values[1:]))
        most = max(counts.values(), default=0)
        return max((step for step, count in counts.items() if 3 * count >= most), default=0.0)

    reach_x = 1.5 * pitch(sorted({x for x, _ in places}))
    reach_y = 1.5 * pitch(sorted({y for _, y in places}))
    unvisited = set(places)
    best = set()
    while unvisited:
        block = {unvisited.pop()}
        frontier = list(block)
        while frontier:
            x, y = frontier.pop()
            near = {place for place in unvisited if abs(place[0] - x) <= reach_x and abs(place[1] - y) <= reach_y}
            unvisited -= near
            block |= near
            frontier.extend(near)
        if len(block) > len(best):
            best = block
    return {place: places[place] for place in best}


def check(units, expected):
    """Faults of the drawn array, as lines of text; none for a good array."""
    faults = []
    unnamed = [unit for unit in units if unit[0] is None]
    if unnamed:
        faults.append(f"{len(unnamed)} MIM shapes on unlabelled nets, the first at ({unnamed[0][1]:.2f}, {unnamed[0][2]:.2f})")

    # the grid: the largest block of unit shapes that touch their neighbours' places
    size = Counter((round(w, 3), round(h, 3)) for _, _, _, w, h in units).most_common(1)[0][0]
    grid = largest_block({(snap(x), snap(y)): net for net, x, y, w, h in units
                          if (round(w, 3), round(h, 3)) == size})
    columns = sorted({x for x, _ in grid})
    rows = sorted({y for _, y in grid})
    holes = [(x, y) for x in columns for y in rows if (x, y) not in grid]
    if holes:
        faults.append(f"grid has {len(holes)} empty places, the first at {holes[0]}")
    ring = [(x, y) for (x, y) in grid if x in (columns[0], columns[-1]) or y in (rows[0], rows[-1])]
    open_places = [place for place in ring if grid[place] != DUMMY_NET]
    if len(columns) < 3 or len(rows) < 3:
        faults.append("grid too small for a dummy ring")
    elif open_places:
        faults.append(f"dummy ring open at {len(open_places)} places, the first at {open_places[0]} ({grid[open_places[0]]})")

    # centroids of the nets in the grid, about the centre of its units that are not dummies
    in_grid = defaultdict(list)
    for (x, y), net in grid.items():
        if net not in (DUMMY_NET, None):
            in_grid[net].append((x, y))
    active = [place for places in in_grid.values() for place in places] or list(grid)
    centre = ((min(x for x, _ in active) + max(x for x, _ in active)) / 2,
              (min(y for _, y in active) + max(y for _, y in active)) / 2)
    for net, places in sorted(in_grid.items()):
        dx = sum(x for x, _ in places) / len(places) - centre[0]
        dy = sum(y for _, y in places) / len(places) - centre[1]
        if max(abs(dx), abs(dy)) > CENTRE_TOLERANCE_UM:
            faults.append(f"{net}: centroid {dx:+.3f}, {dy:+.3f} um off the array's centre")
    beside = {net for net, x, y, w, h in units
              if net in in_grid and ((round(w, 3), round(h, 3)) != size or (snap(x), snap(y)) not in grid)}
    for net in sorted(beside):
        faults.append(f"{net}: units both in the grid and beside it")

    # counts and sizes against the schematic
    drawn = defaultdict(Counter)
    for net, x, y, w, h in units:
        if net not in (DUMMY_NET, None):
            drawn[net][round(w, 3), round(h, 3)] += 1
    for net in sorted(set(drawn) | set(expected)):
        if drawn.get(net, Counter()) != expected.get(net, Counter()):
            faults.append(f"{net}: drawn {dict(drawn.get(net, {}))}, schematic {dict(expected.get(net, {}))}")
    return faults


def summary(units):
    """Per net: units, and centroid in um."""
    places = defaultdict(list)
    for net, x, y, w, h in units:
        places[net].append((x, y))
    return {net: (len(points), sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
            for net, points in places.items()}


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    units = read_units(sys.argv[1])
    with open(sys.argv[2]) as handle:
        expected = schematic_units(handle.readlines())
    for net, (count, x, y) in sorted(summary(units).items(), key=lambda item: str(item[0])):
        print(f"{net}: {count} units, centroid ({x:.3f}, {y:.3f}) um")
    faults = check(units, expected)
    print("\n".join(faults) or "array: grid closed, dummy ring closed, centroids on the centre, units as in the schematic")
    sys.exit(1 if faults else 0)
