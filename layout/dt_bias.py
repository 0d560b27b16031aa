import atexit
import os
import re
import shutil
import sys
import tempfile

# The kit's PCell library writes each preprocessed module to <tempdir>/<module>_pre.py and deletes
# it after loading, so two builds at once (the faults' copies) remove each other's files. Each run
# gets a temporary directory of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="dt_bias_pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

KLAYOUT_TECH = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [KLAYOUT_TECH + "/python", KLAYOUT_TECH + "/python/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "gds")

LAYER = {
    "Activ": (1, 0), "pSD": (14, 0), "EXTBlock": (111, 0), "GatPoly": (5, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal1.text": (8, 25),
    "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0),
}

WIRE = 0.3
BUS_PITCH = 0.65
TRUNK_PITCH = 0.8
DEVICE_GAP = 1.2
# the trim's rows hold little but MOS, which stand closer
CELL_GAP = {"dt_trim": 0.5}
ROW_MARGIN = 0.9

def unit_array(legs, first_row, rows, columns, aspect=2.0):
    # Mirror pairs of places about the array's centre, innermost first; each pair goes to the leg
    # with the largest share of its units still to place, so every leg is spread from the centre
    # out. The single units of odd legs share the innermost pairs. Places left over and both ends
    # of every row hold dummies.
    middle_row, middle_column = (rows - 1) / 2, (columns - 1) / 2
    pairs = [((r, c), (rows - 1 - r, columns - 1 - c)) for r in range(rows) for c in range(columns)
             if (r, c) < (rows - 1 - r, columns - 1 - c)]
    pairs.sort(key=lambda pair: (aspect * (pair[0][0] - middle_row)) ** 2 + (pair[0][1] - middle_column) ** 2)
    if rows * columns % 2 or sum(legs.values()) > rows * columns:
        raise SystemExit("unit array: no room for the legs in mirror pairs")

    odd = [leg for leg, count in legs.items() if count % 2]
    if len(odd) % 2:
        raise SystemExit("unit array: an odd number of legs with an odd count")
    owners = {}
    for first, second in zip(odd[::2], odd[1::2]):
        left, right = pairs.pop(0)
        owners[left], owners[right] = first, second
    remaining = {leg: count // 2 for leg, count in legs.items()}
    totals = dict(remaining)
    for left, right in pairs:
        open_legs = [leg for leg in remaining if remaining[leg]]
        if not open_legs:
            break
        leg = max(open_legs, key=lambda name: remaining[name] / totals[name])
        remaining[leg] -= 1
        owners[left] = owners[right] = leg

    table, used, dummies = {}, {leg: 0 for leg in legs}, 0
    for r in range(rows):
        for c in range(-1, columns + 1):
            leg = owners.get((r, c))
            if leg is None:
                dummies += 1
                name = f"dummy.{dummies}"
            else:
                used[leg] += 1
                name = f"{leg}.{used[leg]}"
            table[name] = (first_row + r, c + 2)
    return table


# placement: instance -> (row, slot); rows are drawn bottom up, slots left to right.
# every MOS row gets a tap strip along its top, drawn by draw_leaf
PLACEMENT = {
    "dt_ptat": {
        "XRp": (0, 1),
        "XCk": (0, 2),
        "XCb": (1, 1), "XHold1": (1, 2), "XHold2": (1, 3),
        # 1:8 pair, common-centroid: the unit diode XNa in the centre of a 3x3 grid
        "XNb1": (2, 1), "XNb2": (2, 2), "XNb3": (2, 3),
        "XNb4": (3, 1), "XNa": (3, 2), "XNb5": (3, 3),
        "XNb6": (4, 1), "XNb7": (4, 2), "XNb8": (4, 3),
        # branch mirror units side by side, same orientation, the switches beyond them
        "XPa": (5, 1), "XPb": (5, 2), "XSense": (5, 3),
        "XSa": (5, 4), "XSb": (5, 5), "XKick": (5, 6), "XKsw": (5, 7), "XSsw": (5, 8),
    },
    "dt_vthref": {
        "xrv": (0, 1),
        # the lead resistor's halves in a row of their own, so the cell keeps xrv's width
        "xrzy": (1, 1), "xrzc": (1, 2),
        "xcy": (2, 1), "xcs": (2, 2), "xct": (2, 3),
        "xmr": (3, 1), "xm3": (3, 2),
        "xmsen": (4, 1), "xmsen2": (4, 2), "xmku": (4, 3),
        "xcly": (4, 4), "xtr": (4, 5),
        # loop mirror: xp2 between xp1 and xp3, all of one orientation
        "xp1": (5, 1), "xp2": (5, 2), "xp3": (5, 3),
        "xs1": (5, 4), "xs2": (5, 5), "xs3": (5, 6), "xtc": (5, 7), "xmpre": (5, 8), "xsku": (5, 9),
    },
    "dt_trim": {
        # matched NMOS pairs side by side, all of one orientation
        "XNa": (0, 1), "XNb": (0, 2), "XNd": (0, 3), "XNo": (0, 4),
        "XLa": (0, 5), "XLac": (0, 6), "XSb": (0, 7),
        # wake boost: its timing cap at the row's end, away from the trunks
        "XCbt": (0, 8),
        "XNac": (1, 1), "XNbc": (1, 2), "XNdc": (1, 3), "XNoc": (1, 4),
        "XLd2": (1, 5), "XLdc": (1, 6), "XIpn": (1, 7),
        "XI0n": (1, 8), "XI1n": (1, 9), "XI2n": (1, 10), "XI3n": (1, 11), "XI4n": (1, 12), "XI5n": (1, 13),
        "XBr": (1, 14), "XBn1": (1, 15), "XBn2": (1, 16), "XBin": (1, 17), "XBs": (1, 18),
        # input copies in their references' unit and orientation
        "XPv": (2, 1), "XPs1": (2, 2), "XPs2": (2, 3), "XSv": (2, 4), "XSs": (2, 5),
        "XIpp": (2, 6), "XSc": (2, 7),
        "XI0p": (2, 8), "XI1p": (2, 9), "XI2p": (2, 10), "XI3p": (2, 11), "XI4p": (2, 12), "XI5p": (2, 13),
        "XLd": (2, 14), "XSd": (2, 15), "XSbus": (2, 16), "XSdc": (2, 17), "XSo": (2, 18),
        "Xs0.XSon": (2, 19), "Xs0.XSdump": (2, 20), "Xs1.XSon": (2, 21), "Xs1.XSdump": (2, 22),
        "Xs2.XSon": (2, 23), "Xs2.XSdump": (2, 24), "Xs3.XSon": (2, 25), "Xs3.XSdump": (2, 26),
        "Xs4.XSon": (2, 27), "Xs4.XSdump": (2, 28), "Xs5.XSon": (2, 29), "Xs5.XSdump": (2, 30),
        "XBc": (2, 31), "XBp1": (2, 32), "XBp2": (2, 33), "XBip": (2, 34), "XBa": (2, 35),
        # cascodes beside the unit array
        "XCd": (3, 1), "XC0": (3, 2), "XC1": (3, 3), "XC2": (3, 4), "XC3": (3, 5),
        "XCf": (4, 1), "XC4": (4, 2), "XC5": (4, 3),
        # summing diode and legs, w=1.4u l=5.6u units in one common-centroid array
        # aspect: the unit's row pitch over its column pitch as drawn (12.6 um over 7.4 um)
        **unit_array({"XPd": 63, "XPf": 38, "XP0": 1, "XP1": 2, "XP2": 4, "XP3": 8, "XP4": 16, "XP5": 32},
                      first_row=5, rows=7, columns=24, aspect=1.7),
    },
}

# cells with no MIM, whose trunks may run over the rows
INNER_TRUNKS = {"dt_trim"}

# nets of a MIM cell whose trunks still run over the rows, near their stubs
# Long lanes on vbp_vth and x cost the threshold loop phase margin. The other nets stay at the
# right edge: with every trunk inside, the cell's wiring falls under half of the capacitance that
# Magic reports, and the sign-off refuses such an extraction.
INNER_TRUNK_NETS = {"dt_vthref": {"vbp_vth", "x"}}

# ports with no device on them in the schematic
UNUSED_PORTS = {"dt_trim": {"vbn_ptat"}}

# resistors drawn turned, so that long legs lie along the row
# xrv's heads are at the left, below the MOS rows, for a short x
TURNED = {"xrv": 270, "xrzy": 90, "xrzc": 90}
PORT_ORDER = {}


def value_um(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    match = re.fullmatch(r"([0-9.eE+-]+)([unmp]?)", text)
    return float(match[1]) * scale.get(match[2], 1e6)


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


def read_subckt(cell):
    subckts = read_subckts(cell)
    PORT_ORDER[cell] = subckts[cell][0]

    # instances of the file's own subcircuits are drawn flat, as instance.device
    devices = {}
    for name, device in subckts[cell][1].items():
        if device["model"] not in subckts:
            devices[name] = device
            continue
        ports, inner = subckts[device["model"]]
        nets = dict(zip(ports, device["nets"]))
        for inner_name, inner_device in inner.items():
            devices[f"{name}.{inner_name}"] = dict(
                inner_device, nets=[nets.get(n, f"{name}_{n}") for n in inner_device["nets"]])
    return devices


def unit_devices(devices, placement):
    # a placed NAME.k is the k-th unit finger of NAME (w/ng, one finger), dummy.k a unit tied to
    # the well: gate, drain and source at vdd (PMOS) or vss (NMOS)
    units, split = {}, {}
    for name in placement:
        base, _, index = name.rpartition(".")
        if not index.isdigit() or name in devices:
            continue
        if base == "dummy":
            units[name] = None
            continue
        device = devices[base]
        fingers = int(device["params"].get("ng", "1"))
        split.setdefault(base, set()).add(int(index))
        params = dict(device["params"], ng="1", w=f"{value_um(device['params']['w']) / fingers:g}u")
        units[name] = dict(device, params=params)
    for base, indices in split.items():
        if indices != set(range(1, int(devices[base]["params"].get("ng", "1")) + 1)):
            raise SystemExit(f"{base}: units placed {sorted(indices)}, not each finger once")
    legs = [units[n] for n in units if units[n] is not None]
    for name in [n for n in units if units[n] is None]:
        model, params = legs[0]["model"], legs[0]["params"]
        rail = "vdd" if "pmos" in model else "vss"
        units[name] = {"model": model, "nets": [rail] * 4, "params": dict(params)}
    return units, set(split)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.library = db.Library.library_by_name("SG13_dev")
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYER.items()}
        self.variants = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            declaration = self.library.layout().pcell_declaration(name)
            self.variants[key] = self.layout.add_pcell_variant(self.library, declaration.id(), params)
        return self.layout.cell(self.variants[key])

    def shapes(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layers[layer]))
        return [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.merged().each()]


def box(cell, drawing, layer, x0, y0, x1, y1):
    cell.shapes(drawing.layers[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def cover(drawing, cell, layer):
    region = db.Region(cell.begin_shapes_rec(drawing.layers[layer]))
    extent = region.bbox().to_dtype(drawing.layout.dbu)
    return extent.left, extent.bottom, extent.right, extent.top


def place(cell, child, x, y, rotation=0):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1, rotation, False, db.DVector(x, y))))


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def via(cell, drawing, x, y, bottom, top, reach=0):
    place(cell, drawing.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1), x, y)
    # the stack's own metal pads are under the minimum metal area: lengthen them along the stubs
    first = METALS.index(bottom) if bottom in METALS else 0
    last = METALS.index(top) if top in METALS else len(METALS) - 1
    for layer in METALS[first:last + 1]:
        low, high = {0: (-0.25, 0.25), 1: (-0.1, 0.4), -1: (-0.4, 0.1)}[reach]
        box(cell, drawing, layer, x - 0.145, y + low, x + 0.145, y + high)


