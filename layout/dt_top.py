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
    "dt_buf": (59.0, 1.7),
    "dt_ring": (0.0, 22.83),
    "dt_trim": (93.0, 112.96),
    "dt_ptat": (0.0, 212.96),
    "dt_vthref": (0.0, 320.58),
}

# macro pins, at the outline's bottom edge in this order from the left
PINS = ["vdd", "vss", "pd", "clk", "d0", "d1", "d2", "d3", "d4", "d5"]
# inter-leaf nets with no pin, their columns nearest the leaves
INNER = ["vbp_vth", "vbp_ptat", "vbn_ptat", "idrv"]

CHANNEL_RIGHT = -6.5
COLUMN_PITCH = 0.8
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
    columns = {net: CHANNEL_RIGHT - COLUMN_PITCH * k for k, net in enumerate(INNER + PINS)}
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

    # pins: the column's foot at the bottom edge, drawn and labelled on Metal4
    for net in PINS:
        x = columns[net]
        box(top, drawing, "Metal4.pin", x - bias.WIRE / 2, 0.0, x + bias.WIRE / 2, PIN_DEPTH)
        top.shapes(drawing.layers["Metal4.text"]).insert(db.DText(net, db.DTrans(db.DVector(x, PIN_DEPTH / 2))))

    extent = top.dbbox()
    outline = db.DBox(min(columns.values()) - 2.0, 0.0, extent.right + 2.0, extent.top + 2.0)
    box(top, drawing, "prBoundary", outline.left, outline.bottom, outline.right, outline.top)
    return top, outline, columns


def port_labels_at(drawing, leaves, leaf, net):
    x, y = PLACEMENT[leaf]
    label_x, label_y = port_labels(drawing, leaves[leaf])[net]
    return [(leaf, label_x + x, label_y + y)]


def picture(path):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(os.path.join(BUILD, "drytick.gds"), True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 900, 1100)


def main():
    os.makedirs(BUILD, exist_ok=True)
    drawing = bias.Drawing()
    for name, spec in EXTRA_LAYERS.items():
        drawing.layers[name] = drawing.layout.layer(*spec)
    leaves = read_leaves(drawing)
    top, outline, _ = draw_top(drawing, leaves)
    bias.write(drawing, top, os.path.join(BUILD, "drytick.gds"))
    for name, cell in leaves.items():
        extent = cell.dbbox()
        print(f"{name}: {extent.width():.1f} x {extent.height():.1f} um = {extent.width() * extent.height():.0f} um2")
    print(f"drytick: {outline.width():.1f} x {outline.height():.1f} um = {outline.width() * outline.height():.0f} um2")
    if len(sys.argv) == 3 and sys.argv[1] == "--png":
        picture(sys.argv[2])


if __name__ == "__main__":
    main()
