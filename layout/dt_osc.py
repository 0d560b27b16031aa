import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

# the bias core's script sets up the kit's PCells and holds the parts, vias and wires
import dt_bias as bias
from dt_bias import BUILD, BUS_PITCH, DEVICE_GAP, ROOT, ROW_MARGIN, TRUNK_PITCH, Part, box, db, place, via, wire

# one stage, drawn once and placed five times
# The MIM lies under the NMOS row, and the PMOS row is drawn mirrored, so that both rows' drains
# face one channel: r, dout and xout each take one short lane there, and r reaches the MIM across
# the NMOS row alone. Every femtofarad on r, dout and xout slows the ring (20% with the first
# channel-per-row drawing at typ). XMIN and XMIS sit where the sense node's lanes come out
# shortest.
STAGE_PLACEMENT = {
    "XC": (0, 1, 0.0),
    "XMN": (1, 1), "XMNC": (1, 2), "XMR": (1, 3, 12.6), "XME": (1, 4, 15.2), "XMIN": (1, 5, 26.4),
    "XMS": (2, 1), "XMP": (2, 2), "XMW": (2, 3), "XMT": (2, 4),
    "XMU": (2, 5), "XMLS": (2, 6), "XMIS": (2, 7), "XML": (2, 8), "XMIP": (2, 9),
}
STAGE_MIRRORED = {2}
# the output inverter turned over on its own, so that both its gates meet dout's other terminals
# in the drains' channel and the sense node takes a single lane
STAGE_FLIPPED = {"XMIN", "XMIP"}

# stage ports on the stage's left and right edges, each a column up to its top edge
# outputs at the right and inputs at the left, so that a stage's outputs meet the next stage's
# inputs across the gap between them
STAGE_LEFT = ["vdd", "vss", "pd", "idrv", "vbl", "r", "xin", "din"]
STAGE_RIGHT = ["dout", "xout"]

# the ring's own devices, over the stages: rows 1 (NMOS) and 2 (PMOS), row 0 the stages
# Both rows keep their gates below, so the NOR's NMOS inputs share the channel of the stages'
# outputs and its PMOS inputs sit one row up. With the NMOS row mirrored at the top, every x
# carried a trunk across both rows.
# A placed "near" names the stage whose outputs the device takes: it goes over the gap after that
# stage, so that clamps and NOR inputs on x and d stay short. "r0" puts a device over stage 0's
# ramp port. MOS devices of dt_ring outside the stage that are not named here go at the end of
# the row of their kind.
RING_PLACEMENT = {
    "XMK5": (1, 1, "r0"), "XMQR": (1, 2, "r0"), "XMPDN": (1, 3, "r0"),
    "XMQN0": (1, 4, 0),
    "XMK1": (1, 5, 1), "XMQN1": (1, 6, 1),
    "XMQN2": (1, 7, 2),
    "XMK3": (1, 8, 3), "XMQN3": (1, 9, 3),
    "XMQN4": (1, 10, 4),
    "Xload.XLN": (1, 11, 4), "Xload.XLM": (1, 12, 4),
    "XMPDP": (2, 1, "r0"),
    "XMK0": (2, 2, 0), "XMQ0": (2, 3, 0),
    "XMK2": (2, 4, 1), "XMQ1": (2, 5, 1),
    "XMQ2": (2, 6, 2),
    "XMK4": (2, 7, 3), "XMQ3": (2, 8, 3),
    "XMQ4": (2, 9, 4),
    "Xload.XLV": (2, 10, 4), "Xload.XLP1": (2, 11, 4), "Xload.XLP2": (2, 12, 4),
    "Xload.XLS": (2, 13, 4), "Xload.XLD": (2, 14, 4),
}
RING_MIRRORED = set()
# the power-down clamps on d and x turned over, so their drains meet those lanes without a trunk
RING_FLIPPED = {"XMK0", "XMK1", "XMK2", "XMK3", "XMK4"}
STAGES = 5
STAGE_ROW = 0
STAGE_GAP = 2.0

