import argparse
import math
import os
import re
import sys
from pathlib import Path

import gdstk
import klayout.db as kdb

KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ROOT = Path(__file__).resolve().parent.parent
CELL = "ringamp"

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_LABEL = (10, 25)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_LABEL = (50, 25)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# PLAN (um)
UNIT_GAP = 0.6
PITCH = 0.5            # Metal3 drops of a unit
TRACK_PITCH = 0.7      # Metal2 tracks, wider than the minimum to cut their coupling
GRID = 0.005
TIE_X = 0.6            # drop of each segment's substrate or well tie, from its start
SEGMENT_GAP = 1.5      # between an NMOS and a PMOS segment of a row

# MODELS
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
RHIGH = "rhigh"
CMIM = "cap_cmim"
WIRE_ESTIMATES = {"cparasitic", "rparasitic"}
SUPPLY = {"nmos": "VSS", "pmos": "VDD"}

# ROWS
# From the bottom, each row left to right. A row holds the NMOS and PMOS halves of a stage over
# one channel, so its nets stay short. The boosts and the rate capacitor sit right above the
# stage-3 row, so the fast path into PG is a few rows of trunk; the near-target bias, the sense
# and the start-up rows follow, and the slow capacitors take the top row. A name of a matched
# group's first device places the whole group.
ROWS = [
    ["xm1t", "xm1a", "xm1c"],
    ["xm2d", "xm2ns", "xm2ps", "xm2nn", "xm2pn", "xm2np", "xm2pp", "xm3p", "xmplim", "xm3c", "xmdamp", "xm3n",
     "xmupcap"],
    ["xmlt", "xmlin", "xmlb", "xmla", "xmldown", "xmlip", "xmld", "xmlc", "xmlen"],
    ["xrfade", "xmlsc", "xmlrest", "xmlsoft", "xmht", "xmhb", "xmha", "xmhin", "xmhd", "xmhip", "xmhc", "xmhup"],
    ["xcf"],
    ["xmuplim", "xmdndiode", "xmupdiode", "xmdnlim", "xmdncap"],
    ["xmfloor", "xmsense", "xmcopyp", "xmcopy", "xmdiode"],
    ["xrsoft", "xmsdis", "xmsen_n"],
    ["xmsen_p", "xmoff"],
    ["xcfade", "xcdamp", "xcsoft"],
]

# MATCHED GROUPS
# Stage 1 in common centroid: each device is split into two parallel halves, with a dummy at
# each end. A letter names the device in the pair, and "dummy" is a device of the group's size
# tied off to the row's supply.
MATCHED = [
    {"pair": {"A": "xm1a", "B": "xm1b"}, "order": ["dummy", "A", "B", "B", "A", "dummy"]},
    {"pair": {"C": "xm1c", "D": "xm1d"}, "order": ["dummy", "C", "D", "D", "C", "dummy"]},
]


def snap(value):
    return round(value / GRID) * GRID


def microns(text):
    scale = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    return float(match[1]) * scale.get(match[2], 1e6)


def size(value):
    return f"{round(value, 3):g}u"


# SCHEMATIC

def read_subcircuit(path, name):
    lines, inside, ports, devices = [], False, [], []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            inside, ports = True, words[2:]
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0][0] in "xXmMrRcC":
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            model = nodes.pop()
            if model.lower() in WIRE_ESTIMATES:
                continue
            devices.append({"name": words[0], "nodes": nodes, "model": model, "params": params})
    if not ports:
        raise SystemExit(f"no .subckt {name} in {path}")
    return ports, devices


# KIT PCELLS

class Kit:
    def __init__(self, library):
        self.library = library
        self.cells = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key in self.cells:
            return self.cells[key]
        # Each PCell is made alone in a fresh layout, so the IHP scripts run one at a time.
        layout = kdb.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"the kit has no PCell {name}")
        label = "_".join([name] + [f"{k}{v}" for k, v in sorted(params.items())])
        out = gdstk.Cell(re.sub(r"[^A-Za-z0-9_]", "p", label))
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for item in cell.begin_shapes_rec(index):
                shape, trans = item.shape(), item.trans()
                if shape.is_text():
                    text = shape.text.transformed(trans)
                    out.add(gdstk.Label(text.string, (text.x * 0.001, text.y * 0.001),
                                        layer=info.layer, texttype=info.datatype))
                elif shape.is_box() or shape.is_polygon() or shape.is_path():
                    polygon = shape.polygon.transformed(trans)
                    points = [(point.x * 0.001, point.y * 0.001) for point in polygon.each_point_hull()]
                    out.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
        self.library.add(out)
        self.cells[key] = out
        return out