def wire(cell, drawing, layer, x0, y0, x1, y1):
    half = WIRE / 2
    if x0 == x1:
        box(cell, drawing, layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    else:
        box(cell, drawing, layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)


class Part:
    # a device in its own frame: its cell, footprint and terminals (net, x, y, side)

    def __init__(self, cell, footprint, terminals):
        self.cell, self.footprint, self.terminals = cell, footprint, terminals


def mos_part(drawing, name, device):
    drain, gate, source, _ = device["nets"]
    params = device["params"]
    fingers = int(params.get("ng", "1"))
    kind = "pmos" if "pmos" in device["model"] else "nmos"
    width, length = value_um(params["w"]), value_um(params["l"])
    pcell = drawing.pcell(kind, w=f"{width:g}u", l=f"{length:g}u", ng=str(fingers))
    cell = drawing.layout.create_cell(name)
    place(cell, pcell, 0, 0)

    terminals = []
    strips = sorted(drawing.shapes(pcell, "Metal1"), key=lambda b: b.left)
    for index, strip in enumerate(strips):
        net = source if index % 2 == 0 else drain
        x, y = strip.center().x, strip.center().y
        via(cell, drawing, x, y, "Metal1", "Metal2", reach=1)
        terminals.append((net, x, y, "up"))

    # gate contacts below the channel, one for each finger
    pad_y = -0.45
    for gate_box in drawing.shapes(pcell, "GatPoly"):
        x = gate_box.center().x
        box(cell, drawing, "GatPoly", gate_box.left, pad_y, gate_box.right, gate_box.bottom + 0.01)
        via(cell, drawing, x, pad_y, "GatPoly", "Metal2", reach=-1)
        terminals.append((gate, x, pad_y, "down"))

    footprint = pcell.dbbox() + db.DBox(0, pad_y - 0.2, 0, pad_y - 0.2)
    return Part(cell, footprint, terminals)


def resistor_part(drawing, name, device):
    first, second, _ = device["nets"]
    params = device["params"]
    width, length, bends = value_um(params["w"]), value_um(params["l"]), int(params.get("b", "0"))
    spacing = 0.18
    # dummies stand further off than the legs: their heads need 0.2 um to the body's salicide block
    dummy_gap = 0.4
    body = drawing.pcell("rppd", w=f"{width:g}u", l=f"{length:g}u", b=str(bends), ps=f"{spacing:g}u")
    dummy = drawing.pcell("rppd", w=f"{width:g}u", l=f"{length:g}u", b="0", ps=f"{spacing:g}u")
    cell = drawing.layout.create_cell(name)
    place(cell, body, 0, 0)
    legs = sorted(drawing.shapes(body, "Metal1"), key=lambda b: b.left)

    # end dummies, both heads strapped together so that lvs drops them
    # The straps go to vss: a dummy left floating has no DC path, and the simulator's operating
    # point then fails on its net. A turned resistor has a leg at each end, so its dummies are
    # tied from the middle of the strap.
    body_width = body.dbbox().width() - 2 * 0.2
    straps = []
    for x in (-(width + dummy_gap), body_width + dummy_gap):
        place(cell, dummy, x, 0)
        heads = drawing.shapes(dummy, "Metal1")
        center = x + heads[0].center().x
        low = min(h.center().y for h in heads)
        high = max(h.center().y for h in heads)
        box(cell, drawing, "Metal1", center - 0.15, low, center + 0.15, high)
        straps.append(db.DPoint(center, low if name.split("_")[-1] not in TURNED else (low + high) / 2))

    # one implant and one block over body and dummies, so that no notch is left between them
    for layer in ("pSD", "EXTBlock"):
        box(cell, drawing, layer, *cover(drawing, cell, layer))

    rotation = TURNED.get(name.split("_")[-1], 0)
    turn = db.DCplxTrans(1, rotation, False, 0, 0)
    turned = cell.dbbox().transformed(turn)
    outer = drawing.layout.create_cell(name + "_placed")
    place(outer, cell, 0, 0, rotation)
    middle = turned.center().y
    terminals = []
    for net, leg in zip((first, second), legs):
        point = turn * leg.center()
        side = -1 if point.y < middle else 1
        via(outer, drawing, point.x, point.y, "Metal1", "Metal2", reach=side)
        terminals.append((net, point.x, point.y, "down" if side < 0 else "up"))
    for strap in straps:
        point = turn * strap
        side = -1 if point.y < middle else 1
        via(outer, drawing, point.x, point.y, "Metal1", "Metal2", reach=side)
        terminals.append(("vss", point.x, point.y, "down" if side < 0 else "up"))
    return Part(outer, turned, terminals)


def cap_part(drawing, name, device):
    top, bottom = device["nets"]
    width, length = value_um(device["params"]["w"]), value_um(device["params"]["l"])
    pcell = drawing.pcell("cmim", w=f"{width:g}u", l=f"{length:g}u")
    cell = drawing.layout.create_cell(name)
    place(cell, pcell, 0, 0)

    # top plate: TopMetal1 out of the MIM, down to Metal2; bottom plate: a Metal5 tab
    center = width / 2
    top_y = length + 2.2
    box(cell, drawing, "TopMetal1", center - 0.82, length - 1.5, center + 0.82, top_y + 0.82)
    via(cell, drawing, center, top_y, "Metal2", "TopMetal1")
    tab_x, tab_y = 0.2, length + 1.1
    box(cell, drawing, "Metal5", tab_x - 0.4, length, tab_x + 0.4, tab_y + 0.4)
    via(cell, drawing, tab_x, tab_y, "Metal2", "Metal5")
    footprint = cell.dbbox()
    return Part(cell, footprint, [(top, center, top_y, "up"), (bottom, tab_x, tab_y, "up")])


def tap_part(drawing, name, well, length):
    # a tap strip along the row keeps every diffusion within latch-up distance of a tie
    pcell = drawing.pcell("ntap1" if well else "ptap1", w=f"{length:.2f}u", l="1u")
    cell = drawing.layout.create_cell(name)
    place(cell, pcell, 0, 0)
    via(cell, drawing, 0.5, 0.5, "Metal1", "Metal2")
    return Part(cell, pcell.dbbox(), [("vdd" if well else "vss", 0.5, 0.5, "up")])


def inner_trunks(nets, stubs, right, stacks):
    # Each trunk is put on a free column near the middle of its net's stubs, so that its lanes
    # stay short. A column keeps 0.55 um from every stub via on its own lanes and the next ones,
    # of any net, or two Metal3 pads would leave a gap or notch under the minimum space. It keeps
    # the same distance from the MIM terminals' via stacks, whose Metal4 pads any trunk could cross.
    columns = [0.4 + k * TRUNK_PITCH for k in range(int(right / TRUNK_PITCH))]
    taken, chosen = set(), {}
    spans = {net: [x for n, _, xs in stubs if n == net for x, _ in xs] for net in nets}
    for net in sorted(nets, key=lambda n: max(spans[n]) - min(spans[n]), reverse=True):
        xs = sorted(spans[net])
        middle = xs[len(xs) // 2]
        own = [lane for n, lane, _ in stubs if n == net]
        near = [x for _, lane, points in stubs if any(abs(lane - o) < 1.0 for o in own)
                for x, _ in points]
        for index in sorted(range(len(columns)), key=lambda k: abs(columns[k] - middle)):
            if index not in taken and all(abs(columns[index] - x) >= 0.55 for x in near + stacks):
                taken.add(index)
                chosen[net] = columns[index]
                break
        else:
            raise SystemExit(f"no column for the trunk of {net}")
    return chosen


def draw_leaf(drawing, cell_name):
    devices = read_subckt(cell_name)
    placement = PLACEMENT[cell_name]
    units, split = unit_devices(devices, placement)
    devices.update(units)
    missing = set(devices) - set(placement) - split
    if missing:
        raise SystemExit(f"{cell_name}: no place for {sorted(missing)}")
    top = drawing.layout.create_cell(cell_name)
    gap = CELL_GAP.get(cell_name, DEVICE_GAP)

    rows = {}
    for name, (row, slot) in placement.items():
        rows.setdefault(row, []).append((slot, name))
    pmos_rows = {row for name, (row, _) in placement.items()
                 if name in devices and "pmos" in devices[name]["model"]}

    parts = {}
    for name in placement:
        device = devices[name]
        if "_lv_" in device["model"]:
            parts[name] = mos_part(drawing, f"{cell_name}_{name.replace('.', '_')}", device)
        elif device["model"] == "rppd":
            parts[name] = resistor_part(drawing, f"{cell_name}_{name}", device)
        elif device["model"] == "cap_cmim":
            parts[name] = cap_part(drawing, f"{cell_name}_{name}", device)
        else:
            raise SystemExit(f"{cell_name}: {name} is a {device['model']}, which this script does not draw")

    mos_rows = {row for name, (row, _) in placement.items() if "_lv_" in devices[name]["model"]}
    for row in mos_rows:
        length = sum(parts[n].footprint.width() + gap for _, n in rows[row]) + 1.5 - gap
        name = f"tap_{row}"
        parts[name] = tap_part(drawing, f"{cell_name}_{name}", row in pmos_rows, length)
        rows[row].append((None, name))

    # channel heights: a lower half for the row below (up terminals), an upper half for the row above
    order = sorted(rows)
    up_nets = {row: sorted({t[0] for _, n in rows[row] for t in parts[n].terminals if t[3] == "up"}) for row in order}
    down_nets = {row: sorted({t[0] for _, n in rows[row] for t in parts[n].terminals if t[3] == "down"}) for row in order}
    channels = [[], *([up_nets[r] for r in order])]
    uppers = [*([down_nets[r] for r in order]), []]
    channel_height = [(len(a) + len(b)) * BUS_PITCH + 2 * ROW_MARGIN for a, b in zip(channels, uppers)]

    # rows
    y = 0.0
    placed, row_top, row_bottom, right = {}, {}, {}, 0.0
    for index, row in enumerate(order):
        x = 0.0
        devices_in_row = sorted((slot, n) for slot, n in rows[row] if slot is not None)
        height = max(parts[n].footprint.height() for _, n in devices_in_row)
        y += channel_height[index]
        row_bottom[row] = y
        if row in mos_rows:
            strip = parts[f"tap_{row}"]
            origin = db.DVector(-1.5 - strip.footprint.left, y + height + 0.5 - strip.footprint.bottom)
            place(top, strip.cell, origin.x, origin.y)
            placed[f"tap_{row}"] = origin
        for _, name in devices_in_row:
            part = parts[name]
            origin = db.DVector(x - part.footprint.left, y - part.footprint.bottom)
            place(top, part.cell, origin.x, origin.y)
            placed[name] = origin
            x += part.footprint.width() + gap
        right = max(right, x)
        if row in mos_rows:
            height += 0.5 + parts[f"tap_{row}"].footprint.height()
        row_top[row] = y + height
        if row in pmos_rows:
            box(top, drawing, "NWell", -1.8, y - 0.3, x - gap + 0.6, y + height + 0.1)
        y += height

    # buses: channel i lies under row i, its lower lanes for the row below, its upper lanes for row i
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
        xs = []
        for _, name in rows[row]:
            origin = placed[name]
            for tnet, tx, ty, tside in parts[name].terminals:
                if tnet == net and tside == side:
                    xs.append((tx + origin.x, ty + origin.y))
        stubs.append((net, lane, xs))

    trunk_nets = sorted({net for net, *_ in lanes if sum(1 for n, *_ in lanes if n == net) > 1})
    if cell_name in INNER_TRUNKS:
        trunk_x = inner_trunks(trunk_nets, stubs, right, [])
    else:
        inner = sorted(INNER_TRUNK_NETS.get(cell_name, set()) & set(trunk_nets))
        stacks = [placed[name].x + x for name in placed if name in devices
                  and devices[name]["model"] == "cap_cmim" for _, x, _, _ in parts[name].terminals]
        trunk_x = inner_trunks(inner, stubs, right, stacks)
        edge = [net for net in trunk_nets if net not in inner]
        trunk_x.update({net: right + 1.5 + k * TRUNK_PITCH for k, net in enumerate(edge)})
    buses = {}
    left = -2.0
    for net, lane, xs in stubs:
        for x, ty in xs:
            wire(top, drawing, "Metal2", x, ty, x, lane)
            via(top, drawing, x, lane, "Metal2", "Metal3")
        low, high = min(x for x, _ in xs), max(x for x, _ in xs)
        if net in trunk_x:
            low, high = min(low, trunk_x[net]), max(high, trunk_x[net])
            via(top, drawing, trunk_x[net], lane, "Metal3", "Metal4")
        buses.setdefault(net, []).append((lane, low, high))

    for net, x in trunk_x.items():
        lanes_of_net = [lane for lane, *_ in buses[net]]
        wire(top, drawing, "Metal4", x, min(lanes_of_net), x, max(lanes_of_net))

    # port labels on Metal1, at the left end of each port's lowest bus
    # Labels on lanes closer than a via's pitch take turns between two columns. A port that the
    # schematic leaves open gets a labelled pad of its own, left of the labels.
    wired = sorted((min(buses[net])[0], net) for net in PORT_ORDER[cell_name] if net in buses)
    column, previous = {}, None
    for lane, net in wired:
        column[net] = 1 - column[previous[1]] if previous and lane - previous[0] < 1.0 else 0
        previous = (lane, net)
    spare = 0
    for net in PORT_ORDER[cell_name]:
        if net not in buses and net in UNUSED_PORTS.get(cell_name, ()):
            x, y = left - 2.5 - spare, min(entry[1] for entry in lanes)
            box(top, drawing, "Metal1", x - 0.25, y - 0.2, x + 0.25, y + 0.2)
            top.shapes(drawing.layers["Metal1.text"]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))
            spare += 1.0
            continue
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
    return top


def draw_bias(drawing, leaves):
    # the bias core for the picture
    top = drawing.layout.create_cell("dt_bias")
    x = 0.0
    for leaf in leaves:
        place(top, leaf, x - leaf.dbbox().left, -leaf.dbbox().bottom)
        x += leaf.dbbox().width() + 10.0
    return top


def write(drawing, cell, path):
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    drawing.layout.write(path, options)


def picture(path):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(os.path.join(BUILD, "dt_bias.gds"), True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 1200, 480)


def main():
    os.makedirs(BUILD, exist_ok=True)
    drawing = Drawing()
    leaves = [draw_leaf(drawing, name) for name in ("dt_ptat", "dt_vthref", "dt_trim")]
    bias = draw_bias(drawing, leaves)
    for cell in leaves + [bias]:
        write(drawing, cell, os.path.join(BUILD, cell.name + ".gds"))
        box_um = cell.dbbox()
        print(f"{cell.name}: {box_um.width():.1f} x {box_um.height():.1f} um = {box_um.width() * box_um.height():.0f} um2")
    if len(sys.argv) == 3 and sys.argv[1] == "--png":
        picture(sys.argv[2])


if __name__ == "__main__":
    main()
