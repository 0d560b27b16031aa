import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

# the bias core's script sets up the kit's PCells and holds the parts, vias and wires
import dt_bias as bias
from dt_bias import BUILD, BUS_PITCH, DEVICE_GAP, ROOT, ROW_MARGIN, TRUNK_PITCH, Part, box, db, place, via, wire

# one stage, drawn once and placed five times
# the ramp path in the order of its stack, so that a, b and c stay short; the MIM in a row above
STAGE_PLACEMENT = {
    "XMS": (0, 1), "XMP": (0, 2), "XMW": (0, 3), "XMT": (0, 4),
    "XMIS": (0, 5), "XMIP": (0, 6), "XMU": (0, 7), "XMLS": (0, 8), "XML": (0, 9),
    "XMR": (1, 1), "XMN": (1, 2), "XMNC": (1, 3), "XME": (1, 4), "XMIN": (1, 5),
    "XC": (2, 1),
}

# stage ports on the stage's left and right edges, each a column down to its bottom
# outputs at the right and inputs at the left, so that a stage's outputs meet the next stage's
# inputs across the gap between them
STAGE_LEFT = ["vdd", "vss", "pd", "idrv", "vbl", "r", "xin", "din"]
STAGE_RIGHT = ["dout", "xout"]

# the ring's own devices, under the stages: rows 0 (NMOS) and 1 (PMOS), row 2 the stages
# A placed "near" names the stage whose outputs the device takes: it goes under the gap after that
# stage, so that clamps and NOR inputs on x and d stay short. "r0" puts a device under stage 0's
# ramp port. Devices of dt_ring outside the stage that are not named here go at the end of the
# row of their kind.
RING_PLACEMENT = {
    "XMK5": (0, 1, "r0"), "XMQR": (0, 2, "r0"), "XMPDN": (0, 3, "r0"),
    "XMQN0": (0, 4, 0),
    "XMK1": (0, 5, 1), "XMQN1": (0, 6, 1),
    "XMQN2": (0, 7, 2),
    "XMK3": (0, 8, 3), "XMQN3": (0, 9, 3),
    "XMQN4": (0, 10, 4),
    "Xload.XLN": (0, 11, 4), "Xload.XLM": (0, 12, 4),
    "XMPDP": (1, 1, "r0"),
    "XMK0": (1, 2, 0), "XMQ0": (1, 3, 0),
    "XMK2": (1, 4, 1), "XMQ1": (1, 5, 1),
    "XMQ2": (1, 6, 2),
    "XMK4": (1, 7, 3), "XMQ3": (1, 8, 3),
    "XMQ4": (1, 9, 4),
    "Xload.XLV": (1, 10, 4), "Xload.XLP1": (1, 11, 4), "Xload.XLP2": (1, 12, 4),
    "Xload.XLS": (1, 13, 4), "Xload.XLD": (1, 14, 4),
}
STAGES = 5
STAGE_ROW = 2
STAGE_GAP = 2.0

BUF_PLACEMENT = {
    "XN1a": (0, 1), "XN1b": (0, 2), "XN2": (0, 3), "XN3": (0, 4),
    "XP1a": (1, 1), "XP1b": (1, 2), "XP2": (1, 3), "XP3": (1, 4),
}


def read_subckts(cell):
    # every subcircuit of cells/CELL.spice: name -> (ports, {device: model, nets, params})
    lines = []
    for raw in open(os.path.join(ROOT, "cells", cell + ".spice")):
        raw = raw.split("$")[0].rstrip()
        if not raw or raw.startswith("*"):
            continue
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            subckts[current] = (words[2:], {})
        elif head.startswith(".ends"):
            current = None
        elif current is not None and head.startswith("x"):
            nets = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=") for w in words[1:] if "=" in w)
            subckts[current][1][words[0]] = {"model": nets[-1], "nets": nets[:-1], "params": params}
    return subckts


def flat_devices(subckts, cell, keep):
    # the cell's devices with instances of other subcircuits drawn flat, as instance.device,
    # except instances of the subcircuits in keep, which are returned apart
    devices, kept = {}, {}
    ports, inner = subckts[cell]
    for name, device in inner.items():
        model = device["model"]
        if model in keep:
            kept[name] = device
        elif model in subckts:
            nets = dict(zip(subckts[model][0], device["nets"]))
            for inner_name, inner_device in subckts[model][1].items():
                devices[f"{name}.{inner_name}"] = dict(
                    inner_device, nets=[nets.get(n, f"{name}_{n}") for n in inner_device["nets"]])
        else:
            devices[name] = device
    return devices, kept


