import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

# the bias core's script sets up the kit's PCells and holds the vias and wires
import dt_bias as bias
from dt_bias import BUILD, box, db, place, via, wire

# leaves bottom up: the buffer, the ring, the PTAT generator beside the trim mirror, the threshold
# reference
# The buffer sits under the ring's osc port, which is inside the ring: osc drops to it on Metal5,
# since the ring's Metal4 trunks run close beside the port.
# The PTAT generator sits left of the trim mirror, above the trim's port labels, so that the trim's
# runs to the channel pass under it.
LEAVES = ["dt_buf", "dt_ring", "dt_trim", "dt_ptat", "dt_vthref"]
LEAF_LEFT = 23.7
ROW_GAP = 4.0
SIDE_GAP = 3.3
# the buffer's osc label this far right of the ring's
BUF_SHIFT = 1.65
# the PTAT generator's bottom edge this far above the trim's highest label
LABEL_CLEARANCE = 8.0
# the ring's own Metal5, and its Metal4 at the drop's via, keep this far from the osc drop
DROP_CLEARANCE = 0.75

# macro pins, at the outline's bottom edge in this order from the left
PINS = ["vdd", "vss", "pd", "clk", "d0", "d1", "d2", "d3", "d4", "d5"]
# inter-leaf nets with no pin, their columns nearest the leaves
INNER = ["vbp_vth", "vbp_ptat", "vbn_ptat", "idrv"]

CHANNEL_RIGHT = LEAF_LEFT - 6.5
COLUMN_PITCH = 0.8
# the bias lines' columns stand further apart: at the pins' pitch vbp_vth and vbp_ptat coupled
# more than either took to ground
INNER_PITCH = 2.0
PIN_DEPTH = 0.6

EXTRA_LAYERS = {"Metal4.pin": (50, 2), "Metal4.text": (50, 25), "prBoundary": (189, 0)}


def read_leaves(drawing):
    # every leaf's GDS into the one layout; the PCell variants that two scripts named alike are kept
    # apart by renaming
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
    leaves = {}
    for name in LEAVES:
        drawing.layout.read(os.path.join(BUILD, name + ".gds"), options)
        leaves[name] = drawing.layout.cell(name)
        if leaves[name] is None:
            raise SystemExit(f"{name}.gds holds no cell {name}")
    return leaves


def port_labels(drawing, cell):
    labels = {}
    for shape in cell.shapes(drawing.layers["Metal1.text"]).each():
        text = shape.dtext
        labels[text.string] = (text.x, text.y)
    return labels


def floorplan(drawing, leaves):
    # each leaf's origin in the macro, from the leaves' extents and labels as drawn
    extent = {name: cell.dbbox() for name, cell in leaves.items()}
    labels = {name: port_labels(drawing, cell) for name, cell in leaves.items()}
    origin = {}

    def bottom_at(name, y):
        return y - extent[name].bottom

    def top_of(name):
        return origin[name][1] + extent[name].top

    ring_osc = LEAF_LEFT + labels["dt_ring"]["osc"][0]
    origin["dt_buf"] = (ring_osc + BUF_SHIFT - labels["dt_buf"]["osc"][0], bottom_at("dt_buf", 3.0))
    origin["dt_ring"] = (LEAF_LEFT, bottom_at("dt_ring", top_of("dt_buf") + ROW_GAP))
    trim_y = bottom_at("dt_trim", top_of("dt_ring") + ROW_GAP)
    highest = trim_y + max(y for _, y in labels["dt_trim"].values())
    origin["dt_ptat"] = (LEAF_LEFT, bottom_at("dt_ptat", highest + LABEL_CLEARANCE))
    origin["dt_trim"] = (LEAF_LEFT + extent["dt_ptat"].right + SIDE_GAP - extent["dt_trim"].left, trim_y)
    origin["dt_vthref"] = (LEAF_LEFT, bottom_at("dt_vthref", max(top_of("dt_trim"), top_of("dt_ptat")) + ROW_GAP))

    # on the kit's 5 nm grid
    origin = {name: tuple(round(v / 0.005) * 0.005 for v in xy) for name, xy in origin.items()}
    placed = {name: extent[name].moved(db.DVector(*origin[name])) for name in LEAVES}
    for first in LEAVES:
        for second in LEAVES[LEAVES.index(first) + 1:]:
            if placed[first].overlaps(placed[second]):
                raise SystemExit(f"drytick: {first} and {second} overlap")
    return origin


def clear_drop(drawing, ring, x, y):
    # the osc drop crosses the ring from its label down: no Metal5 of the ring may lie near it,
    # nor Metal4 at the via under the label
    near = db.DBox(x - DROP_CLEARANCE, ring.dbbox().bottom - 1.0, x + DROP_CLEARANCE, y + DROP_CLEARANCE)
    at_via = db.DBox(x - DROP_CLEARANCE, y - DROP_CLEARANCE, x + DROP_CLEARANCE, y + DROP_CLEARANCE)
    for layer, corridor in (("Metal5", near), ("Metal4", at_via)):
        metal = db.Region(ring.begin_shapes_rec(drawing.layers[layer]))
        if not (metal & db.Region(corridor.to_itype(drawing.layout.dbu))).is_empty():
            raise SystemExit(f"drytick: the ring's {layer} is in the way of the osc drop")