def boxes(cell, layer):
    found = set()
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


# DRAWING

def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, half):
    rect(cell, layer, x - half, y - half, x + half, y + half)


def via12(cell, x, y):
    square(cell, VIA1, x, y, 0.095)


def via23(cell, x, y, pad=True):
    square(cell, VIA2, x, y, 0.095)
    if pad:
        square(cell, METAL2, x, y, 0.19)


class Unit:
    """A placed piece of a row: its cell, width, height and its terminals' drops as (net, x, y)."""

    def __init__(self, name, cell, x0, x1, top, drops, well=None):
        self.name, self.cell, self.x0, self.x1, self.top, self.drops, self.well = name, cell, x0, x1, top, drops, well
        self.block = name     # units of one matched group share a block and stay in order

    @property
    def width(self):
        return self.x1 - self.x0


def mos_unit(kit, name, model, w, l, ng, drain, gate, source):
    kind = "pmos" if model == PMOS else "nmos"
    finger = w / ng
    if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
        # The kit's PCell draws such a finger without contacts and reports nothing.
        raise SystemExit(f"{name}: finger width {finger:.4g} um is under 0.3 um and no multiple of 10 nm")
    device = kit.pcell(kind, w=size(w), l=size(l), ng=ng)
    cell = gdstk.Cell(f"u_{name}")
    cell.add(gdstk.Reference(device))
    active = boxes(device, ACTIV)
    ax0, ax1 = min(b[0] for b in active), max(b[2] for b in active)
    top = max(b[3] for b in active)
    strips = sorted({(b[0], b[2]): b for b in boxes(device, METAL1)}.values())
    fingers = sorted({(b[0], b[2]): b for b in boxes(device, GATPOLY)}.values())
    centre = snap((ax0 + ax1) / 2)
    x_source, x_gate, x_drain = centre - PITCH, centre, centre + PITCH

    # SOURCE BAR BELOW
    sources = strips[0::2]
    for x0, y0, x1, y1 in sources:
        rect(cell, METAL1, x0, -0.31, x1, y0 + 0.01)
    rect(cell, METAL1, min(sources[0][0], x_source - 0.145), -0.6, max(sources[-1][2], x_source + 0.145), -0.31)
    via12(cell, x_source, -0.455)
    via23(cell, x_source, -0.455)

    # DRAIN BAR ON METAL2
    drains = strips[1::2]
    middle = snap((drains[0][1] + drains[0][3]) / 2)
    for x0, y0, x1, y1 in drains:
        x = (x0 + x1) / 2
        rect(cell, METAL1, x - 0.16, middle - 0.155, x + 0.16, middle + 0.155)
        via12(cell, x, middle)
    centres = [(b[0] + b[2]) / 2 for b in drains] + [x_drain]
    rect(cell, METAL2, min(centres) - 0.145, middle - 0.1, max(max(centres) + 0.145, min(centres) + 0.8), middle + 0.1)
    via23(cell, x_drain, middle, pad=False)

    # GATE BAR ABOVE
    poly_y = top + 0.22
    heads = []
    for x0, y0, x1, y1 in fingers:
        rect(cell, GATPOLY, x0, y1 - 0.01, x1, poly_y + 0.01)
        heads.append(snap((x0 + x1) / 2))
    rect(cell, GATPOLY, min(fingers[0][0], heads[0] - 0.15), poly_y, max(fingers[-1][2], heads[-1] + 0.15), poly_y + 0.3)
    for x in heads:
        square(cell, CONT, x, poly_y + 0.15, 0.08)
    rect(cell, METAL1, min(heads[0] - 0.08, x_gate - 0.2), poly_y + 0.005,
         max(heads[-1] + 0.08, x_gate + 0.2), poly_y + 0.295)
    via12(cell, x_gate, poly_y + 0.15)
    via23(cell, x_gate, poly_y + 0.15)

    drops = [(source, x_source, -0.455), (gate, x_gate, poly_y + 0.15), (drain, x_drain, middle)]
    x0 = min(ax0, x_source - 0.3) - (0.31 if kind == "pmos" else 0.0)
    x1 = max(ax1, x_drain + 0.3) + (0.31 if kind == "pmos" else 0.0)
    return Unit(name, cell, x0, x1, poly_y + 0.34, drops, well=kind)