def make_part(drawing, cell_name, name, device):
    label = f"{cell_name}_{name.replace('.', '_')}"
    if "_lv_" in device["model"]:
        return bias.mos_part(drawing, label, device)
    if device["model"] == "cap_cmim":
        return bias.cap_part(drawing, label, device)
    raise SystemExit(f"{cell_name}: {name} is a {device['model']}, which this script does not draw")


def is_mos(device):
    return isinstance(device, dict) and "_lv_" in device["model"]


def draw_block(drawing, cell_name, devices, placement, ports, labels=True, expose=None, floor=0.0):
    # Rows of parts with a channel of Metal3 lanes under each row and Metal4 trunks inside, as the
    # bias core's leaves are drawn. devices maps a name to a device or to a Part already drawn
    # (a stage). A placement (row, slot, x) puts the part no further left than x. With expose, the
    # named ports end in Metal2 columns down to the block's bottom edge, left or right of the
    # rows, and the block is returned as a Part with those columns as its terminals.
    missing = set(devices) - set(placement)
    if missing:
        raise SystemExit(f"{cell_name}: no place for {sorted(missing)}")
    top = drawing.layout.create_cell(cell_name)
    gap = DEVICE_GAP
    parts = {name: device if isinstance(device, Part) else make_part(drawing, cell_name, name, device)
             for name, device in devices.items()}

    rows = {}
    for name, (row, slot, *_) in placement.items():
        rows.setdefault(row, []).append((slot, name))
    for row in rows:
        rows[row].sort()
    pmos_rows = {row for row in rows if any(is_mos(devices[n]) and "pmos" in devices[n]["model"] for _, n in rows[row])}
    mos_rows = {row for row in rows if any(is_mos(devices[n]) for _, n in rows[row])}

    # x of every part, row by row
    xs, row_right = {}, {}
    for row, members in rows.items():
        x = 0.0
        for _, name in members:
            entry = placement[name]
            if len(entry) > 2:
                x = max(x, entry[2])
            xs[name] = x
            x += parts[name].footprint.width() + gap
        row_right[row] = x
    for row in mos_rows:
        name = f"tap_{row}"
        parts[name] = bias.tap_part(drawing, f"{cell_name}_{name}", row in pmos_rows, row_right[row] + 1.5 - gap)
        rows[row].append((None, name))

    # channel heights: a lower half for the row below (up terminals), an upper half for the row above
    order = sorted(rows)
    up_nets = {row: sorted({t[0] for _, n in rows[row] for t in parts[n].terminals if t[3] == "up"}) for row in order}
    down_nets = {row: sorted({t[0] for _, n in rows[row] for t in parts[n].terminals if t[3] == "down"}) for row in order}
    channels = [[], *([up_nets[r] for r in order])]
    uppers = [*([down_nets[r] for r in order]), []]
    channel_height = [(len(a) + len(b)) * BUS_PITCH + 2 * ROW_MARGIN for a, b in zip(channels, uppers)]
    channel_height[0] = max(channel_height[0], floor)

    # rows
    y = 0.0
    placed, row_top, row_bottom = {}, {}, {}
    for index, row in enumerate(order):
        members = [n for slot, n in rows[row] if slot is not None]
        height = max(parts[n].footprint.height() for n in members)
        y += channel_height[index]
        row_bottom[row] = y
        if row in mos_rows:
            strip = parts[f"tap_{row}"]
            origin = db.DVector(-1.5 - strip.footprint.left, y + height + 0.5 - strip.footprint.bottom)
            place(top, strip.cell, origin.x, origin.y)
            placed[f"tap_{row}"] = origin
        for name in members:
            part = parts[name]
            origin = db.DVector(xs[name] - part.footprint.left, y - part.footprint.bottom)
            place(top, part.cell, origin.x, origin.y)
            placed[name] = origin
        if row in mos_rows:
            height += 0.5 + parts[f"tap_{row}"].footprint.height()
        row_top[row] = y + height
        if row in pmos_rows:
            box(top, drawing, "NWell", -1.8, y - 0.3, row_right[row] - gap + 0.6, y + height + 0.1)
        y += height
    right = max(row_right.values())

    # lanes: channel i lies under row i, its lower lanes for the row below, its upper lanes for row i
    lanes = []
    for index in range(len(order) + 1):
        below = order[index - 1] if index > 0 else None
        above = order[index] if index < len(order) else None
        bottom = row_top[below] if below is not None else row_bottom[above] - channel_height[index]
        lane = bottom + ROW_MARGIN
        for net in up_nets.get(below, []):
            lanes.append((net, lane, below, "up"))
            lane += BUS_PITCH
        lane = bottom + channel_height[index] - ROW_MARGIN
        for net in reversed(down_nets.get(above, [])):
            lanes.append((net, lane, above, "down"))
            lane -= BUS_PITCH

    stubs = []
    for net, lane, row, side in lanes:
        points = []
        for _, name in rows[row]:
            origin = placed[name]
            for tnet, tx, ty, tside in parts[name].terminals:
                if tnet == net and tside == side:
                    points.append((tx + origin.x, ty + origin.y))
        stubs.append((net, lane, points))

    # trunks inside, away from the MIMs' via stacks
    trunk_nets = sorted({net for net, *_ in lanes if sum(1 for n, *_ in lanes if n == net) > 1})
    stacks = [placed[name].x + x for name in placed if isinstance(devices.get(name), dict)
              and devices[name]["model"] == "cap_cmim" for _, x, _, _ in parts[name].terminals]
    trunk_x = bias.inner_trunks(trunk_nets, stubs, right, stacks)

    buses = {}
    for net, lane, points in stubs:
        for x, ty in points:
            wire(top, drawing, "Metal2", x, ty, x, lane)
            via(top, drawing, x, lane, "Metal2", "Metal3")
        low, high = min(x for x, _ in points), max(x for x, _ in points)
        if net in trunk_x:
            low, high = min(low, trunk_x[net]), max(high, trunk_x[net])
            via(top, drawing, trunk_x[net], lane, "Metal3", "Metal4")
        buses.setdefault(net, []).append((lane, low, high))
    for net, x in trunk_x.items():
        lanes_of_net = [lane for lane, *_ in buses[net]]
        wire(top, drawing, "Metal4", x, min(lanes_of_net), x, max(lanes_of_net))

    # port columns: the port's lowest lane out to a column, the column down to the bottom edge
    terminals = []
    if expose:
        columns = {net: -2.0 - TRUNK_PITCH * k for k, net in enumerate(expose["left"])}
        columns.update({net: right + 1.0 + TRUNK_PITCH * k for k, net in enumerate(expose["right"])})
        for net, x in columns.items():
            if net not in buses:
                raise SystemExit(f"{cell_name}: port {net} has no wire")
            lane, low, high = min(buses[net])
            buses[net] = [(lane, min(low, x), max(high, x))] + [b for b in buses[net] if b[0] != lane]
            via(top, drawing, x, lane, "Metal2", "Metal3")
            wire(top, drawing, "Metal2", x, lane, x, 0.0)
            terminals.append((net, x, 0.0, "down"))

    # port labels on Metal1, at the left end of each port's lowest bus
    # Labels on lanes closer than a via's pitch take turns between two columns.
    if labels:
        left = -2.0
        wired = sorted((min(buses[net])[0], net) for net in ports if net in buses)
        column, previous = {}, None
        for lane, net in wired:
            column[net] = 1 - column[previous[1]] if previous and lane - previous[0] < 1.0 else 0
            previous = (lane, net)
        for net in ports:
            if net not in buses:
                raise SystemExit(f"{cell_name}: port {net} has no wire")
            lane, low, high = min(buses[net])
            x = left - TRUNK_PITCH * column[net]
            buses[net] = [(lane, x, high)] + [b for b in buses[net] if b[0] != lane]
            via(top, drawing, x, lane, "Metal1", "Metal3")
            box(top, drawing, "Metal1", x - 0.25, lane - 0.2, x + 0.25, lane + 0.2)
            top.shapes(drawing.layers["Metal1.text"]).insert(db.DText(net, db.DTrans(db.DVector(x, lane))))

    for net, spans in buses.items():
        for lane, low, high in spans:
            wire(top, drawing, "Metal3", low, lane, high, lane)

    extent = top.dbbox()
    footprint = db.DBox(extent.left, 0.0, extent.right, extent.top)
    return top, Part(top, footprint, terminals), placed, row_bottom


