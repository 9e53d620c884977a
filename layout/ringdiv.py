"""Ring divider layout: four mirrored stage tiles around the block centre."""
import math
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "ringdiv.spice"
GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "capm": (89, 44),
    "rpm": (86, 20), "polyres": (66, 13),
}
PIN_TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def read_devices(path=SCHEMATIC):
    devices = {}
    for line in path.read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        devices[words[0].lower()] = {
            "nets": plain[:-1], "model": plain[-1],
            "w": float(params.get("w", 0)), "l": float(params.get("l", 0)),
            "nf": int(params.get("nf", 1)),
        }
    return devices


class Canvas:
    """Rectangles on one cell, in microns."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 > 0 and y1 - y0 > 0:
            number, kind = LAYERS[layer]
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))

    def box(self, layer, xc, yc, width, height):
        self.rect(layer, xc - width / 2, yc - height / 2, xc + width / 2, yc + height / 2)

    def label(self, layer, text, x, y):
        number, kind = PIN_TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))

    # contacts and vias, each with its landing pads

    def licon_column(self, xc, y0, y1):
        """Contacts on diffusion between y0 and y1 (the diffusion's edges), with li over them."""
        count = max(1, int((y1 - y0 - 0.12 + 0.17) // 0.34))
        span = count * 0.17 + (count - 1) * 0.17
        start = snap((y0 + y1) / 2 - span / 2)
        for index in range(count):
            bottom = start + index * 0.34
            self.rect("licon", xc - 0.085, bottom, xc + 0.085, bottom + 0.17)
        self.rect("li", xc - 0.085, start - 0.08, xc + 0.085, start + span + 0.08)
        return start - 0.08, start + span + 0.08

    def poly_contact(self, xc, yc):
        self.box("poly", xc, yc, 0.27, 0.33)
        self.box("licon", xc, yc, 0.17, 0.17)
        self.box("npc", xc, yc, 0.37, 0.37)
        self.box("li", xc, yc, 0.17, 0.33)

    def mcon(self, xc, yc):
        self.box("mcon", xc, yc, 0.17, 0.17)
        self.box("li", xc, yc, 0.17, 0.33)
        self.box("m1", xc, yc, 0.29, 0.29)

    def via1(self, xc, yc):
        self.box("via", xc, yc, 0.15, 0.15)
        self.box("m1", xc, yc, 0.26, 0.32)
        self.box("m2", xc, yc, 0.32, 0.26)

    def via2(self, xc, yc):
        self.box("via2", xc, yc, 0.2, 0.2)
        self.box("m2", xc, yc, 0.37, 0.37)
        self.box("m3", xc, yc, 0.5, 0.5)

    def via3(self, xc, yc):
        self.box("via3", xc, yc, 0.2, 0.2)
        self.box("m3", xc, yc, 0.5, 0.5)
        self.box("m4", xc, yc, 0.5, 0.5)

    def stack(self, xc, yc, top):
        """li up to the named metal at one point."""
        self.mcon(xc, yc)
        if top in ("m2", "m3", "m4"):
            self.via1(xc, yc)
        if top in ("m3", "m4"):
            self.via2(xc, yc)
        if top == "m4":
            self.via3(xc, yc)

    def wire(self, layer, points, width):
        """A Manhattan path of rectangles through the points."""
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if abs(xa - xb) < 1e-9:
                self.rect(layer, xa - width / 2, min(ya, yb) - width / 2, xa + width / 2, max(ya, yb) + width / 2)
            else:
                self.rect(layer, min(xa, xb) - width / 2, ya - width / 2, max(xa, xb) + width / 2, ya + width / 2)


END = 0.285      # diffusion from a contact column's outer edge to the gate
BETWEEN = 0.28   # contacted diffusion between two fingers
SPACE = 0.3      # between islands


def island_width(lengths):
    return 2 * END + sum(lengths) + BETWEEN * (len(lengths) - 1)


def island(canvas, kind, x0, y0, width, lengths, below=0.13, above=0.13, contacts=True):
    """Diffusion of one height with vertical fingers; returns the contact columns and fingers."""
    total = island_width(lengths)
    canvas.rect("diff", x0, y0, x0 + total, y0 + width)
    canvas.rect("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x0 + total + 0.125, y0 + width + 0.125)
    columns, fingers = [x0 + 0.145], []
    x = x0 + END
    for index, length in enumerate(lengths):
        canvas.rect("poly", x, y0 - below, x + length, y0 + width + above)
        fingers.append((x, x + length))
        x += length
        columns.append(x + (0.14 if index < len(lengths) - 1 else 0.14))
        x += BETWEEN if index < len(lengths) - 1 else END
    columns[-1] = x0 + total - 0.145
    li = []
    for column in columns:
        li.append(canvas.licon_column(column, y0, y0 + width) if contacts else None)
    return {"columns": columns, "fingers": fingers, "x0": x0, "x1": x0 + total, "y0": y0, "y1": y0 + width, "li": li}


def split(width, count):
    return snap(width / count)


def fingers_for(device, largest):
    count = max(device["nf"], math.ceil(device["w"] / largest - 1e-9))
    return count, split(device["w"], count)


def hold_fingers(device, height):
    """Fewest fingers no taller than the row, each on the drawing grid."""
    count = max(device["nf"], math.ceil(device["w"] / height - 1e-9))
    while abs(split(device["w"], count) * count - device["w"]) > 1e-6:
        count += 1
    return count, split(device["w"], count)


def ptap(canvas, xc, yc):
    canvas.box("tap", xc, yc, 0.41, 0.41)
    canvas.box("psdm", xc, yc, 0.66, 0.66)
    canvas.box("licon", xc, yc, 0.17, 0.17)
    canvas.box("li", xc, yc, 0.33, 0.33)


def ntap(canvas, xc, yc):
    canvas.box("tap", xc, yc, 0.41, 0.41)
    canvas.box("nsdm", xc, yc, 0.66, 0.66)
    canvas.box("licon", xc, yc, 0.17, 0.17)
    canvas.box("li", xc, yc, 0.33, 0.33)


def cmos_rows(canvas, x0, y0, columns, n_height, p_height):
    """Single-finger devices in an n row and a p row, each source left, gate, drain right.

    A column is {"n": (w, l), "p": (w, l), "pad": "n" or "p", "n_source": "rail" or
    "pad", "p_source": ...}. The vss rail (li) lies along y0, the vdd rail (li) along
    the top; gate pads sit in the gap, at "gn" for pad "n" and "gp" for pad "p".
    """
    vss = (y0, y0 + 0.25)
    yn = y0 + 0.45
    ygn = yn + n_height + 0.37
    ygp = ygn + 0.55
    yp0 = ygp + 0.40
    yp1 = yp0 + p_height
    vdd = (yp1 + 0.2, yp1 + 0.45)
    x = x0 + 0.8
    out = []
    for column in columns:
        lengths = [column[kind][1] for kind in "np" if column.get(kind)]
        level = ygn if column.get("pad", "n") == "n" else ygp
        entry = {"x0": x}
        for kind in "np":
            device = column.get(kind)
            if not device:
                continue
            w, length = device
            bottom = yn if kind == "n" else yp1 - w
            if kind == "n":
                below, above = 0.13, max(0.13, level + 0.165 - (bottom + w))
            else:
                below, above = max(0.13, bottom - (level - 0.165)), 0.13
            shape = island(canvas, kind, x, bottom, w, [length], below=below, above=above)
            source, drain = shape["columns"]
            if column.get(kind + "_source", "rail") == "rail":
                if kind == "n":
                    canvas.rect("li", source - 0.085, vss[0], source + 0.085, bottom + w / 2)
                else:
                    canvas.rect("li", source - 0.085, bottom + w / 2, source + 0.085, vdd[1])
            else:
                canvas.mcon(source, bottom + w / 2)
                entry[kind + "_source"] = (source, bottom + w / 2)
            canvas.mcon(drain, bottom + w / 2)
            entry[kind + "_drain"] = (drain, bottom + w / 2)
            entry[kind + "_finger"] = shape["fingers"][0]
            entry[kind + "_columns"] = (source, drain)
        finger = entry.get("n_finger") or entry.get("p_finger")
        if column.get("n") and column.get("p"):
            wide = (min(entry["n_finger"][0], entry["p_finger"][0]), max(entry["n_finger"][1], entry["p_finger"][1]))
            n_top = yn + column["n"][0] + (0.0 if column["n"][1] >= column["p"][1] else 0.08)
            p_bottom = yp1 - column["p"][0] - (0.0 if column["p"][1] >= column["n"][1] else 0.08)
            canvas.rect("poly", wide[0], n_top, wide[1], p_bottom)
            strap(canvas, entry["n_drain"][0], entry["n_drain"][1], entry["p_drain"][1])
            finger = wide
        source_x = (entry.get("n_columns") or entry.get("p_columns"))[0]
        gate_pad(canvas, finger, source_x, level)
        entry["gate"] = (source_x, level)
        width = island_width([max(lengths)])
        x += width + SPACE
        out.append(entry)
    x1 = x - SPACE + 0.2
    if any(column.get("n") for column in columns):
        canvas.rect("nsdm", x0 + 0.8 - 0.125, yn - 0.125, x1 - 0.2 + 0.125, yn + n_height + 0.125)
    canvas.rect("psdm", x0 + 0.8 - 0.125, yp1 - p_height - 0.125, x1 - 0.2 + 0.125, yp1 + 0.125)
    canvas.rect("li", x0 + 0.2, vss[0], x1, vss[1])
    canvas.rect("li", x0 + 0.2, vdd[0], x1, vdd[1])
    ptap(canvas, x0 + 0.45, vss[0] - 0.35)
    canvas.rect("li", x0 + 0.3, vss[0] - 0.35, x0 + 0.6, vss[1])
    ntap(canvas, x0 + 0.45, vdd[1] + 0.35)
    canvas.rect("li", x0 + 0.3, vdd[0], x0 + 0.6, vdd[1] + 0.35)
    canvas.rect("nwell", x0, yp0 - 0.6, x1 + 0.2, vdd[1] + 0.75)
    return {"vss": vss, "vdd": vdd, "ygn": ygn, "ygp": ygp, "x1": x1 + 0.2, "top": vdd[1] + 0.75,
            "bottom": vss[0] - 0.7, "columns": out, "yn": yn, "yp1": yp1}


def strap(canvas, x, y0, y1, width=0.17):
    canvas.rect("m1", x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def gate_pad(canvas, finger, x, y):
    """Poly from a finger sideways to a contact at (x, y), up to metal 1."""
    canvas.rect("poly", min(finger[0], x - 0.135), y - 0.165, max(finger[1], x + 0.135), y + 0.165)
    canvas.poly_contact(x, y)
    canvas.mcon(x, y)


def bank(canvas, x0, ybar, units, trims_below, trims_above):
    """Trim loads of one ring node: two rows of nfets whose gates meet in one poly bar.

    units: list of (bit, width per finger, length, fingers, row). Row 0 lies under the
    bar with its rails below, row 1 above it with its rails above. Each island's
    rail reaches its trim track (metal 2) through its own via; returns the tracks'
    ends and the bar's contact.
    """
    rows = {0: [], 1: []}
    for unit in units:
        rows[unit[4]].append(unit)
    tracks = {}
    bar_low, bar_high = ybar - 0.085 - 0.13, ybar + 0.085 + 0.13
    right = x0
    for row, members in rows.items():
        x = x0 + 0.6
        tall = max(unit[1] for unit in members)
        for bit, width, length, count, _ in members:
            if row == 0:
                y0 = bar_low - width
                shape = island(canvas, "n", x, y0, width, [length] * count, below=0.13, above=bar_low - (y0 + width) + 0.3)
            else:
                y0 = bar_high
                shape = island(canvas, "n", x, y0, width, [length] * count, below=0.3, above=0.13)
            level = (bar_low - tall - 0.45) if row == 0 else (bar_high + tall + 0.2)
            rail = (level, level + 0.25)
            for column in shape["columns"]:
                if row == 0:
                    canvas.rect("li", column - 0.085, rail[0], column + 0.085, y0 + width / 2)
                else:
                    canvas.rect("li", column - 0.085, y0 + width / 2, column + 0.085, rail[1])
            canvas.rect("li", shape["columns"][0] - 0.085, rail[0], shape["columns"][-1] + 0.085, rail[1])
            order = trims_below if row == 0 else trims_above
            slot = order.index(bit)
            track = (rail[0] - 0.45 - 0.45 * slot) if row == 0 else (rail[1] + 0.45 + 0.45 * slot)
            via_x = shape["columns"][0]
            canvas.mcon(via_x, (rail[0] + rail[1]) / 2)
            strap(canvas, via_x, (rail[0] + rail[1]) / 2, track)
            canvas.via1(via_x, track)
            tracks.setdefault(bit, []).append((via_x, track))
            x = shape["x1"] + SPACE
            right = max(right, shape["x1"])
    canvas.rect("poly", x0 + 0.6 + END - 0.2, ybar - 0.085, right - END + 0.2, ybar + 0.085)
    low = bar_low - max(unit[1] for unit in rows[0]) - 0.125
    high = bar_high + max(unit[1] for unit in rows[1]) + 0.125
    canvas.rect("nsdm", x0 + 0.6 - 0.125, low, right + 0.125, high)
    contact_x = x0 + 0.3
    canvas.rect("poly", contact_x - 0.135, ybar - 0.085, x0 + 0.6 + END, ybar + 0.085)
    canvas.poly_contact(contact_x, ybar)
    canvas.mcon(contact_x, ybar)
    canvas.via1(contact_x, ybar)
    return {"tracks": tracks, "gate": (contact_x, ybar), "right": right}


def resistor(canvas, x0, yc, body):
    """High-resistance poly, 0.35 um wide, horizontal; returns its two li ends."""
    head = 2.08
    x1 = x0 + head + body + head
    canvas.rect("poly", x0, yc - 0.175, x1, yc + 0.175)
    canvas.rect("polyres", x0 + head, yc - 0.175, x0 + head + body, yc + 0.175)
    canvas.rect("rpm", x0 - 0.2, yc - 0.635, x1 + 0.2, yc + 0.635)
    canvas.rect("psdm", x0 - 0.2, yc - 0.635, x1 + 0.2, yc + 0.635)
    canvas.rect("npc", x0 - 0.095, yc - 0.27, x1 + 0.095, yc + 0.27)
    ends = []
    for start in (x0 + 0.08, x1 - 2.08):
        canvas.rect("licon", start, yc - 0.095, start + 2.0, yc + 0.095)
        canvas.rect("li", start - 0.08, yc - 0.175, start + 2.08, yc + 0.175)
        ends.append(start + 1.0)
    return ends, x1


def mim(canvas, x0, y0, side):
    """MIM capacitor: capm on metal 3 (bottom plate), top plate up to metal 4."""
    canvas.rect("m3", x0 - 0.2, y0 - 0.2, x0 + side + 0.2, y0 + side + 0.2)
    canvas.rect("capm", x0, y0, x0 + side, y0 + side)
    canvas.rect("m4", x0 + 0.2, y0 + 0.2, x0 + side - 0.2, y0 + side - 0.2)
    count = int((side - 0.4 + 0.2) // 0.4)
    start = x0 + (side - (count * 0.2 + (count - 1) * 0.2)) / 2
    for i in range(count):
        for j in range(count):
            canvas.rect("via3", start + 0.4 * i, start - x0 + y0 + 0.4 * j, start + 0.4 * i + 0.2, start - x0 + y0 + 0.4 * j + 0.2)


CHANNEL = 1.0      # half-width of the channels between tiles
PITCH = 0.65       # metal 3 bus pitch
BUS = ["trimb0", "trimb1", "trimb2", "trimb3", "trimb4", "trimb5", "vss", "vdd", "ib_ring"]


def node_bank(devices, side, stage):
    units = []
    for bit in range(8):
        device = devices.get(f"xband{bit}{side}{stage}")
        if device:
            units.append([f"trimb{bit}", split(device["w"], device["nf"]), device["l"], device["nf"]])
    rows, totals = {0: [], 1: []}, {0: 0.0, 1: 0.0}
    for unit in sorted(units, key=lambda unit: -island_width([unit[2]] * unit[3])):
        row = 0 if totals[0] <= totals[1] else 1
        rows[row].append(unit)
        totals[row] += island_width([unit[2]] * unit[3]) + SPACE
    placed = []
    for row, members in rows.items():
        for unit in members:
            placed.append(tuple(unit) + (row,))
    below = [unit[0] for unit in placed if unit[4] == 0]
    above = [unit[0] for unit in placed if unit[4] == 1]
    return placed, below, above


def stage_tile(stage, devices):
    """One stage in the tile frame: block centre at the origin, tile towards +x and +y."""
    canvas = Canvas(f"ringdiv_stage{stage}")
    part = lambda base: devices[f"{base}{stage}"]
    g = CHANNEL
    pins = {}
    na, pa, cna, cpa = part("xna"), part("xpa"), part("xcrossna"), part("xcrosspa")
    header = part("xheader")
    node_a, node_b = pa["nets"][0], part("xpb")["nets"][0]
    holds = {}
    for name, device in devices.items():
        if name.startswith("xhold") and device["nets"][0] in (node_a, node_b):
            holds["a" if device["nets"][0] == node_a else "b"] = device
    if "b" in holds and "nfet" in holds["b"]["model"]:
        raise SystemExit("ringdiv layout: an nfet hold on a b node has no slot")

    # rows of the core
    count = max(math.ceil(pa["w"] / 2.0 - 1e-9), math.ceil(na["w"] / 2.0 - 1e-9), pa["nf"], na["nf"])
    count += count % 2
    fn, fp = split(na["w"], count), split(pa["w"], count)
    n_height, p_height = max(fn, cna["w"]), max(fp, cpa["w"])

    # a hold is folded to its row's height, and every tile keeps slots as wide as the widest hold
    def fold(device):
        return hold_fingers(device, n_height if "nfet" in device["model"] else p_height)

    slots = {"a": island_width([0.15]), "b": island_width([0.15])}
    for name, device in devices.items():
        if not name.startswith("xhold"):
            continue
        side = "a" if any(devices[f"xpa{other}"]["nets"][0] == device["nets"][0] for other in range(4)) else "b"
        fingers, _ = fold(device)
        slots[side] = max(slots[side], island_width([device["l"]] * fingers))
    yn = g + 1.0
    ya = yn + n_height + 0.37
    yb = ya + 0.55
    ypt = yb + 0.40 + p_height
    narrow = min(fp, cpa["w"])
    if narrow < 0.72:
        raise SystemExit("ringdiv layout: p fingers under 0.72 um leave no room for the b track beside a hold's supply")
    yp = ypt - narrow + 0.2
    vss_rail = (yn - 0.45, yn - 0.2)
    top_rail = (ypt + 0.2, ypt + 0.45)

    def core_island(x, lengths, nw, pw, n=True, p=True, n_above=0.13, p_below=0.13):
        shapes = {}
        if n:
            shapes["n"] = island(canvas, "n", x, yn, nw, lengths, above=n_above)
        if p:
            shapes["p"] = island(canvas, "p", x, ypt - pw, pw, lengths, below=p_below)
        if n and p:
            for left, right in shapes["n"]["fingers"]:
                canvas.rect("poly", left, yn + nw, right, ypt - pw)
        return shapes

    def sources(shapes, columns):
        for index in columns:
            if "n" in shapes:
                column = shapes["n"]["columns"][index]
                canvas.rect("li", column - 0.085, vss_rail[0], column + 0.085, shapes["n"]["y0"] + 0.2)
            if "p" in shapes:
                column = shapes["p"]["columns"][index]
                canvas.rect("li", column - 0.085, shapes["p"]["y1"] - 0.2, column + 0.085, top_rail[1])

    def drains(shapes, columns, nw, pw):
        points = []
        for index in columns:
            column = shapes["n"]["columns"][index]
            canvas.mcon(column, yn + nw / 2)
            canvas.mcon(column, yp)
            strap(canvas, column, yn + nw / 2, yp)
            points.append(column)
        return points

    # hold of the a node, left of the core: an nfet in the n row or a pfet in the p row
    # sources on the even columns, drains on the odd ones
    x = g + 0.25
    a_left = None
    if "a" in holds:
        hold = holds["a"]
        fingers, width = fold(hold)
        if "nfet" in hold["model"]:
            shape = island(canvas, "n", x, yn, width, [hold["l"]] * fingers, above=yb + 0.165 - (yn + width))
            for source in shape["columns"][0::2]:
                canvas.rect("li", source - 0.085, vss_rail[0], source + 0.085, yn + width / 2)
            middle, link = yn + width / 2, yn + fn / 2
        else:
            shape = island(canvas, "p", x, ypt - width, width, [hold["l"]] * fingers,
                           below=(ypt - width) - yb + 0.165)
            supply_y = ypt - 0.15
            for source in shape["columns"][0::2]:
                canvas.mcon(source, supply_y)
            canvas.rect("m1", shape["columns"][0] - 0.085, supply_y - 0.085, shape["columns"][-1] + 0.085, supply_y + 0.085)
            canvas.via1(shape["columns"][0::2][-1], supply_y)
            pins["hold_a_supply"] = (shape["columns"][0::2][-1], supply_y)
            middle = link = yp
        source = shape["columns"][0]
        canvas.rect("poly", source - 0.135, yb - 0.075, shape["fingers"][-1][1], yb + 0.075)
        gate_pad(canvas, shape["fingers"][0], source, yb)
        canvas.via1(source, yb)
        pins["hold_a"] = ((source, yb), hold["nets"][1])
        hold_drains = shape["columns"][1::2]
        for drain in hold_drains:
            canvas.mcon(drain, middle)
        canvas.rect("m1", hold_drains[0] - 0.085, middle - 0.085, hold_drains[-1] + 0.085, middle + 0.085)
        strap(canvas, hold_drains[-1], middle, link, width=0.29)
        a_left = (hold_drains[-1], link)
    x += slots["a"] + SPACE

    # a side: main inverter and cross device (drain, gate, source)
    lengths = [na["l"]] * count
    a_main = core_island(x, lengths, fn, fp)
    sources(a_main, range(0, count + 1, 2))
    a_drains = drains(a_main, range(1, count + 1, 2), fn, fp)
    first = a_main["n"]["columns"][0]
    canvas.rect("poly", first - 0.135, yb - 0.075, a_main["n"]["fingers"][-1][1], yb + 0.075)
    gate_pad(canvas, a_main["n"]["fingers"][0], first, yb)
    canvas.via1(first, yb)
    pins["in_a"] = (first, yb)
    x = a_main["n"]["x1"] + SPACE
    a_cross = core_island(x, [cna["l"]], cna["w"], cpa["w"])
    sources(a_cross, [1])
    a_drains += drains(a_cross, [0], cna["w"], cpa["w"])
    cross_gate_b = a_cross["n"]["columns"][1]
    gate_pad(canvas, a_cross["n"]["fingers"][0], cross_gate_b, yb)
    canvas.via1(cross_gate_b, yb)
    x = a_cross["n"]["x1"] + SPACE

    # b side: cross device (source, gate, drain) and main inverter
    b_cross = core_island(x, [cna["l"]], cna["w"], cpa["w"])
    sources(b_cross, [0])
    b_drains = drains(b_cross, [1], cna["w"], cpa["w"])
    cross_gate_a = b_cross["n"]["columns"][0]
    gate_pad(canvas, b_cross["n"]["fingers"][0], cross_gate_a, ya)
    canvas.via1(cross_gate_a, ya)
    x = b_cross["n"]["x1"] + SPACE
    b_main = core_island(x, lengths, fn, fp)
    sources(b_main, range(0, count + 1, 2))
    b_drains += drains(b_main, range(1, count + 1, 2), fn, fp)
    first = b_main["n"]["columns"][0]
    canvas.rect("poly", first - 0.135, yb - 0.075, b_main["n"]["fingers"][-1][1], yb + 0.075)
    gate_pad(canvas, b_main["n"]["fingers"][0], first, yb)
    canvas.via1(first, yb)
    pins["in_b"] = (first, yb)
    x = b_main["n"]["x1"] + SPACE

    # hold of the b node, a pfet: drains on the even columns, sources on the odd ones
    b_right = b_drains[-1]
    x += 0.1
    if "b" in holds:
        hold = holds["b"]
        fingers, width = fold(hold)
        shape = island(canvas, "p", x, ypt - width, width, [hold["l"]] * fingers,
                       below=(ypt - width) - yb + 0.165)
        drain = shape["columns"][0]
        for column in shape["columns"][0::2]:
            canvas.mcon(column, yp)
        canvas.rect("poly", drain - 0.135, yb - 0.075, shape["fingers"][-1][1], yb + 0.075)
        gate_pad(canvas, shape["fingers"][0], drain, yb)
        canvas.via1(drain, yb)
        pins["hold_b"] = ((drain, yb), hold["nets"][1])
        supply_y = ypt - 0.15
        supplies = shape["columns"][1::2]
        for column in supplies:
            canvas.mcon(column, supply_y)
        canvas.rect("m1", supplies[0] - 0.085, supply_y - 0.085, supplies[-1] + 0.085, supply_y + 0.085)
        canvas.via1(supplies[-1], supply_y)
        pins["hold_b_supply"] = (supplies[-1], supply_y)
        b_right = shape["columns"][0::2][-1]
    x += slots["b"] + SPACE
    core_right = x - SPACE
    canvas.rect("nsdm", g + 0.25 - 0.125, yn - 0.125, core_right + 0.125, yn + n_height + 0.125)
    canvas.rect("psdm", g + 0.25 - 0.125, ypt - p_height - 0.125, core_right + 0.125, ypt + 0.125)

    tile_yn = yn
    # node tracks: a on metal 2 at ya, b on metal 2 at yb and metal 1 at yp
    a_start = a_left if a_left is not None else a_drains[0]
    for column in a_drains:
        canvas.via1(column, ya)
    canvas.rect("m2", cross_gate_b - 0.16, yb - 0.07, b_drains[0] + 0.16, yb + 0.07)
    canvas.via1(b_drains[0], yb)
    canvas.rect("m1", b_drains[0] - 0.085, yp - 0.085, b_right + 0.085, yp + 0.085)
    pins["out_a"] = (a_drains[0], ya)
    pins["a_start"] = (a_drains[0], ya)
    if a_left:
        canvas.rect("m1", a_left[0] - 0.085, a_left[1] - 0.085, a_drains[0], a_left[1] + 0.085)
    pins["out_b"] = (cross_gate_b, yb)

    # rails of the core
    canvas.rect("li", g + 0.1, vss_rail[0], core_right, vss_rail[1])
    for tap_x in (a_main["n"]["x0"] + 0.3, b_main["n"]["x1"] - 0.3):
        ptap(canvas, tap_x, yn - 0.75)
        canvas.rect("li", tap_x - 0.165, yn - 0.75, tap_x + 0.165, vss_rail[1])

    # header: sources to vdd over the gate bar, drains down to the top rail
    # as many fingers as fit over the core, at most 5 um each
    xh = a_main["p"]["x0"] + 0.75
    fit = int((core_right - xh - 2 * END + BETWEEN) // (header["l"] + BETWEEN))
    header_count = max(header["nf"], math.ceil(header["w"] / 5.0 - 1e-9), min(fit, math.ceil(header["w"] / 2.5 - 1e-9)))
    header_count += header_count % 2
    fh = split(header["w"], header_count)
    yh0 = ypt + 0.65
    yh1 = yh0 + fh
    shape = island(canvas, "p", xh, yh0, fh, [header["l"]] * header_count, above=0.46)
    canvas.rect("poly", shape["fingers"][0][0], yh1 + 0.13, shape["fingers"][-1][1], yh1 + 0.50)
    contacts = shape["columns"][1::2]
    canvas.rect("li", a_main["p"]["columns"][0] - 0.085, top_rail[0],
                max(b_main["p"]["columns"][-1], contacts[-1]) + 0.085, top_rail[1])
    for column in contacts:
        canvas.box("licon", column, yh1 + 0.335, 0.17, 0.17)
        canvas.rect("li", column - 0.085, top_rail[0], column + 0.085, yh0 + 0.1)
    canvas.rect("npc", contacts[0] - 0.185, yh1 + 0.15, contacts[-1] + 0.185, yh1 + 0.52)
    gate_x = shape["x1"] + 0.45
    canvas.rect("li", contacts[0] - 0.165, yh1 + 0.25, gate_x + 0.085, yh1 + 0.42)
    canvas.mcon(gate_x, yh1 + 0.335)
    canvas.via1(gate_x, yh1 + 0.335)
    vdd_rail = (yh1 + 0.65, yh1 + 0.95)
    for column in shape["columns"][0::2]:
        canvas.mcon(column, yh0 + fh / 2)
        strap(canvas, column, yh0 + fh / 2, vdd_rail[1])
    ntap(canvas, a_main["p"]["x0"] + 0.2, yh0 + 0.3)
    canvas.mcon(a_main["p"]["x0"] + 0.2, yh0 + 0.3)
    strap(canvas, a_main["p"]["x0"] + 0.2, yh0 + 0.3, vdd_rail[1])
    header_right = gate_x + 0.3
    nwell = (g - 0.05, ypt - p_height - 0.3, max(header_right, core_right) + 0.3, yh1 + 0.5)
    canvas.rect("nwell", *nwell)
    for key in ("hold_a_supply", "hold_b_supply"):
        if key in pins:
            supply_x, supply_y = pins[key]
            canvas.rect("m2", supply_x - 0.07, supply_y, supply_x + 0.07, vdd_rail[0] + 0.15)
            # both pads flat, so neither leaves a notch beside a header strap on the rail
            canvas.box("via", supply_x, vdd_rail[0] + 0.15, 0.15, 0.15)
            canvas.box("m1", supply_x, vdd_rail[0] + 0.15, 0.32, 0.26)
            canvas.box("m2", supply_x, vdd_rail[0] + 0.15, 0.32, 0.26)
    if "hold_b" in pins:
        (pad_x, pad_y), _ = pins["hold_b"]
        canvas.rect("m2", pad_x - 0.07, pad_y, pad_x + 0.07, ypt + 0.35)
        pins["hold_b_up"] = (pad_x, ypt + 0.35)
    pins["header_gate"] = (gate_x, yh1 + 0.335)

    layout = {"canvas": canvas, "pins": pins, "ya": ya, "yb": yb, "yp": yp, "yn": yn, "ypt": ypt,
              "yh0": yh0, "yh1": yh1, "vss_rail": vss_rail, "vdd_rail": vdd_rail,
              "core_right": max(core_right, header_right), "a_drains": a_drains, "b_drains": b_drains,
              "xh": xh, "nwell": nwell, "header_x1": shape["x1"], "gate_x": gate_x, "b_right": b_right}
    return layout


def dummy_columns(devices, side, stage):
    names = {role: f"xdummy{role}{side}{stage}" for role in ("p", "n", "pair", "p2", "n2")}
    if names["p"] not in devices:
        return None
    size = lambda role: (devices[names[role]]["w"], devices[names[role]]["l"])
    return [
        {"n": size("n"), "p": size("p"), "pad": "n"},
        {"n": size("n2"), "p": size("p2"), "pad": "p"},
        {"n": size("pair"), "pad": "p"},
    ]


def dummy_size(devices):
    for stage in range(4):
        columns = dummy_columns(devices, "a", stage)
        if columns:
            return columns
    return None


def finish_tile(tile, stage, devices):
    canvas, pins = tile["canvas"], tile["pins"]
    g = CHANNEL
    ya, yp = tile["ya"], tile["yp"]
    x_right = tile["core_right"] + 1.3
    template = dummy_size(devices)
    n_dummy = max(column["n"][0] for column in template) if template else 0
    p_dummy = max(column["p"][0] for column in template if column.get("p")) if template else 0
    dummy_width = sum(island_width([max(column["n"][1], column.get("p", (0, 0))[1])]) + SPACE for column in template) + 1.2 if template else 0

    # bank a, its bar near the a track
    bank_x = x_right + dummy_width + 0.3
    placed_a, below_a, above_a = node_bank(devices, "a", stage)
    tall_below = max(unit[1] for unit in placed_a if unit[4] == 0)
    tall_above = max(unit[1] for unit in placed_a if unit[4] == 1)
    reach_below = 0.215 + tall_below + 0.45 + 0.45 * len(below_a) + 0.2
    reach_above = 0.215 + tall_above + 0.45 + 0.45 * len(above_a) + 0.2
    bar_a = max(ya, g + 0.2 + reach_below)
    bank_a = bank(canvas, bank_x, bar_a, placed_a, below_a, above_a)

    # dummy a: its input on the a track
    lower_top = bar_a + reach_above
    dummy_a_y0 = tile["vss_rail"][0]
    dummy_top = n_dummy + p_dummy + 2.97
    dummy_vdd = n_dummy + p_dummy + 2.095
    vdd_line_a = max(dummy_a_y0 + dummy_vdd, lower_top + 0.35)
    lower_top = max(lower_top, vdd_line_a + 0.3)
    columns_a = dummy_columns(devices, "a", stage)
    rows_a = rows_b = None
    if template:
        lower_top = max(lower_top, dummy_a_y0 + dummy_top)
    if columns_a:
        rows_a = cmos_rows(canvas, x_right, dummy_a_y0, columns_a, n_dummy, p_dummy)
        nwell = tile["nwell"]
        canvas.rect("nwell", nwell[2] - 0.1, max(nwell[1], rows_a["ygp"] - 0.2), x_right + 0.1, min(nwell[3], rows_a["top"]))
        pad_x, pad_y = rows_a["columns"][0]["gate"]
        canvas.via1(pad_x, pad_y)
        canvas.rect("m2", pad_x - 0.16, min(pad_y, ya) - 0.13, pad_x + 0.16, max(pad_y, ya) + 0.13)

    # a track
    swap = stage in SWAPPED
    if swap and columns_a:
        raise SystemExit("ringdiv layout: a stage with dummy loads keeps its a node on the lower bank")
    rise_x = x_right - 0.35
    if swap:
        # the stub runs below the a track, clear of the b node's line to the lower bank
        canvas.rect("m2", pins["a_start"][0] - 0.16, ya - 0.07, rise_x + 0.07, ya + 0.07)
        canvas.rect("m2", rise_x - 0.07, ya - 0.72, rise_x + 0.07, ya)
        canvas.rect("m2", rise_x - 0.07, ya - 0.72, rise_x + 0.07 + A_STUB[stage], ya - 0.58)
    else:
        canvas.rect("m2", pins["a_start"][0] - 0.16, ya - 0.07, bank_a["gate"][0] + 0.07 + A_STUB[stage], ya + 0.07)
        canvas.rect("m2", bank_a["gate"][0] - 0.16, min(ya, bar_a) - 0.07, bank_a["gate"][0] + 0.16, max(ya, bar_a) + 0.07)

    # upper band: bank b and dummy b, b rising beside the core
    placed_b, below_b, above_b = node_bank(devices, "b", stage)
    bar_b = max(lower_top + 0.4 + reach_below, tile["nwell"][3] + 0.95)
    if template:
        bar_b = max(bar_b, dummy_a_y0 + dummy_top + 0.95)
    columns_b = dummy_columns(devices, "b", stage)
    if template:
        dummy_b_y0 = bar_b - 0.82 - n_dummy
        if dummy_b_y0 - 0.7 < lower_top + 0.3:
            shift = lower_top + 0.3 - (dummy_b_y0 - 0.7)
            bar_b += shift
            dummy_b_y0 += shift
    bank_b = bank(canvas, bank_x, bar_b, placed_b, below_b, above_b)
    if columns_b:
        rows_b = cmos_rows(canvas, x_right, dummy_b_y0, columns_b, n_dummy, p_dummy)
        canvas.via1(*rows_b["columns"][0]["gate"])
    if swap:
        # the b node drops past the a node's rise to the lower bank
        drop_x = rise_x + 0.6
        canvas.rect("m1", tile["b_right"] - 0.085, yp - 0.085, drop_x + 0.085, yp + 0.085)
        canvas.via1(drop_x, yp)
        canvas.rect("m2", drop_x - 0.07, bar_a, drop_x + 0.07, yp)
        canvas.rect("m2", drop_x - 0.07, bar_a - 0.07, bank_a["gate"][0] + 0.07 + B_STUB[stage], bar_a + 0.07)
        canvas.rect("m2", rise_x - 0.07, ya, rise_x + 0.07, bar_b)
    else:
        canvas.rect("m1", tile["b_right"] - 0.085, yp - 0.085, rise_x + 0.085, yp + 0.085)
        canvas.via1(rise_x, yp)
        canvas.rect("m2", rise_x - 0.07, yp, rise_x + 0.07, bar_b)
    canvas.rect("m2", rise_x - 0.07, bar_b - 0.07, bank_b["gate"][0] + 0.07, bar_b + 0.07)
    upper_top = bar_b + reach_above
    vdd_line_b = upper_top + 0.35
    if template:
        vdd_line_b = max(dummy_b_y0 + dummy_vdd, upper_top + 0.35)
        upper_top = max(upper_top, dummy_b_y0 + dummy_top, vdd_line_b + 0.3)

    # dummy loads: each output node drives the other's cross-tied pair
    if rows_a and rows_b:
        for rows in (rows_a, rows_b):
            first, second, pair = rows["columns"]
            drain_x = first["n_drain"][0]
            canvas.rect("m1", drain_x - 0.085, second["gate"][1] - 0.085, second["gate"][0], second["gate"][1] + 0.085)
            canvas.via1(drain_x, first["n_drain"][1])
            canvas.via1(pair["n_drain"][0], pair["n_drain"][1])
            canvas.rect("m2", drain_x, first["n_drain"][1] - 0.07, pair["n_drain"][0], first["n_drain"][1] + 0.07)
        pair_a, pair_b = rows_a["columns"][2], rows_b["columns"][2]
        for pad in (pair_a["gate"], pair_b["gate"]):
            canvas.via1(*pad)
            canvas.via2(*pad)
        # a's load output up to b's pair gate, b's down to a's pair gate
        up_x = pair_a["n_drain"][0] + 0.55
        canvas.rect("m2", pair_a["n_drain"][0], pair_a["n_drain"][1] - 0.07, up_x, pair_a["n_drain"][1] + 0.07)
        canvas.via2(up_x, pair_a["n_drain"][1])
        canvas.rect("m3", up_x - 0.15, pair_a["n_drain"][1], up_x + 0.15, pair_b["gate"][1])
        canvas.rect("m3", pair_b["gate"][0] - 0.15, pair_b["gate"][1] - 0.15, up_x + 0.15, pair_b["gate"][1] + 0.15)
        down_x = rows_b["columns"][0]["n_drain"][0]
        canvas.via2(down_x, rows_b["columns"][0]["n_drain"][1])
        canvas.rect("m3", down_x - 0.15, pair_a["gate"][1] - 0.15, down_x + 0.15, rows_b["columns"][0]["n_drain"][1])
        canvas.rect("m3", down_x - 0.15, pair_a["gate"][1] - 0.15, pair_a["gate"][0] + 0.15, pair_a["gate"][1] + 0.15)
    tile.update({"vdd_lines": (vdd_line_a, vdd_line_b), "bank_a": bank_a, "bank_b": bank_b, "rows_a": rows_a, "rows_b": rows_b,
                 "upper_top": upper_top, "bank_x": bank_x, "bar_a": bar_a, "bar_b": bar_b})
    return tile


def bus_via(canvas, x, y):
    canvas.box("via2", x, y, 0.2, 0.2)
    canvas.box("m2", x, y, 0.37, 0.37)
    canvas.box("m3", x, y, 0.33, 0.5)


def crown_tile(tile, stage, devices):
    """Injection capacitor over the header, bias resistor above, bus at the far edge."""
    canvas, pins = tile["canvas"], tile["pins"]
    couple = devices[f"xcouple{stage}"]
    bias = devices[f"xbias{stage}"]
    side = couple["w"]
    vdd_rail = tile["vdd_rail"]
    gate_x, gate_y = pins["header_gate"]

    # injection capacitor: bottom plate reached from the header's gate
    cap_x0 = gate_x - 0.9 - side
    cap_y0 = vdd_rail[1] + 0.6
    mim(canvas, cap_x0, cap_y0, side)
    canvas.rect("m3", cap_x0 + side, cap_y0 - 0.2, gate_x + 0.25, cap_y0 + 0.6)
    canvas.rect("m2", gate_x - 0.07, gate_y, gate_x + 0.07, cap_y0 + 0.2)
    canvas.via2(gate_x, cap_y0 + 0.2)
    pins["inj"] = (cap_x0 + side / 2, cap_y0 + side / 2)

    # bias resistor in two series legs above everything
    body = snap(bias["l"] / 2)
    base = max(tile["upper_top"], cap_y0 + side + 0.2) + 1.0
    leg_x0 = gate_x - 1.08
    ends_low, leg_x1 = resistor(canvas, leg_x0, base, body)
    ends_high, _ = resistor(canvas, leg_x0, base + 1.0, body)
    canvas.rect("li", ends_low[1] + 0.9, base, ends_low[1] + 1.08, base + 1.0)
    canvas.rect("li", ends_low[1] - 1.08, base + 0.1, ends_low[1] + 1.08, base + 0.175)
    canvas.stack(ends_low[0], base, "m2")
    canvas.rect("m2", gate_x - 0.07, cap_y0 + 0.2, gate_x + 0.07, base)
    canvas.stack(ends_high[0] + 0.6, base + 1.0, "m2")
    top = base + 1.0 + 0.9

    # bus at the far edge
    bus_x0 = max(tile["bank_a"]["right"], tile["bank_b"]["right"], leg_x1) + 1.0
    bus = {net: bus_x0 + PITCH * index for index, net in enumerate(BUS)}
    for net, x in bus.items():
        canvas.rect("m3", x - 0.165, 0.0, x + 0.165, top)
    canvas.rect("m2", ends_high[0] + 0.6 - 0.07, base + 1.0 - 0.07, bus["ib_ring"] + 0.185, base + 1.0 + 0.07)
    bus_via(canvas, bus["ib_ring"], base + 1.0)
    for bank_name in ("bank_a", "bank_b"):
        for bit, ends in tile[bank_name]["tracks"].items():
            for x, y in ends:
                canvas.rect("m2", x - 0.16, y - 0.07, bus[bit] + 0.185, y + 0.07)
                bus_via(canvas, bus[bit], y)

    # supplies to the bus
    vdd_x = tile["core_right"] + 0.4
    vdd_y = base - 0.7
    canvas.rect("m1", CHANNEL + 0.1, vdd_rail[0], vdd_x + 0.15, vdd_rail[1])
    canvas.via1(vdd_x, (vdd_rail[0] + vdd_rail[1]) / 2)
    canvas.rect("m2", vdd_x - 0.07, vdd_rail[0], vdd_x + 0.07, vdd_y)
    canvas.rect("m2", vdd_x - 0.07, vdd_y - 0.07, bus["vdd"] + 0.185, vdd_y + 0.07)
    bus_via(canvas, bus["vdd"], vdd_y)
    vss_rail = tile["vss_rail"]
    vss_y = (vss_rail[0] + vss_rail[1]) / 2
    canvas.rect("li", CHANNEL + 0.1, vss_rail[0], bus["vss"] + 0.2, vss_rail[1])
    canvas.mcon(bus["vss"], vss_y)
    canvas.via1(bus["vss"], vss_y)
    bus_via(canvas, bus["vss"], vss_y)
    for rows in (tile["rows_a"], tile["rows_b"]):
        if not rows:
            continue
        rail = rows["vss"]
        y = (rail[0] + rail[1]) / 2
        canvas.rect("li", rows["x1"] - 0.5, rail[0], bus["vss"] + 0.2, rail[1])
        canvas.mcon(bus["vss"], y)
        canvas.via1(bus["vss"], y)
        bus_via(canvas, bus["vss"], y)
        rail = rows["vdd"]
        y = (rail[0] + rail[1]) / 2
        line = tile["vdd_lines"][0 if rows is tile["rows_a"] else 1]
        canvas.mcon(rows["x1"] - 0.5, y)
        canvas.via1(rows["x1"] - 0.5, y)
        canvas.rect("m2", rows["x1"] - 0.57, y, rows["x1"] - 0.43, line)
        canvas.rect("m2", rows["x1"] - 0.57, line - 0.07, bus["vdd"] + 0.185, line + 0.07)
        bus_via(canvas, bus["vdd"], line)
    tile.update({"bus": bus, "top": top, "width": bus["ib_ring"] + 0.6})
    return tile


QUADRANT = {0: (-1, 1), 1: (1, 1), 2: (1, -1), 3: (-1, -1)}
# the b hops of these stages cross the vertical channel the long way, so their a node takes the upper bank
SWAPPED = (0, 2)
# dead-end runs on the node tracks, in um: each a node is evened with its heavier b node,
# and stage 2, which has neither holds nor dummy loads, with the other stages.
# Stage 2's runs also carry about 1.1 fF a node for the holds of stages 0 and 3, whose drains
# the wiring figures leave out; without it Q and Qb led I and Ib by 0.6 deg at the samplers.
A_STUB = {0: 4.5, 1: 6.3, 2: 15.6, 3: 2.5}
B_STUB = {0: 0.0, 1: 0.0, 2: 17.0, 3: 0.0}


def placed(cell, signs):
    rotation = 0 if signs[0] == 1 else math.pi
    reflect = signs[0] * signs[1] == -1
    return gdstk.Reference(cell, (0, 0), rotation=rotation, x_reflection=reflect)


def at(signs, point):
    return (signs[0] * point[0], signs[1] * point[1])


def hline(canvas, layer, x0, x1, y, width):
    canvas.rect(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vline(canvas, layer, x, y0, y1, width):
    canvas.rect(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def hop(canvas, start, end, y_turn):
    """Metal 3 from start to y_turn, metal 2 across, metal 3 on to end; vias at the three corners."""
    canvas.via2(*start)
    vline(canvas, "m3", start[0], start[1], y_turn, 0.3 if abs(start[1] - y_turn) > 0.8 else 0.5)
    canvas.via2(start[0], y_turn)
    hline(canvas, "m2", start[0], end[0], y_turn, 0.37 if abs(start[0] - end[0]) < 0.8 else 0.14)
    canvas.via2(end[0], y_turn)
    vline(canvas, "m3", end[0], y_turn, end[1], 0.3 if abs(end[1] - y_turn) > 0.8 else 0.5)
    canvas.via2(*end)


def build(devices=None):
    devices = devices or read_devices()
    library = gdstk.Library("ringdiv")
    top = Canvas("ringdiv")
    tiles = {}
    for stage in range(4):
        tile = stage_tile(stage, devices)
        finish_tile(tile, stage, devices)
        crown_tile(tile, stage, devices)
        tiles[stage] = tile
        library.add(tile["canvas"].cell)
        top.cell.add(placed(tile["canvas"].cell, QUADRANT[stage]))
    pin = lambda stage, name: at(QUADRANT[stage], tiles[stage]["pins"][name])
    reference = tiles[1]
    ya, yb = reference["ya"], reference["yb"]
    y_over = (reference["yb"] + reference["yp"]) / 2
    names = {stage: {key: devices[f"xp{side}{stage}"]["nets"][0] for key, side in (("a", "a"), ("b", "b"))} for stage in range(4)}

    # hops across the vertical channel: a nodes straight over, b nodes over the p rows
    for source, target in ((0, 1), (2, 3)):
        start, end = pin(source, "out_a"), pin(target, "in_a")
        sign = 1 if end[0] > 0 else -1
        jog = end[0] - sign * 0.5
        hline(top, "m2", start[0], jog, start[1], 0.14)
        top.via2(jog, start[1])
        vline(top, "m3", jog, start[1], end[1], 0.5)
        top.via2(jog, end[1])
        hline(top, "m2", jog, end[0], end[1], 0.14)
        ends = (pin(source, "out_b"), pin(target, "in_b"))
        hop(top, ends[0], ends[1], math.copysign(y_over, ends[0][1]))

    # hops across the horizontal channel: stage 1 to 2 straight, stage 3 to 0 crossed
    hop(top, pin(1, "out_a"), pin(2, "in_a"), 0.0)
    hop(top, pin(1, "out_b"), pin(2, "in_b"), 0.0)
    hop(top, pin(3, "out_a"), pin(0, "in_b"), -0.75)
    hop(top, pin(3, "out_b"), pin(0, "in_a"), 0.75)

    # injection: each net's two capacitors at equal distance from the block centre
    inj = {stage: pin(stage, "inj") for stage in range(4)}
    by_net = {}
    for stage in range(4):
        by_net.setdefault(devices[f"xcouple{stage}"]["nets"][0], []).append(stage)
    first, second = sorted(by_net.items())
    for net, stages in (first, second):
        p0, p1 = inj[stages[0]], inj[stages[1]]
        if p0[0] * p0[1] < 0:
            # upper left and lower right: across the top, down the centre line, across the bottom
            hline(top, "m4", p0[0], 0.0, p0[1], 0.5)
            vline(top, "m4", 0.0, p0[1], p1[1], 0.5)
            hline(top, "m4", 0.0, p1[0], p1[1], 0.5)
            top.label("m4", net, 0.0, p0[1] / 2)
        else:
            # upper right and lower left: down the sides, across the centre on metal 5
            vline(top, "m4", p0[0], p0[1], 0.0, 0.5)
            vline(top, "m4", p1[0], p1[1], 0.0, 0.5)
            for x in (p0[0], p1[0]):
                top.box("m4", x, 0.0, 1.2, 1.2)
                top.box("via4", x, 0.0, 0.8, 0.8)
                top.box("m5", x, 0.0, 1.6, 1.6)
            hline(top, "m5", p0[0], p1[0], 0.0, 1.6)
            top.label("m5", net, 0.0, 0.0)

    # reset holds: en down the channel at +0.55, enb at -0.55
    lines = {"en": 0.55, "enb": -0.55}
    lowest = {"en": tiles[1]["top"], "enb": tiles[1]["top"]}
    for stage, tile in tiles.items():
        signs = QUADRANT[stage]
        for key in ("hold_a", "hold_b"):
            if key not in tile["pins"]:
                continue
            pad, net = tile["pins"][key]
            start = at(signs, tile["pins"][key + "_up"] if key == "hold_b" else pad)
            hline(top, "m2", start[0], lines[net], start[1], 0.14)
            top.via2(lines[net], start[1])
            lowest[net] = min(lowest[net], start[1])
    y_strip = tiles[1]["top"] + 2.4
    rows, entries, ib_y = control_strip(top, tiles, devices, y_strip)
    join_buses(top, tiles, rows, entries, ib_y, (lines["en"], lowest["en"]), (lines["enb"], lowest["enb"]))

    # ring outputs
    for stage in (0, 2):
        for key, name in (("a", "out_a"), ("b", "out_b")):
            x, y = pin(stage, name)
            top.label("m2", names[stage][key], x, y)
    tiles["top"] = top
    return library, top, tiles


def control_strip(top, tiles, devices, y0):
    """Bias diodes, enable and trim inverters above the upper tiles."""
    size = lambda name: (devices[name]["w"], devices[name]["l"])
    order = ["en", "xdiode", "xdiodeslow", "xslowswitch", "trim6"] + [f"trim{bit}" for bit in range(6)]
    columns = []
    for name in order:
        if name == "en" or name.startswith("trim"):
            prefix = "xen" if name == "en" else "xtrim"
            suffix = "" if name == "en" else name[4:]
            columns.append({"n": size(f"{prefix}n{suffix}"), "p": size(f"{prefix}p{suffix}"), "pad": "n"})
        else:
            columns.append({"p": size(name), "pad": "p", "p_source": "pad" if name == "xslowswitch" else "rail"})
    n_height = max(column["n"][0] for column in columns if column.get("n"))
    p_height = max(column["p"][0] for column in columns)
    rows = cmos_rows(top, -4.0, y0, columns, n_height, p_height)
    entries = dict(zip(order, rows["columns"]))
    for name in order:
        if name == "en" or name.startswith("trim"):
            top.label("m1", name, *entries[name]["gate"])
    ygn, ygp = rows["ygn"], rows["ygp"]

    # en: inverter input
    en_x, _ = entries["en"]["gate"]
    top.via1(en_x, ygn)

    # ib_ring: diode, slow diode's gate, the switch's drain
    ib_y = ygp + 0.55
    points = [entries[name]["p_drain"] for name in ("xdiode", "xslowswitch")]
    points += [entries[name]["gate"] for name in ("xdiode", "xdiodeslow")]
    for x, y in points:
        top.via1(x, y)
        vline(top, "m2", x, y, ib_y, 0.14)
    hline(top, "m2", min(x for x, _ in points), max(x for x, _ in points), ib_y, 0.14)

    # slow diode to the switch, trim6's output to the switch's gate
    slow_x, slow_y = entries["xdiodeslow"]["p_drain"]
    switch_x, switch_y = entries["xslowswitch"]["p_source"]
    top.rect("m1", slow_x - 0.085, min(slow_y, switch_y) - 0.085, switch_x + 0.085, max(slow_y, switch_y) + 0.085)
    gate_x, _ = entries["xslowswitch"]["gate"]
    trim6_x = entries["trim6"]["p_drain"][0]
    top.via1(gate_x, ygp)
    top.via1(trim6_x, ygp)
    hline(top, "m2", gate_x, trim6_x, ygp, 0.14)
    return rows, entries, ib_y


def join_buses(top, tiles, rows, entries, ib_y, en_from, enb_from):
    """Metal 2 lines over the strip join the two buses; the strip's nets rise to them on metal 3."""
    bus = tiles[1]["bus"]
    base = rows["top"] + 0.6
    lines = {net: base + 0.6 * index for index, net in enumerate(BUS)}
    for net, y in lines.items():
        hline(top, "m2", -bus[net], bus[net], y, 0.14)
        for sign in (-1, 1):
            vline(top, "m3", sign * bus[net], tiles[1]["top"] - 0.3, y, 0.33)
            bus_via(top, sign * bus[net], y)

    def rise(x, y, net):
        top.via2(x, y)
        vline(top, "m3", x, y, lines[net], 0.3)
        top.via2(x, lines[net])

    for bit in range(6):
        x, y = entries[f"trim{bit}"]["p_drain"]
        top.via1(x, y)
        rise(x, y, f"trimb{bit}")
    x = entries["xslowswitch"]["p_drain"][0] + 0.55
    hline(top, "m2", entries["xslowswitch"]["p_drain"][0], x, ib_y, 0.14)
    rise(x, ib_y, "ib_ring")
    top.rect("li", rows["x1"] - 0.5, rows["vdd"][0], rows["x1"] + 0.6, rows["vdd"][1])
    for net, rail, x in (("vss", rows["vss"], -3.6), ("vdd", rows["vdd"], rows["x1"] + 0.45)):
        y = sum(rail) / 2
        top.mcon(x, y)
        top.via1(x, y)
        rise(x, y, net)
    for net in ("vdd", "vss"):
        top.label("m3", net, bus[net], lines[net])
    top.label("m2", "ib_ring", 0.0, lines["ib_ring"])

    # enable into the strip from below, its complement down the channel
    en_x, _ = entries["en"]["gate"]
    y_en = rows["vss"][0] - 0.9
    vline(top, "m3", en_from[0], en_from[1], y_en, 0.3)
    top.via2(en_from[0], y_en)
    hline(top, "m2", en_from[0], en_x, y_en, 0.14)
    vline(top, "m2", en_x, y_en, rows["ygn"], 0.14)
    drain_x, drain_y = entries["en"]["p_drain"]
    y_enb = y_en - 0.5
    top.via1(drain_x, drain_y)
    top.via2(drain_x, drain_y)
    vline(top, "m3", drain_x, drain_y, y_enb, 0.3)
    top.via2(drain_x, y_enb)
    hline(top, "m2", drain_x, enb_from[0], y_enb, 0.14)
    top.via2(enb_from[0], y_enb)
    vline(top, "m3", enb_from[0], y_enb, enb_from[1], 0.3)
    return lines


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "gds" / "ringdiv.gds"
    library, top, _ = build()
    library.add(top.cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = top.cell.bounding_box()
    print(f"{out}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main(sys.argv)