# the ring's way back from stage 4 to stage 0 on Metal5, one wire wide
# Metal3 lanes across four stages loaded x4 and d4 with ~35 fF each, TopMetal1 bridges (1.64 um
# wide) with 43 and 50 fF; on Metal5 just above their lanes they carry 32 and 35 fF.
RING_BRIDGED = {"x4", "d4"}
BRIDGE_GAP = 60.0
BRIDGE_LAYER = "Metal5"
BRIDGE_HALF = 0.15
BRIDGE_RISE = 1.5
# x4 swings against d4: 4 um apart they couple ~1 fF
BRIDGE_SPACING = 4.0
TOP_PITCH = 3.4

BUF_MIRRORED = {1}
BUF_PLACEMENT = {
    "XN1a": (0, 1), "XN1b": (0, 2), "XN2": (0, 3), "XN3": (0, 4),
    "XP1a": (1, 1), "XP1b": (1, 2), "XP2": (1, 3), "XP3": (1, 4),
}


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
    if device["model"] == "rppd":
        return bias.resistor_part(drawing, label, device)
    raise SystemExit(f"{cell_name}: {name} is a {device['model']}, which this script does not draw")


def mirrored(drawing, part, name):
    # the part turned over about its x axis: its terminals face the other way
    cell = drawing.layout.create_cell(name + "_m")
    flip = db.DCplxTrans(1, 0, True, 0, 0)
    cell.insert(db.DCellInstArray(part.cell.cell_index(), flip))
    terminals = [(net, x, -y, "down" if side == "up" else "up") for net, x, y, side in part.terminals]
    return Part(cell, part.footprint.transformed(flip), terminals)


def lane_order(below, above, merged, stubs_below, stubs_above):
    # Tracks of one channel, bottom up: the row below's own nets, nets that both rows reach (one
    # lane each), the row above's own nets. A merged net whose stubs would pass another merged
    # lane's via or stub too closely is split back into two lanes.
    while True:
        lower = [n for n in below if n not in merged]
        upper = [n for n in above if n not in merged]
        middle = sorted(merged)
        level = {net: k for k, net in enumerate(middle)}
        clash = set()
        for net_a in middle:
            for x_a in stubs_below.get(net_a, []):
                for net_b in middle:
                    if net_b == net_a or level[net_b] >= level[net_a]:
                        continue
                    for x_b in stubs_above.get(net_b, []):
                        if abs(x_a - x_b) < 0.6:
                            clash.add(net_a)
        if not clash:
            break
        merged = merged - {sorted(clash)[0]}

    return lower + middle + list(reversed(sorted(upper)))


def is_mos(device):
    return isinstance(device, dict) and "_lv_" in device["model"]