def resistor_unit(kit, name, w, l, b, ends):
    device = kit.pcell("rhigh", w=size(w), l=size(l), b=int(b))
    cell = gdstk.Cell(f"u_{name}")
    cell.add(gdstk.Reference(device, rotation=-math.pi / 2))
    pads = [tuple(round(v, 3) for v in (p.bounding_box()[0] + p.bounding_box()[1]))
            for p in cell.get_polygons(layer=METAL1[0], datatype=METAL1[1])]
    pads = sorted(set(pads))
    drops = []
    for net, (x0, y0, x1, y1) in zip(ends, pads):
        x, y = snap((x0 + x1) / 2), snap((y0 + y1) / 2)
        via12(cell, x, y)
        via23(cell, x, y)
        drops.append((net, x, y))
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    return Unit(name, cell, bx0 - 0.5, bx1 + 0.5, by1 + 0.3, drops, well="resistor")


def stack35(cell, x, y):
    square(cell, VIA3, x, y, 0.095)
    square(cell, METAL4, x, y, 0.19)
    square(cell, VIA4, x, y, 0.095)
    square(cell, METAL3, x, y, 0.15)


def cap_unit(kit, name, w, l, top_net, bottom_net):
    device = kit.pcell("cmim", w=size(w), l=size(l))
    cell = gdstk.Cell(f"u_{name}")
    cell.add(gdstk.Reference(device))

    # BOTTOM PLATE TAB
    x_bottom = snap(w * 0.25)
    rect(cell, METAL5, x_bottom - 0.4, -1.0, x_bottom + 0.4, -0.5)
    stack35(cell, x_bottom, -0.75)

    # TOP PLATE TAB
    # TopMetal1 leaves the plate for a Metal5 island clear of the bottom plate, then steps down.
    x_top = snap(w * 0.75)
    rect(cell, TOPMETAL1, x_top - 0.82, -3.6, x_top + 0.82, 0.5)
    rect(cell, METAL5, x_top - 0.82, -3.6, x_top + 0.82, -1.4)
    square(cell, TOPVIA1, x_top, -2.0, 0.21)
    stack35(cell, x_top, -3.1)

    drops = [(bottom_net, x_bottom, -0.75), (top_net, x_top, -3.1)]
    return Unit(name, cell, -0.6, w + 0.6, l + 0.6, drops, well="cap")


# DEVICES

def units_for(kit, devices):
    """The units to draw in schematic order, each matched group where its first device stood."""
    by_name = {device["name"]: device for device in devices}
    supply = {NMOS: SUPPLY["nmos"], PMOS: SUPPLY["pmos"]}
    leaders = {group["pair"][group["order"][1]]: group for group in MATCHED}
    members = {name for group in MATCHED for name in group["pair"].values()}
    ordered = []

    def check_bulk(device):
        bulk = device["nodes"][3]
        if bulk != supply[device["model"]]:
            raise SystemExit(f"{device['name']}: bulk {bulk}, but every {device['model']} sits on {supply[device['model']]}")

    for device in devices:
        p, nodes, model = device["params"], device["nodes"], device["model"]
        if device["name"] in leaders:
            group = leaders[device["name"]]
            for n, letter in enumerate(group["order"]):
                member = by_name[group["pair"].get(letter, device["name"])]
                check_bulk(member)
                w, l, ng = microns(member["params"]["w"]), microns(member["params"]["l"]), int(member["params"].get("ng", 1))
                if letter == "dummy":
                    nets, label = (supply[model],) * 3, f"{device['name']}_dummy{n}"
                else:
                    nets, label = tuple(member["nodes"][:3]), f"{member['name']}_{n}"
                half_ng = ng // 2 if ng % 2 == 0 else ng
                unit = mos_unit(kit, label, member["model"], w / 2, l, half_ng, *nets)
                unit.block = device["name"]
                ordered.append(unit)
            continue
        if device["name"] in members:
            continue
        if model in (NMOS, PMOS):
            check_bulk(device)
            unit = mos_unit(kit, device["name"], model, microns(p["w"]), microns(p["l"]), int(p.get("ng", 1)), *nodes[:3])
        elif model == RHIGH:
            if nodes[2] != SUPPLY["nmos"]:
                raise SystemExit(f"{device['name']}: body {nodes[2]}, but every rhigh sits on the substrate")
            unit = resistor_unit(kit, device["name"], microns(p["w"]), microns(p["l"]), p.get("b", "0"), nodes[:2])
        elif model == CMIM:
            unit = cap_unit(kit, device["name"], microns(p["w"]), microns(p["l"]), nodes[0], nodes[1])
        else:
            raise SystemExit(f"{device['name']}: no drawing for {model}")
        ordered.append(unit)
    return ordered