def draw_top(drawing, leaves):
    top = drawing.layout.create_cell("drytick")
    placement = floorplan(drawing, leaves)
    ports = {}
    for name, cell in leaves.items():
        x, y = placement[name]
        place(top, cell, x, y)
        for net, (lx, ly) in port_labels(drawing, cell).items():
            ports.setdefault(net, []).append((name, lx + x, ly + y))

    # the trim's vbn_ptat has no device and only a Metal1 pad: lift it to the lanes' Metal3
    for net, points in ports.items():
        for leaf, x, y in points:
            if leaf == "dt_trim" and net == "vbn_ptat":
                via(top, drawing, x, y, "Metal1", "Metal3")

    # osc: down from the ring's lane on Metal5, across to the buffer's label on Metal3
    osc = {leaf: (x, y) for leaf, x, y in ports.pop("osc")}
    ring_osc, buf_osc = osc["dt_ring"], osc["dt_buf"]
    ring_x, ring_y = placement["dt_ring"]
    clear_drop(drawing, leaves["dt_ring"], ring_osc[0] - ring_x, ring_osc[1] - ring_y)
    via(top, drawing, ring_osc[0], ring_osc[1], "Metal3", "Metal5")
    via(top, drawing, ring_osc[0], buf_osc[1], "Metal3", "Metal5")
    wire(top, drawing, "Metal5", ring_osc[0], ring_osc[1], ring_osc[0], buf_osc[1])
    wire(top, drawing, "Metal3", ring_osc[0], buf_osc[1], buf_osc[0], buf_osc[1])

    # channel left of the leaves: one Metal4 column a net, Metal3 runs from each label
    runs = {}
    columns = {net: CHANNEL_RIGHT - INNER_PITCH * k for k, net in enumerate(INNER)}
    first_pin = CHANNEL_RIGHT - INNER_PITCH * len(INNER)
    columns.update({net: first_pin - COLUMN_PITCH * k for k, net in enumerate(PINS)})
    unknown = set(ports) - set(columns)
    if unknown:
        raise SystemExit(f"drytick: no column for {sorted(unknown)}")
    for net, x in columns.items():
        points = ports.get(net, [])
        if net in PINS and not points:
            raise SystemExit(f"drytick: pin {net} reaches no leaf")
        if net in INNER and len(points) < 2:
            raise SystemExit(f"drytick: {net} reaches {len(points)} leaf")
        for _, label_x, label_y in points:
            wire(top, drawing, "Metal3", x, label_y, label_x, label_y)
            via(top, drawing, x, label_y, "Metal3", "Metal4")
        ys = [y for _, _, y in points]
        low = bias.WIRE / 2 if net in PINS else min(ys)
        wire(top, drawing, "Metal4", x, low, x, max(ys))
        runs[net] = run_lengths(points, x, low)
    runs["osc"] = {"um": abs(ring_osc[1] - buf_osc[1]) + abs(buf_osc[0] - ring_osc[0]), "ring_um": 0.0}

    # pins: the column's foot at the bottom edge, drawn and labelled on Metal4
    for net in PINS:
        x = columns[net]
        box(top, drawing, "Metal4.pin", x - bias.WIRE / 2, 0.0, x + bias.WIRE / 2, PIN_DEPTH)
        top.shapes(drawing.layers["Metal4.text"]).insert(db.DText(net, db.DTrans(db.DVector(x, PIN_DEPTH / 2))))

    extent = top.dbbox()
    outline = db.DBox(0.0, 0.0, extent.right + 2.0, extent.top + 2.0)
    if min(columns.values()) < 1.99:
        raise SystemExit("drytick: the channel's last column is past the outline's left edge")
    box(top, drawing, "prBoundary", outline.left, outline.bottom, outline.right, outline.top)
    return top, outline, runs, placement


def run_lengths(points, column, low):
    # a net's drawn length, and the part of it that only the ring's connection needs: the ring's
    # own run and the column from the ring's run to the next leaf's, when the ring is at its end
    ys = sorted(y for _, _, y in points)
    total = sum(abs(x - column) for _, x, _ in points) + ys[-1] - min(ys[0], low)
    ring = [(x, y) for leaf, x, y in points if leaf == "dt_ring"]
    others = [y for leaf, _, y in points if leaf != "dt_ring"]
    ring_part = 0.0
    if ring and others:
        x, y = ring[0]
        if y <= min(others) or y >= max(others):
            ring_part = abs(x - column) + min(abs(y - other) for other in others)
    return {"um": round(total, 2), "ring_um": round(ring_part, 2)}


def picture(path):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(os.path.join(BUILD, "drytick.gds"), True)
    view.max_hier()
    # the outline hollow, so that it does not veil the leaves
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current().dup()
        if properties.source_layer == EXTRA_LAYERS["prBoundary"][0]:
            properties.dither_pattern = 1
            view.set_layer_properties(layers, properties)
        layers.next()
    view.zoom_fit()
    view.save_image(path, 640, 900)


def main():
    os.makedirs(BUILD, exist_ok=True)
    drawing = bias.Drawing()
    for name, spec in EXTRA_LAYERS.items():
        drawing.layers[name] = drawing.layout.layer(*spec)
    leaves = read_leaves(drawing)
    top, outline, runs, _ = draw_top(drawing, leaves)
    bias.write(drawing, top, os.path.join(BUILD, "drytick.gds"))
    with open(os.path.join(BUILD, "drytick_runs.json"), "w") as out:
        json.dump(runs, out, indent=1)
    for name, cell in leaves.items():
        extent = cell.dbbox()
        print(f"{name}: {extent.width():.1f} x {extent.height():.1f} um = {extent.width() * extent.height():.0f} um2")
    print(f"drytick: {outline.width():.1f} x {outline.height():.1f} um = {outline.width() * outline.height():.0f} um2")
    if len(sys.argv) == 3 and sys.argv[1] == "--png":
        picture(sys.argv[2])


if __name__ == "__main__":
    main()
