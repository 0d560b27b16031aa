import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

# the bias core's script sets up the kit's PCells and holds the vias and wires
import dt_bias as bias
from dt_bias import BUILD, ROOT, box, db, place, via, wire

# leaf -> (x, y) of its own origin in the macro, bottom up
# The buffer sits under the ring's osc port, which is inside the ring: osc drops to it on Metal4
# through a column free of the ring's trunks. The PTAT generator sits left of the trim mirror,
# above the trim's port labels, so that the trim's runs to the channel pass under it.
PLACEMENT = {
    "dt_buf": (82.7, 1.7),
    "dt_ring": (23.7, 22.83),
    "dt_trim": (116.7, 112.96),
    "dt_ptat": (23.7, 212.96),
    "dt_vthref": (23.7, 320.58),
}

# macro pins, at the outline's bottom edge in this order from the left
PINS = ["vdd", "vss", "pd", "clk", "d0", "d1", "d2", "d3", "d4", "d5"]
# inter-leaf nets with no pin, their columns nearest the leaves
INNER = ["vbp_vth", "vbp_ptat", "vbn_ptat", "idrv"]

CHANNEL_RIGHT = 17.2
COLUMN_PITCH = 0.8
# the bias lines' columns stand further apart: at the pins' pitch vbp_vth and vbp_ptat coupled
# more than either took to ground
INNER_PITCH = 2.0
PIN_DEPTH = 0.6
# the Metal4 drop from the ring's osc lane, clear of the ring's Metal4 and Metal5 at this x
OSC_DROP = "osc"

EXTRA_LAYERS = {"Metal4.pin": (50, 2), "Metal4.text": (50, 25), "prBoundary": (189, 0)}


def read_leaves(drawing):
    # every leaf's GDS into the one layout; the PCell variants that two scripts named alike are kept
    # apart by renaming
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
    leaves = {}
    for name in PLACEMENT:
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


def draw_top(drawing, leaves):
    top = drawing.layout.create_cell("drytick")
    ports = {}
    for name, cell in leaves.items():
        x, y = PLACEMENT[name]
        place(top, cell, x, y)
        for net, (lx, ly) in port_labels(drawing, cell).items():
            ports.setdefault(net, []).append((name, lx + x, ly + y))

    # the trim's vbn_ptat has no device and only a Metal1 pad: lift it to the lanes' Metal3
    trim_x, trim_y = PLACEMENT["dt_trim"]
    for net, points in ports.items():
        for leaf, x, y in points:
            if leaf == "dt_trim" and net == "vbn_ptat":
                via(top, drawing, x, y, "Metal1", "Metal3")

    # osc: down from the ring's lane on Metal4, across to the buffer's label on Metal3
    (ring_osc,) = [(x, y) for leaf, x, y in ports.pop(OSC_DROP) if leaf == "dt_ring"]
    (buf_osc,) = [(x, y) for leaf, x, y in port_labels_at(drawing, leaves, "dt_buf", OSC_DROP)]
    via(top, drawing, ring_osc[0], ring_osc[1], "Metal3", "Metal4")
    via(top, drawing, ring_osc[0], buf_osc[1], "Metal3", "Metal4")
    wire(top, drawing, "Metal4", ring_osc[0], ring_osc[1], ring_osc[0], buf_osc[1])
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
    return top, outline, runs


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


def port_labels_at(drawing, leaves, leaf, net):
    x, y = PLACEMENT[leaf]
    label_x, label_y = port_labels(drawing, leaves[leaf])[net]
    return [(leaf, label_x + x, label_y + y)]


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
    top, outline, runs = draw_top(drawing, leaves)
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