# ROWS

def well_of(unit):
    return {"resistor": "nmos"}.get(unit.well, unit.well)


def place_row(units):
    """x of each unit and the row's segments [kind, x0, x1]. Each NMOS or PMOS segment opens
    with the drop of its own substrate or well tie."""
    placed, segments, x = [], [], 0.0
    for unit in units:
        kind = well_of(unit)
        if kind != "cap" and (not segments or segments[-1][0] != kind):
            if segments:
                x += SEGMENT_GAP - UNIT_GAP
            segments.append([kind, x, x])
            x += TIE_X + 0.6
        placed.append((unit, x - unit.x0))
        x += unit.width + UNIT_GAP
        if segments:
            segments[-1][2] = x - UNIT_GAP
    return placed, segments, x - UNIT_GAP


def rows_of(ordered):
    """The units of ROWS, row by row, each name standing for its device or matched group."""
    blocks = {}
    for unit in ordered:
        blocks.setdefault(unit.block, []).append(unit)
    rows = []
    for names in ROWS:
        row = []
        for name in names:
            if name not in blocks:
                raise SystemExit(f"ROWS: {name} is not a device of the schematic, or is placed twice")
            row += blocks.pop(name)
        rows.append(row)
    if blocks:
        raise SystemExit(f"ROWS: no place for {', '.join(sorted(blocks))}")
    return rows


def track_order(nets, conflicts):
    """Channel tracks from the bottom, so that no two nets of one device lie side by side; a
    gap (None) goes in where nothing else is left."""
    remaining, order = sorted(nets), []
    while remaining:
        previous = order[-1] if order else None
        fits = [net for net in remaining if frozenset((net, previous)) not in conflicts]
        if fits:
            order.append(fits[0])
            remaining.remove(fits[0])
        else:
            order.append(None)
    return order


def label(cell, net, pin, text, x0, y0, x1, y1):
    rect(cell, pin, x0, y0, x1, y1)
    cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=text[0], texttype=text[1]))


