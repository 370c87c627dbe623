# ------------------------------------------------------------------
# test_layout.py
# Common centroid of the drawn input pair
# ------------------------------------------------------------------

from collections import defaultdict
from pathlib import Path

import klayout.db as db

GDS = Path(__file__).resolve().parent.parent / "build" / "gds" / "thrum_core.gds"
PAIR_LENGTH = 0.75
TOLERANCE = 0.05

# ------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------

WIRES = [(66, 20), (67, 20), (68, 20), (69, 20), (70, 20)]
CUTS = [(66, 44), (67, 44), (68, 44), (69, 44)]
TEXTS = [(68, 5), (69, 5), (70, 5)]
NWELL, DIFF, POLY, LVTN = (64, 20), (65, 20), (66, 20), (125, 44)


def pair_gates():
    """Gates of the pair's length in low-threshold PMOS, each with the name of its net."""
    assert GDS.is_file(), f"{GDS} is missing: run make layout first"
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(number):
        return extractor.make_layer(layout.layer(*number))

    wires = [layer(number) for number in WIRES]
    for lower, cut, upper in zip(wires, [layer(number) for number in CUTS], wires[1:]):
        extractor.connect(lower)
        extractor.connect(cut)
        extractor.connect(lower, cut)
        extractor.connect(cut, upper)
    extractor.connect(wires[-1])
    for text, wire in zip(TEXTS, wires[2:]):
        extractor.connect(wire, extractor.make_text_layer(layout.layer(*text)))
    extractor.extract_netlist()

    region = {number: db.Region(top.begin_shapes_rec(layout.layer(*number))) for number in (NWELL, DIFF, POLY, LVTN)}
    gates = region[POLY] & region[DIFF] & region[LVTN] & region[NWELL]
    found = []
    for gate in gates.each_merged():
        box = gate.bbox().to_dtype(layout.dbu)
        if abs(box.width() - PAIR_LENGTH) > 1e-3:
            continue
        net = extractor.probe_net(wires[0], box.center())
        found.append((box, net.expanded_name() if net else ""))
    return found


def centroid(boxes):
    area = sum(box.area() for box in boxes)
    return (sum(box.center().x * box.area() for box in boxes) / area,
            sum(box.center().y * box.area() for box in boxes) / area)


def test_pair_shares_one_centroid_between_end_dummies():
    gates = pair_gates()
    by_net = defaultdict(list)
    for box, net in gates:
        by_net[net].append(box)
    assert by_net["inp"] and by_net["inn"], f"no pair gates on inp and inn among {sorted(by_net)}"
    assert len(by_net["inp"]) == len(by_net["inn"]), \
        f"{len(by_net['inp'])} gates on inp against {len(by_net['inn'])} on inn"

    inp, inn = centroid(by_net["inp"]), centroid(by_net["inn"])
    distance = ((inp[0] - inn[0]) ** 2 + (inp[1] - inn[1]) ** 2) ** 0.5
    assert distance <= TOLERANCE, (f"inp and inn gates do not share one centroid: inp at ({inp[0]:.3f}, {inp[1]:.3f}), "
                                   f"inn at ({inn[0]:.3f}, {inn[1]:.3f}), {distance:.3f} um apart")

    rows = defaultdict(list)
    for box, net in gates:
        rows[round(box.center().y, 1)].append((box.center().x, net))
    for y, row in sorted(rows.items()):
        row.sort()
        if any(net in ("inp", "inn") for _, net in row):
            for x, net in (row[0], row[-1]):
                assert net not in ("inp", "inn"), f"the pair's row at y = {y} ends in a gate on {net} at x = {x:.3f}, not a dummy"