def draw_block(drawing, cell_name, devices, placement, ports, labels=True, expose=None, floor=0.0,
               flipped=(), flipped_parts=(), label_at_stub=(), bridged=()):
    # Rows of parts with a channel of Metal3 lanes under each row and Metal4 trunks inside, as the
    # bias core's leaves are drawn. devices maps a name to a device or to a Part already drawn
    # (a stage). A placement (row, slot, x) puts the part no further left than x; the rows in
    # flipped are drawn mirrored, and so are the parts in flipped_parts (turned back in a row that
    # is mirrored already). With expose, the named ports end in Metal2 columns up to the block's top
    # edge, left or right of the rows, and the block is returned as a Part with those columns as
    # its terminals.
    missing = set(devices) - set(placement)
    if missing:
        raise SystemExit(f"{cell_name}: no place for {sorted(missing)}")
    top = drawing.layout.create_cell(cell_name)
    gap = DEVICE_GAP
    parts = {name: device if isinstance(device, Part) else make_part(drawing, cell_name, name, device)
             for name, device in devices.items()}
    for name in parts:
        if (placement[name][0] in flipped) != (name in flipped_parts) and not isinstance(devices[name], Part):
            parts[name] = mirrored(drawing, parts[name], f"{cell_name}_{name.replace('.', '_')}")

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

    # terminals that no other terminal, port or column shares get no wire
    count = {}
    for row in rows:
        for _, n in rows[row]:
            for t in parts[n].terminals:
                count[t[0]] = count.get(t[0], 0) + 1
    keep = {net for net, k in count.items() if k > 1} | set(ports)
    if expose:
        keep |= set(expose["left"]) | set(expose["right"])

    # channels: channel i lies under row i and holds the lanes of the row below (up terminals) and
    # of row i (down terminals)
    order = sorted(rows)
    def side_nets(row, side):
        return sorted({t[0] for _, n in rows[row] for t in parts[n].terminals if t[3] == side and t[0] in keep})
    def side_xs(row, side):
        xs_of = {}
        for _, n in rows[row]:
            for net, tx, _, tside in parts[n].terminals:
                if tside == side:
                    xs_of.setdefault(net, []).append(tx + xs.get(n, -1.5) - parts[n].footprint.left)
        return xs_of
    channel_lanes = []
    for index in range(len(order) + 1):
        below = side_nets(order[index - 1], "up") if index > 0 else []
        above = side_nets(order[index], "down") if index < len(order) else []
        merged = set(below) & set(above)
        channel_lanes.append(lane_order(
            below, above, merged,
            side_xs(order[index - 1], "up") if index > 0 else {},
            side_xs(order[index], "down") if index < len(order) else {}))
    channel_height = [len(lanes_here) * BUS_PITCH + 2 * ROW_MARGIN for lanes_here in channel_lanes]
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

    # lanes, each reached by the stubs of the row below (up) and of the row above (down)
    lanes = []
    for index, names in enumerate(channel_lanes):
        below = order[index - 1] if index > 0 else None
        above = order[index] if index < len(order) else None
        bottom = row_top[below] if below is not None else row_bottom[above] - channel_height[index]
        for k, net in enumerate(names):
            lane = bottom + channel_height[index] - ROW_MARGIN - (len(names) - 1 - k) * BUS_PITCH
            if below is not None and net in side_nets(below, "up"):
                lanes.append((net, lane, below, "up"))
            if above is not None and net in side_nets(above, "down"):
                lanes.append((net, lane, above, "down"))

    stubs = {}
    for net, lane, row, side in lanes:
        points = stubs.setdefault((net, lane), [])
        for _, name in rows[row]:
            origin = placed[name]
            for tnet, tx, ty, tside in parts[name].terminals:
                if tnet == net and tside == side:
                    points.append((tx + origin.x, ty + origin.y))
    stubs = [(net, lane, points) for (net, lane), points in stubs.items()]

    # trunks inside, away from the MIMs' via stacks
    trunk_nets = sorted({net for net, *_ in stubs if sum(1 for n, *_ in stubs if n == net) > 1})
    stacks = [placed[name].x + x for name in placed if isinstance(devices.get(name), dict)
              and devices[name]["model"] == "cap_cmim" for _, x, _, _ in parts[name].terminals]
    trunk_x = bias.inner_trunks(trunk_nets, stubs, right, stacks)

    buses = {}
    for net, lane, points in stubs:
        vias = []
        for x, ty in sorted(points):
            wire(top, drawing, "Metal2", x, ty, x, lane)
            # a stub that lands next to a via of its own net joins it on Metal2: two cuts a few
            # nm apart leave notches
            near = [v for v in vias if abs(v - x) < 0.6]
            if near:
                box(top, drawing, "Metal2", min(x, near[0]) - 0.15, lane - 0.45, max(x, near[0]) + 0.15, lane + 0.45)
                continue
            via(top, drawing, x, lane, "Metal2", "Metal3")
            vias.append(x)
        low, high = min(x for x, _ in points), max(x for x, _ in points)
        if net in trunk_x:
            low, high = min(low, trunk_x[net]), max(high, trunk_x[net])
            via(top, drawing, trunk_x[net], lane, "Metal3", "Metal4")
        buses.setdefault(net, []).append((lane, low, high))
    for net, x in trunk_x.items():
        lanes_of_net = [lane for lane, *_ in buses[net]]
        wire(top, drawing, "Metal4", x, min(lanes_of_net), x, max(lanes_of_net))

    # bridges: a lane whose stubs lie in two groups far apart is cut between them, and the groups
    # are joined on Metal5, which adds far less capacitance over that distance than a Metal3 lane
    # among the others. The outer bridge runs higher, so two never cross.
    bridges = []
    for net in sorted(bridged):
        for lane, low, high in buses.get(net, []):
            xs_here = sorted([x for n, l, points in stubs if n == net and l == lane for x, _ in points]
                             + ([trunk_x[net]] if net in trunk_x else []))
            gaps = [(b - a, a, b) for a, b in zip(xs_here, xs_here[1:])]
            if gaps and max(gaps)[0] > BRIDGE_GAP:
                bridges.append((net, lane, low, high, max(gaps)[1], max(gaps)[2]))
    if bridges:
        def clear(x, net):
            return all(abs(x - tx) >= 0.8 for other, tx in trunk_x.items() if other != net)

        def landings(ends, step):
            # outermost bridge first, each at least TOP_PITCH further in than the one before
            spots, x = [], None
            for net, end in ends:
                x = end + step * 1.2 if x is None else max(x + step * TOP_PITCH, end + step * 1.2) if step > 0 \
                    else min(x + step * TOP_PITCH, end + step * 1.2)
                while not clear(x, net):
                    x += step * 0.4
                spots.append(x)
            return spots

        outer_first = list(reversed(bridges))
        lefts = landings([(b[0], b[4]) for b in outer_first], 1)
        rights = landings([(b[0], b[5]) for b in outer_first], -1)
        base = max(lane for _, lane, *_ in bridges) + BRIDGE_RISE
        for k, ((net, lane, low, high, _, _), xa, xb) in enumerate(zip(outer_first, lefts, rights)):
            height = base + BRIDGE_SPACING * (len(bridges) - 1 - k)
            for x in (xa, xb):
                via(top, drawing, x, lane, "Metal3", BRIDGE_LAYER)
                box(top, drawing, BRIDGE_LAYER, x - BRIDGE_HALF, lane - BRIDGE_HALF, x + BRIDGE_HALF, height + BRIDGE_HALF)
            box(top, drawing, BRIDGE_LAYER, xa - BRIDGE_HALF, height - BRIDGE_HALF, xb + BRIDGE_HALF, height + BRIDGE_HALF)
            buses[net] = [(l, lo, hi) for l, lo, hi in buses[net] if l != lane] + [(lane, low, xa), (lane, xb, high)]

    # port columns: the port's highest lane out to a column, the column up to the top edge
    terminals = []
    top_edge = y + channel_height[-1]
    if expose:
        columns = {net: -2.0 - TRUNK_PITCH * k for k, net in enumerate(expose["left"])}
        columns.update({net: right + 1.0 + TRUNK_PITCH * k for k, net in enumerate(expose["right"])})
        for net, x in columns.items():
            if net not in buses:
                raise SystemExit(f"{cell_name}: port {net} has no wire")
            lane, low, high = max(buses[net])
            buses[net] = [(lane, min(low, x), max(high, x))] + [b for b in buses[net] if b[0] != lane]
            via(top, drawing, x, lane, "Metal2", "Metal3")
            wire(top, drawing, "Metal2", x, lane, x, top_edge)
            terminals.append((net, x, top_edge, "up"))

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
            if net in label_at_stub:
                # over the lane's left end, not stretched out to the cell's edge
                x = low
            buses[net] = [(lane, min(x, low), high)] + [b for b in buses[net] if b[0] != lane]
            via(top, drawing, x, lane, "Metal1", "Metal3")
            box(top, drawing, "Metal1", x - 0.25, lane - 0.2, x + 0.25, lane + 0.2)
            top.shapes(drawing.layers["Metal1.text"]).insert(db.DText(net, db.DTrans(db.DVector(x, lane))))

    for net, spans in buses.items():
        for lane, low, high in spans:
            wire(top, drawing, "Metal3", low, lane, high, lane)

    extent = top.dbbox()
    footprint = db.DBox(extent.left, 0.0, extent.right, max(extent.top, top_edge))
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
        expose={"left": STAGE_LEFT, "right": STAGE_RIGHT}, flipped=STAGE_MIRRORED,
        flipped_parts=STAGE_FLIPPED)

    # the drive diode in a block of its own, its row level with the stages' sources
    # Its channel is as tall as the stage's, so XMD lies in one row with the five XMS, in their
    # orientation. It sits at the row's left end, not among the stages: the ring keeps its stages
    # in order and the schematic's hierarchy as it is.
    diode = {"XMD": devices.pop("XMD")}
    _, diode_part, diode_placed, _ = draw_block(
        drawing, "dt_ring_drive", diode, {"XMD": (0, 1)}, ["idrv", "vdd"], labels=False,
        expose={"left": [], "right": ["vdd", "idrv"]}, floor=stage_rows[STAGE_PLACEMENT["XMS"][0]],
        flipped={0} if STAGE_PLACEMENT["XMS"][0] in STAGE_MIRRORED else set())
    if abs(diode_placed["XMD"].y - stage_placed["XMS"].y) > 1e-6:
        raise SystemExit(f"dt_ring: XMD at y {diode_placed['XMD'].y:.3f}, the stages' XMS at {stage_placed['XMS'].y:.3f}")

    # stage k's parts with the ring's nets
    parts = {"XMD": diode_part}
    placement = {"XMD": (STAGE_ROW, 0)}
    pitch = stage.footprint.width() + STAGE_GAP
    first = diode_part.footprint.width() + STAGE_GAP
    stage_x = {}
    for index, (name, instance) in enumerate(sorted(stages.items())):
        nets = dict(zip(stage_ports, instance["nets"]))
        parts[name] = Part(stage_cell, stage.footprint, [(nets[n], x, y, side) for n, x, y, side in stage.terminals])
        stage_x[index] = first + index * pitch
        placement[name] = (STAGE_ROW, index + 1, stage_x[index])

    # the ring's own devices over the stages
    ramp0 = stage_x[0] - stage.footprint.left + dict((n, x) for n, x, _, _ in stage.terminals)["r"]
    ends = {kind: max([slot for name, (row, slot, *_) in RING_PLACEMENT.items() if row == kind_row] + [0])
            for kind, kind_row in (("nmos", 1), ("pmos", 2))}
    for name, device in devices.items():
        entry = RING_PLACEMENT.get(name)
        if entry is None:
            kind = "pmos" if "pmos" in device["model"] else "nmos"
            ends[kind] += 1
            entry = (1 if kind == "nmos" else 2, ends[kind], None)
        row, slot, near = entry
        if near == "r0":
            x = ramp0
        elif near is None:
            x = 0.0
        else:
            # over the gap after stage `near`, where its outputs meet the next stage's inputs
            x = stage_x[near] + stage.footprint.width() - 4.0
        placement[name] = (row, slot, x)
        parts[name] = device
    cell, *_ = draw_block(drawing, "dt_ring", parts, placement, ring_ports, flipped=RING_MIRRORED,
                          flipped_parts=RING_FLIPPED,
                          label_at_stub={"osc"}, bridged=RING_BRIDGED)
    return cell


def draw_buf(drawing, subckts):
    ports, devices = subckts["dt_buf"]
    cell, *_ = draw_block(drawing, "dt_buf", devices, BUF_PLACEMENT, ports, flipped=BUF_MIRRORED)
    return cell


def main():
    os.makedirs(BUILD, exist_ok=True)
    drawing = bias.Drawing()
    ring = draw_ring(drawing, bias.read_subckts("dt_ring"))
    buf = draw_buf(drawing, bias.read_subckts("dt_buf"))
    for cell in (ring, buf):
        bias.write(drawing, cell, os.path.join(BUILD, cell.name + ".gds"))
        extent = cell.dbbox()
        print(f"{cell.name}: {extent.width():.1f} x {extent.height():.1f} um = {extent.width() * extent.height():.0f} um2")
    if len(sys.argv) == 3 and sys.argv[1] == "--png":
        picture(sys.argv[2])


def picture(path):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(os.path.join(BUILD, "dt_ring.gds"), True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 1400, 450)


if __name__ == "__main__":
    main()