def draw_ring(drawing, subckts):
    ring_ports = subckts["dt_ring"][0]
    stage_ports, stage_devices = subckts["dt_ring_stage"]
    devices, stages = flat_devices(subckts, "dt_ring", keep={"dt_ring_stage"})
    if len(stages) != STAGES:
        raise SystemExit(f"dt_ring: {len(stages)} stages, the drawing places {STAGES}")

    # the stage, once
    stage_cell, stage, stage_placed, stage_rows = draw_block(
        drawing, "dt_ring_stage", stage_devices, STAGE_PLACEMENT, stage_ports, labels=False,
        expose={"left": STAGE_LEFT, "right": STAGE_RIGHT})

    # the drive diode in a block of its own, its row level with the stages' sources
    # Its channel is as tall as the stage's, so XMD lies in one row with the five XMS, in their
    # orientation. It sits at the row's left end, not among the stages: the ring keeps its stages
    # in order and the schematic's hierarchy as it is.
    diode = {"XMD": devices.pop("XMD")}
    _, diode_part, diode_placed, _ = draw_block(
        drawing, "dt_ring_drive", diode, {"XMD": (0, 1)}, ["idrv", "vdd"], labels=False,
        expose={"left": [], "right": ["vdd", "idrv"]}, floor=stage_rows[0])
    if abs(diode_placed["XMD"].y - stage_placed["XMS"].y) > 1e-6:
        raise SystemExit(f"dt_ring: XMD at y {diode_placed['XMD'].y:.3f}, the stages' XMS at {stage_placed['XMS'].y:.3f}")

    # stage k's parts with the ring's nets
    parts = {"XMD": Part(diode_part.cell, diode_part.footprint, diode_part.terminals)}
    placement = {"XMD": (STAGE_ROW, 0)}
    pitch = stage.footprint.width() + STAGE_GAP
    first = diode_part.footprint.width() + STAGE_GAP
    stage_x = {}
    for index, (name, instance) in enumerate(sorted(stages.items())):
        nets = dict(zip(stage_ports, instance["nets"]))
        parts[name] = Part(stage_cell, stage.footprint, [(nets[n], x, y, side) for n, x, y, side in stage.terminals])
        stage_x[index] = first + index * pitch
        placement[name] = (STAGE_ROW, index + 1, stage_x[index])

    # the ring's own devices under the stages
    ramp0 = stage_x[0] - stage.footprint.left + dict((n, x) for n, x, _, _ in stage.terminals)["r"]
    ends = {kind: max([slot for name, (row, slot, *_) in RING_PLACEMENT.items() if row == kind_row] + [0])
            for kind, kind_row in (("nmos", 0), ("pmos", 1))}
    for name, device in devices.items():
        entry = RING_PLACEMENT.get(name)
        if entry is None:
            kind = "pmos" if "pmos" in device["model"] else "nmos"
            ends[kind] += 1
            entry = (0 if kind == "nmos" else 1, ends[kind], None)
        row, slot, near = entry
        if near == "r0":
            x = ramp0 - 1.0
        elif near is None:
            x = 0.0
        else:
            # under the gap after stage `near`, where its outputs meet the next stage's inputs
            x = stage_x[near] + stage.footprint.width() - 4.0
        placement[name] = (row, slot, x)
        parts[name] = device
    cell, *_ = draw_block(drawing, "dt_ring", parts, placement, ring_ports)
    return cell


def draw_buf(drawing, subckts):
    ports, devices = subckts["dt_buf"]
    cell, *_ = draw_block(drawing, "dt_buf", devices, BUF_PLACEMENT, ports)
    return cell


def main():
    os.makedirs(BUILD, exist_ok=True)
    drawing = bias.Drawing()
    ring = draw_ring(drawing, read_subckts("dt_ring"))
    buf = draw_buf(drawing, read_subckts("dt_buf"))
    for cell in (ring, buf):
        bias.write(drawing, cell, os.path.join(BUILD, cell.name + ".gds"))
        extent = cell.dbbox()
        print(f"{cell.name}: {extent.width():.1f} x {extent.height():.1f} um = {extent.width() * extent.height():.0f} um2")


if __name__ == "__main__":
    main()