def draw(ports, ordered, kit):
    top = gdstk.Cell(CELL)
    placed = [place_row(units) for units in rows_of(ordered)]

    # CHANNEL NETS
    channel_nets, channel_x = [], []
    for row, segments, _ in placed:
        xs = [(net, x + dx) for unit, x in row for net, dx, _ in unit.drops]
        xs += [(SUPPLY[kind], x0 + TIE_X) for kind, x0, _ in segments]
        channel_nets.append({net for net, _ in xs})
        channel_x.append(xs)

    # TRUNKS
    # A net that reaches several channels climbs on Metal4 near the middle of its drops, where
    # it clears every drop of the channels it lands in or crosses, because a capacitor's drop
    # climbs to Metal5 through Metal4.
    trunk_x = {}
    spread = {net: [i for i, nets in enumerate(channel_nets) if net in nets] for net in set().union(*channel_nets)}
    for net in sorted((n for n, found in spread.items() if len(found) > 1), key=lambda n: (-len(spread[n]), n)):
        own = sorted(x for i in spread[net] for name, x in channel_x[i] if name == net)
        blocked = [x for i in range(min(spread[net]), max(spread[net]) + 1) for _, x in channel_x[i]]
        target = own[len(own) // 2]
        for step in range(40000):
            x = snap(target + (step + 1) // 2 * GRID * (1 if step % 2 else -1))
            if (all(abs(x - other) >= 0.55 for other in blocked)
                    and all(abs(x - other) >= 1.0 for other in trunk_x.values())):
                trunk_x[net] = x
                break
        else:
            raise SystemExit(f"no room for the trunk of {net}")
    for net in ports:
        if net not in spread:
            raise SystemExit(f"port {net} reaches no device")

    # TRACK ORDER
    # Two nets of one device on neighbouring tracks couple across its gain (a gate and its
    # drain above all), which slowed the boost comparators enough to start a limit cycle.
    conflicts = set()
    for unit in ordered:
        signals = {net for net, _, _ in unit.drops} - set(SUPPLY.values())
        conflicts |= {frozenset((a, b)) for a in signals for b in signals if a != b}

    # STACK ROWS OVER THEIR CHANNELS
    y = 0.0
    track_y = {}
    labelled = set()
    for index, (row, segments, _) in enumerate(placed):
        slots = track_order(channel_nets[index], conflicts)
        nets = [net for net in slots if net]
        for k, net in enumerate(slots):
            if net:
                track_y[(index, net)] = y + 0.5 + TRACK_PITCH * k
        base = y + 0.5 + TRACK_PITCH * (len(slots) - 1) + 1.4
        if not segments:
            base += 3.6    # the capacitors' tabs hang below them
        height = max(unit.top for unit, _ in row)
        drops = []
        for unit, x in row:
            top.add(gdstk.Reference(unit.cell, (x, base)))
            drops += [(net, x + dx, base + dy) for net, dx, dy in unit.drops]

        # SUBSTRATE AND WELL TIES
        strip_y = base + height + 0.35
        for kind, x0, x1 in segments:
            length = snap(x1 - x0 - 0.3)
            if kind == "nmos":
                tie, thickness = kit.pcell("ptap1", w="0.78u", l=size(length)), 0.78
            else:
                tie, thickness = kit.pcell("ntap1", w="1u", l=size(length)), 1.0
            # Turned clockwise, the strip runs along x and hangs below its origin.
            top.add(gdstk.Reference(tie, (x0 + 0.3, strip_y + thickness), rotation=-math.pi / 2))
            contact_y = strip_y + thickness / 2
            rect(top, METAL1, x0 + 0.3, contact_y - 0.145, x0 + 1.0, contact_y + 0.145)
            via12(top, x0 + TIE_X, contact_y)
            via23(top, x0 + TIE_X, contact_y)
            drops.append((SUPPLY[kind], x0 + TIE_X, contact_y))
            if kind == "pmos":
                rect(top, NWELL, x0, base - 0.45, x1, strip_y + thickness + 0.5)
        if segments:
            height = strip_y + 1.0 - base

        # DROPS AND TRACKS
        spans = {}
        for net, x, y_drop in drops:
            ty = track_y[(index, net)]
            rect(top, METAL3, x - 0.1, ty - 0.145, x + 0.1, y_drop + 0.145)
            via23(top, x, ty, pad=False)
            spans.setdefault(net, []).append(x)
        for net in nets:
            xs, ty = spans[net], track_y[(index, net)]
            if net in trunk_x:
                xs = xs + [trunk_x[net]]
                via23(top, trunk_x[net], ty, pad=False)
                square(top, METAL3, trunk_x[net], ty, 0.19)
                square(top, VIA3, trunk_x[net], ty, 0.095)
            x0, x1 = min(xs) - 0.145, max(max(xs) + 0.145, min(xs) + 0.6)
            rect(top, METAL2, x0, ty - 0.1, x1, ty + 0.1)
            if net in ports and net not in trunk_x and net not in labelled:
                label(top, net, METAL2_PIN, METAL2_LABEL, x0, ty - 0.1, x1, ty + 0.1)
                labelled.add(net)
        y = base + height + 0.6

    # TRUNKS AND PORT LABELS
    for net, x in trunk_x.items():
        ys = [ty for (index, name), ty in track_y.items() if name == net]
        y0, y1 = min(ys) - 0.145, max(ys) + 0.145
        rect(top, METAL4, x - 0.1, y0, x + 0.1, y1)
        if net in ports:
            label(top, net, METAL4_PIN, METAL4_LABEL, x - 0.1, y0, x + 0.1, y1)
    return top


def main():
    parser = argparse.ArgumentParser(description="Draws the ring amplifier from its schematic.")
    parser.add_argument("--schematic", default=str(ROOT / "cells/ringamp.sp"))
    parser.add_argument("--out", default=str(ROOT / "build/layout/ringamp.gds"))
    args = parser.parse_args()

    ports, devices = read_subcircuit(args.schematic, CELL)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    kit = Kit(library)
    ordered = units_for(kit, devices)
    top = draw(ports, ordered, kit)
    for unit in ordered:
        library.add(unit.cell)
    library.add(top)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{args.out}: {len(devices)} devices, {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
