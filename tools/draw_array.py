#!/usr/bin/env python3
"""Draws the capacitor array sar_array as one flat cell, from spice/sar_array.spice and tools/gen_array.py."""
import argparse
import math
import os
import re
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gen_array  # noqa: E402

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "lvtn": (125, 44), "hvtp": (78, 44), "poly": (66, 20), "npc": (95, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
}

# unit capacitor and the array grid
CAP = 5.0
RING = 0.14          # met3 bottom plate beyond capm
PAD_INSET = 0.4      # met4 top pad inside capm, so the plane edge lands on the plate ring
PLANE_SPACE = 0.45   # grounded met4 to any top-plate metal
ROW_GAP = 1.8        # holds the via2 tab below each unit
NARROW_GAP = 1.5     # between columns that send no top line into the gap
MIM_CLEAR = 1.34     # capm to unrelated met3 (Magic)
LINE = 0.34
VERTICAL_PITCH = 1.6  # top verticals, each in its own slot of the plane with a guard between
LINE_SPACE = VERTICAL_PITCH - LINE
TRACK = 0.4          # met1 bottom-plate tracks under a column
CORE = 16
FRAME = 0.7          # met3 frame of the dummy ring, with via3 to the plane

# switches and their buses
FINGER_MAX = 4.0
END_CONTACTS = 1      # drain contacts at the top of each finger, source contacts at the bottom
TRUNK_PITCH = 1.6     # met2 top trunks between met2 ground strips; also clears the met3 sheet cuts
GATE_PITCH = 0.8
FINGER_HALF = 0.15
WIDE_FINGER_HALF = 0.3   # where it fits: Magic flagged a 0.3 um finger under a wide stretch of sheet (met2.3a)
PLATE_BUS_PITCH = 0.4


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def box(self, layer, x, y, width, height):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def shapes(self, layer, polygons):
        number, datatype = LAYERS[layer]
        for polygon in polygons:
            points = [(snap(px), snap(py)) for px, py in polygon.points]
            self.cell.add(gdstk.Polygon(points, layer=number, datatype=datatype))

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=5))
        self.cell.add(gdstk.rectangle((snap(x - 0.07), snap(y - 0.07)), (snap(x + 0.07), snap(y + 0.07)),
                                      layer=number, datatype=16))


def via(drawing, kind, x, y):
    if kind == "mcon":
        drawing.box("mcon", x, y, 0.17, 0.17)
        drawing.box("li", x, y, 0.33, 0.33)
        drawing.box("m1", x, y, 0.29, 0.29)
    elif kind == "via1":
        drawing.box("via1", x, y, 0.15, 0.15)
        drawing.box("m1", x, y, 0.32, 0.32)
        drawing.box("m2", x, y, 0.32, 0.32)
    elif kind == "via2":
        drawing.box("via2", x, y, 0.2, 0.2)
        drawing.box("m2", x, y, 0.37, 0.37)
        drawing.box("m3", x, y, 0.5, 0.5)
    elif kind == "via3":
        drawing.box("via3", x, y, 0.2, 0.2)
        drawing.box("m3", x, y, 0.5, 0.5)
        drawing.box("m4", x, y, 0.5, 0.5)


def stack(drawing, x, y, low, high):
    order = ["mcon", "via1", "via2", "via3"]
    for kind in order[order.index(low):order.index(high) + 1]:
        via(drawing, kind, x, y)


# netlist

def read_netlist(path):
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    header = re.search(r"^\.subckt\s+sar_array\s+(.*)$", text, re.M | re.I)
    if not header:
        raise SystemExit(f"{path}: no .subckt sar_array line")
    units, mosfets = [], []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        params = dict(word.split("=") for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes[-1]
        if model.startswith("sky130_fd_pr__cap_mim"):
            units.append((words[0], nodes[0], nodes[1]))
        elif "fet" in model:
            drain, gate, source, bulk = nodes[:4]
            if bulk != ("vssa" if "nfet" in model else "vdda"):
                raise SystemExit(f"{path}: {words[0]} has its bulk on {bulk}; wells and taps are vdda and vssa")
            mosfets.append(dict(name=words[0], d=drain, g=gate, s=source, b=bulk, model=model,
                                w=float(params["w"]), l=float(params["l"])))
        else:
            raise SystemExit(f"{path}: no drawing for {words[0]} ({model})")
    return header.group(1).split(), units, mosfets


# placement

def bit_reversed(count):
    bits = max(1, (count - 1).bit_length())
    return sorted(range(count), key=lambda index: int(format(index, f"0{bits}b")[::-1], 2))


def place_half(half, pairs, placement):
    """Fill the column pairs (column, 15 - column) of one half, smallest sections in the central pair.

    In the outer pairs each cell (c, r) has its partner at (15 - c, 15 - r), so every group of two or
    more units is centred on the array's centre. The central pair mirrors only across the middle
    (partner (15 - c, r)) and stacks its sections from the bottom edge up, smallest lowest, so that
    the small tops reach the switch row in a few um."""
    plates = gen_array.bottom_plates()
    sections = [section for section in gen_array.sections() if section[0].startswith(half)]
    free = {column: CORE for column in pairs}
    shares = []
    index = 0
    for name, units, top in sections:
        needed, cells = units // 2, []
        while needed:
            column = pairs[index]
            take = min(needed, free[column])
            cells.append((column, take))
            free[column] -= take
            needed -= take
            if free[column] == 0:
                index += 1
        shares.append((name, top, cells))

    # central pair from the bottom up, smallest first; elsewhere largest block at the bottom
    rows = {}
    for column in pairs:
        blocks = sorted(((name, take) for name, _, cells in shares for c, take in cells if c == column),
                        key=lambda block: block[1])
        if column == pairs[0]:
            row = CORE
            for name, take in blocks:
                rows[(name, column)] = range(row - take, row)
                row -= take
            continue
        blocks = blocks[-2::-1] + blocks[-1:]
        row = 0
        for name, take in blocks:
            rows[(name, column)] = range(row, row + take)
            row += take

    for name, top, cells in shares:
        slots = [(column, row) for column, _ in cells for row in rows[(name, column)]]
        groups = [net for net, section, size in plates if section == name for _ in range(max(1, size // 2))]
        first_single, second_single = groups[-2], groups[-1]
        labels = groups[:-1]
        assert len(labels) == len(slots), name
        # bit-reversed order spreads every group along its columns; a group with one unit on this side
        # of the partner line then takes the cells nearest the centre
        chosen = dict(zip(bit_reversed(len(slots)), labels))
        lone = [label for label in labels if labels.count(label) == 1]
        central = sorted(range(len(slots)), key=lambda i: ((slots[i][0] - 7.5) ** 2 + (slots[i][1] - 7.5) ** 2, i))
        for label, target in zip(reversed(lone), central):
            source = next(i for i, value in chosen.items() if value == label)
            chosen[source], chosen[target] = chosen[target], chosen[source]
        for slot, label in chosen.items():
            column, row = slots[slot]
            placement[(column, row)] = (top, label)
            partner = second_single if label == first_single else label
            mirror_row = row if column == pairs[0] else CORE - 1 - row
            placement[(CORE - 1 - column, mirror_row)] = (top, partner)


def place_units(units):
    placement = {}
    place_half("M", [7, 4, 3, 0], placement)
    place_half("S", [6, 5, 2, 1], placement)
    wanted = sorted((top, bottom) for _, top, bottom in units)
    drawn = sorted(placement.values())
    extra = list(wanted)
    for unit in drawn:
        extra.remove(unit)
    # units outside the sections (the ref sample capacitor) take the bottom cells of the side ring columns
    ring_slots = [(-1, CORE - 1), (CORE, CORE - 1), (-1, CORE), (CORE, CORE), (-1, CORE - 2), (CORE, CORE - 2)]
    if len(extra) > len(ring_slots):
        raise SystemExit("more units outside the sections than ring cells for them")
    for unit, cell in zip(extra, ring_slots):
        placement[cell] = unit
    return placement


def stub_side(column):
    return "left" if column % 2 == 0 else "right"


# array geometry

class Array:
    def __init__(self, placement):
        self.placement = placement
        self.lines = {}
        for channel in range(CORE // 2 + 1):
            sides = []
            for column in (2 * channel - 1, 2 * channel):
                tops = {}
                for row in range(-1, CORE + 1):
                    unit = placement.get((column, row))
                    if unit:
                        tops.setdefault(unit[0], []).append(row)
                # the section lowest in the column gets the line nearest the column
                sides.append(sorted(((top, min(found)) for top, found in tops.items()), key=lambda t: -t[1]))
            # the farthest line of each side meets the other side's in the middle; one serves both
            if sides[0] and sides[1] and sides[0][-1][0] == sides[1][-1][0]:
                top = sides[0][-1][0]
                sides[0][-1] = (top, min(sides[0][-1][1], sides[1][-1][1]))
                sides[1].pop()
            self.lines[channel] = sides
        self.slot = {}
        self.x = {}
        x = 0.0
        for column in range(-1, CORE + 1):
            self.x[column] = x
            channel = (column + 1) // 2
            if column % 2 and column < CORE:
                count = sum(len(side) for side in self.lines[channel])
                slot = count * LINE + (count - 1) * LINE_SPACE + 2 * PLANE_SPACE if count else 0
                gap = max(NARROW_GAP, slot + 2 * MIM_CLEAR)
                start = x + CAP + (gap - slot) / 2
                self.slot[channel] = (start, start + slot)
            else:
                gap = NARROW_GAP
            x += CAP + gap
        self.pitch = CAP + ROW_GAP
        self.left = self.x[-1] - RING - FRAME
        self.right = self.x[CORE] + CAP + RING + FRAME
        self.bottom = self.y(CORE) - RING - FRAME
        self.top = self.y(-1) + CAP + RING + FRAME

    def y(self, row):
        return (CORE - row) * self.pitch

    def line_positions(self, channel):
        left, right = self.lines[channel]
        start, end = self.slot.get(channel, (0, 0))
        positions = {}
        for index, (top, _) in enumerate(left):
            positions[("left", top)] = start + PLANE_SPACE + index * (LINE + LINE_SPACE) + LINE / 2
        for index, (top, _) in enumerate(right):
            positions[("right", top)] = end - PLANE_SPACE - index * (LINE + LINE_SPACE) - LINE / 2
        if left and ("right", left[-1][0]) not in positions:
            positions[("right", left[-1][0])] = positions[("left", left[-1][0])]
        return positions

    def columns_nets(self, column):
        nets = sorted({unit[1] for (c, _), unit in self.placement.items() if c == column and unit[1] != "vssa"},
                      key=lambda net: int(net[1:]))
        if len(nets) > int((CAP - 2 * RING) // TRACK) + 1:
            raise SystemExit(f"column {column} has {len(nets)} bottom-plate nets, more than its tracks")
        first = self.x[column] + CAP / 2 - (len(nets) - 1) * TRACK / 2
        return {net: first + index * TRACK for index, net in enumerate(nets)}


def draw_units(drawing, array):
    """Units, their tabs and the top-plate pads, stubs and channel lines; returns what the plane avoids."""
    keep_out, lines, track_low, sheet_holes = [], {}, {}, []
    for column in range(-1, CORE + 1):
        tracks = array.columns_nets(column)
        side = stub_side(column)
        channel = column // 2 if side == "left" else column // 2 + 1
        positions = array.line_positions(channel) if 0 <= channel <= CORE // 2 else {}
        for row in range(-1, CORE + 1):
            x0, y0 = array.x[column], array.y(row)
            unit = array.placement.get((column, row))
            drawing.rect("capm", x0, y0, x0 + CAP, y0 + CAP)
            drawing.rect("m3", x0 - RING, y0 - RING, x0 + CAP + RING, y0 + CAP + RING)
            for vx in (1.4, 2.4, 3.4):
                for vy in (1.4, 2.4, 3.4):
                    drawing.box("via3", x0 + vx, y0 + vy, 0.2, 0.2)
            if unit is None:
                continue    # dummy: top plate on the grounded plane, bottom plate in the ring
            top, bottom = unit
            # Magic's wide-metal halo rule flags the plane corner between a dummy, a ref pad and its
            # neighbour, so ref pads sit further in
            inset = PAD_INSET if 0 <= column < CORE else 0.8
            pad = (x0 + inset, y0 + inset, x0 + CAP - inset, y0 + CAP - inset)
            line_x = positions[("left" if side == "right" else "right", top)]
            yc = y0 + CAP / 2
            if side == "right":
                stub = (pad[2], yc - LINE / 2, line_x + LINE / 2, yc + LINE / 2)
            else:
                stub = (line_x - LINE / 2, yc - LINE / 2, pad[0], yc + LINE / 2)
            for shape in (pad, stub):
                drawing.rect("m4", *shape)
                keep_out.append(shape)
            key = (top, line_x)
            lines[key] = max(lines.get(key, -1e9), yc + LINE / 2)
            if bottom != "vssa":
                # Magic grows via2 by 0.04 before its 0.1 spacing to capm
                tx, ty = tracks[bottom], y0 - 0.25
                drawing.rect("m3", tx - 0.165, y0 - 0.415, tx + 0.165, y0)
                drawing.box("via2", tx, ty, 0.2, 0.2)
                drawing.box("m2", tx, ty, 0.37, 0.37)
                drawing.box("via1", tx, ty, 0.15, 0.15)
                sheet_holes.append((tx, ty))
                track_low[(column, bottom)] = min(track_low.get((column, bottom), 1e9), ty - 0.16)
    return keep_out, lines, track_low, sheet_holes


def draw_ring(drawing, array):
    """The dummy ring's plates merge into one grounded met3 frame, tied to the plane by via3."""
    inner = (array.x[-1] + CAP + RING, array.y(CORE) + CAP + RING, array.x[CORE] - RING, array.y(-1) - RING)
    outer = gdstk.rectangle((array.left, array.bottom), (array.right, array.top))
    drawing.shapes("m3", gdstk.boolean(outer, gdstk.rectangle(inner[:2], inner[2:]), "not"))
    middle = FRAME / 2
    x = array.left + 1.0
    while x < array.right - 1.0:
        drawing.box("via3", x, array.top - middle, 0.2, 0.2)
        x += 2.0
    y = array.bottom + 1.0
    while y < array.top - 1.0:
        drawing.box("via3", array.left + middle, y, 0.2, 0.2)
        drawing.box("via3", array.right - middle, y, 0.2, 0.2)
        y += 2.0


def draw_shields(drawing, array):
    """Grounded met3 under every channel slot.

    In Magic's model a plate ring fringes up to any met4 within a few um, and only met3 in front of the
    ring edge stops it, so every top line runs over a shield strip."""
    for channel, (start, end) in array.slot.items():
        left = array.x[2 * channel - 1] + CAP + MIM_CLEAR
        right = array.x[2 * channel] - MIM_CLEAR
        drawing.rect("m3", left, array.y(CORE), right, array.y(-1) + CAP)


def draw_sheet(drawing, array, sheet_holes):
    """Grounded met2 between the met1 plate tracks and everything above.

    Magic sees through capm: without the sheet a top pad couples to every met1 or met2 track that
    passes under its unit, although the bottom plate lies in between."""
    sheet = gdstk.rectangle((array.left, array.bottom), (array.right, array.top))
    holes = [gdstk.rectangle((x - 0.465, y - 0.465), (x + 0.465, y + 0.465)) for x, y in sheet_holes]
    drawing.shapes("m2", gdstk.boolean(sheet, holes, "not"))
    middle = FRAME / 2
    x = array.left + 1.0
    while x < array.right - 1.0:
        for y in (array.top - middle, array.bottom + middle):
            drawing.box("via2", x, y, 0.2, 0.2)
        x += 2.0


def draw_plate_bus(drawing, array, track_low, nets):
    """Bottom-plate tracks rise under their columns to one met2 track per net above the array."""
    base = array.top + 1.0
    bus_y = {net: base + PLATE_BUS_PITCH * index for index, net in enumerate(nets)}
    reach = {}
    for (column, net), low in track_low.items():
        tx = array.columns_nets(column)[net]
        drawing.rect("m1", tx - 0.13, low, tx + 0.13, bus_y[net] + 0.16)
        drawing.box("via1", tx, bus_y[net], 0.15, 0.15)
        reach[net] = max(reach.get(net, array.left), tx + 0.2)
    for net in nets:
        drawing.rect("m2", array.left, bus_y[net] - 0.13, reach[net], bus_y[net] + 0.13)
        drawing.label("m2", net, array.left + 0.1, bus_y[net])


# switches, delay inverters and their buses

def fingers(width):
    count = math.ceil(width / FINGER_MAX - 1e-9)
    return count, snap(width / count)


class Slice:
    """One transistor: gate contact on the left, drain rail above the diffusion, source rail below.

    A terminal on the bulk net goes straight into the tap rail. The other terminals rise to the top
    trunks or drop to the gate bus, whichever holds the net; the drain drops only if the gate does too.
    A junction node (tm, ts) always takes the source side, where a met1 strap under the row joins it."""

    def __init__(self, device, tie, trunks, strapped=()):
        self.device = device
        self.count, self.finger = fingers(device["w"])
        self.length = device["l"]
        self.lower, self.upper = device["s"], device["d"]
        if self.upper == tie or (self.upper in strapped and self.lower not in strapped):
            self.lower, self.upper = self.upper, self.lower
        self.tie = tie
        self.joined = self.lower == self.upper
        # a junction node is joined by a met1 strap under its switches, not by a trunk
        self.strap = self.lower if self.lower in strapped else None
        self.low_only = self.joined and self.strap is not None
        # A copy of several fingers with drain and source on one net keeps its li off the gate bar:
        # every column drops to the source rail from one contact at the foot of the finger, and the
        # net rises from there.
        self.down = self.joined and not self.low_only and self.count > 1
        # A single-finger copy takes its gate contact below the finger, so no li crosses a gate bar.
        self.foot_gate = self.joined and not self.low_only and self.count == 1
        self.up = {net: net in trunks for net in (device["g"], self.lower, self.upper)}
        if not self.up[self.upper] and self.up[device["g"]]:
            raise SystemExit(f"{device['name']}: drain on the gate bus while the gate is on a top trunk")
        self.left_drain = self.upper != tie and not self.up[self.upper]

    def place(self, sx):
        self.sx = sx
        self.x_gate = sx + (1.0 if self.left_drain else 0.3)
        self.x_diff = self.x_gate + 0.5
        self.pitch = self.length + 0.28
        self.columns = [self.x_diff + 0.15 + j * self.pitch for j in range(self.count + 1)]
        self.x_end = self.x_diff + 0.58 + self.count * self.length + (self.count - 1) * 0.28
        drains = self.columns[1::2]
        self.x_drain = sx + 0.3 if self.left_drain else drains[0]
        self.x_source = self.x_end + 0.5
        if self.up[self.upper] and self.up.get(self.lower) and not self.joined:
            self.x_source = max(self.x_source, self.x_drain + VERTICAL_PITCH)
        self.right = self.x_source + 0.6
        return self

    def risers(self):
        """(net, x, goes up) of every riser."""
        result = [(self.device["g"], self.x_gate, self.up[self.device["g"]])]
        if self.upper != self.tie and not self.low_only and not self.down:
            result.append((self.upper, self.x_drain, self.up[self.upper]))
        if self.lower != self.tie and (not self.joined or self.down):
            result.append((self.lower, self.x_source, self.up[self.lower]))
        return result

    def draw(self, drawing, yd0, y_up, y_low, y_tap, reach, connectors):
        length, finger, count = self.length, self.finger, self.count
        drawing.rect("diff", self.x_diff, yd0, self.x_end, yd0 + finger)
        bar = yd0 + finger + 0.25
        gate_at = (self.x_gate, bar + 0.165)
        if self.foot_gate:
            gx = self.x_diff + 0.29
            gate_at = (gx + length / 2, yd0 - 0.45)
            half = max(length, 0.33) / 2
            drawing.rect("poly", gx, gate_at[1], gx + length, yd0 + finger + 0.13)
            drawing.rect("poly", gate_at[0] - half, gate_at[1] - 0.165, gate_at[0] + half, gate_at[1] + 0.165)
        else:
            for k in range(count):
                gx = self.x_diff + 0.29 + k * self.pitch
                drawing.rect("poly", gx, yd0 - 0.13, gx + length, bar + 0.33)
            last_gate = self.x_diff + 0.29 + (count - 1) * self.pitch + length
            drawing.rect("poly", self.x_gate - 0.135, bar, last_gate, bar + 0.33)
        drawing.box("licon", *gate_at, 0.17, 0.17)
        drawing.box("npc", *gate_at, 0.37, 0.37)
        stack(drawing, *gate_at, "mcon", "via1")

        # Drains take the upper contacts of each finger and leave upwards, sources the lower ones and
        # leave downwards, so the two li strips never lie side by side along the diffusion.
        contacts = max(1, int((finger - 0.12 - 0.17) // 0.34) + 1)
        first = yd0 + (finger - (contacts - 1) * 0.34) / 2
        ys = [first + i * 0.34 for i in range(contacts)]
        upper, lower = ys, ys
        if self.low_only:
            upper = []
        elif self.down:
            lower = ys[:END_CONTACTS]
        elif self.foot_gate:
            upper = ys[-END_CONTACTS:]
        elif contacts > 1 and not self.joined:
            # li beside a gate fringes onto the other terminal's diffusion, so each side keeps only
            # the contacts at its own end of the finger
            upper, lower = ys[-END_CONTACTS:], ys[:END_CONTACTS]
        y_above, y_below = bar + 0.63, yd0 - 0.43
        for j, cx in enumerate(self.columns):
            if (j % 2 or self.joined) and not self.low_only and not self.down:
                for cy in upper:
                    drawing.box("licon", cx, cy, 0.17, 0.17)
                drawing.rect("li", cx - 0.085, upper[0] - 0.165, cx + 0.085,
                             y_above + 0.185)
                drawing.box("mcon", cx, y_above, 0.17, 0.17)
                drawing.rect("m1", cx - 0.13, y_above - 0.145, cx + 0.13, y_up + 0.16)
                if j % 2:
                    via(drawing, "via1", cx, y_up)
            else:
                for cy in lower:
                    drawing.box("licon", cx, cy, 0.17, 0.17)
                drawing.rect("li", cx - 0.085, y_below - 0.185, cx + 0.085, lower[-1] + 0.165)
                drawing.box("mcon", cx, y_below, 0.17, 0.17)
                if self.lower == self.tie:
                    drawing.rect("m1", cx - 0.13, y_tap, cx + 0.13, y_below + 0.145)
                elif self.strap:
                    drawing.rect("m1", cx - 0.13, y_low - 0.145, cx + 0.13, y_below + 0.145)
                else:
                    drawing.rect("m1", cx - 0.13, y_low - 0.16, cx + 0.13, y_below + 0.145)
                    via(drawing, "via1", cx, y_low)

        if self.joined and not self.low_only and not self.down:
            drawing.rect("m1", self.columns[0] - 0.13, y_up - 0.16, self.columns[-1] + 0.13, y_up + 0.16)
        drains = self.columns if self.joined else self.columns[1::2]
        if not self.low_only and not self.down:
            drawing.rect("m2", min(self.x_drain, drains[0]) - 0.16, y_up - 0.16, drains[-1] + 0.16,
                         y_up + 0.16)
        if self.strap:
            self.strap_span = (self.columns[0] - 0.13, max(self.columns[-1], self.x_source) + 0.16)
            if connectors.get(self.strap) == self.x_source and not self.joined:
                via(drawing, "via1", self.x_source, y_low)
        elif self.lower != self.tie and (not self.joined or self.down):
            drawing.rect("m2", self.columns[0] - 0.16, y_low - 0.16, self.x_source + 0.16, y_low + 0.16)
        starts = {self.x_gate: bar + 0.165, self.x_drain: y_up, self.x_source: y_low}
        for net, x, _ in self.risers():
            if net == self.strap and connectors.get(net) != x:
                continue
            if x == self.x_gate and net == self.device["g"]:
                reach.setdefault(net, []).append(gate_at)
                continue
            reach.setdefault(net, []).append((x, starts[x]))


def draw_switches(drawing, mosfets, trunks, left, y_up, lines, rank, targets, strapped=()):
    """The transistors in one row, grouped by kind and ordered by rank. Rising risers keep the vertical
    pitch from each other and from the array's lines; one riser of each net with lines is its connector,
    which goes on up to the net's line trunk."""
    kinds = [("sky130_fd_pr__nfet_01v8", "n", None), ("sky130_fd_pr__pfet_01v8_hvt", "p", "hvtp"),
             ("sky130_fd_pr__pfet_01v8_lvt", "p", "lvtn"), ("sky130_fd_pr__pfet_01v8", "p", None)]
    unknown = [m["name"] for m in mosfets if m["model"] not in [kind[0] for kind in kinds]]
    if unknown:
        raise SystemExit(f"no drawing for the device kind of {', '.join(unknown)}")
    yd0 = y_up - FINGER_MAX - 0.98
    y_low, y_tap = yd0 - 0.55, yd0 - 1.3
    taken, rising, reach, connectors, placed, candidates, pieces = [], [], {}, {}, {}, {}, []
    line_nets = {net for net, _ in lines}
    line_xs = [lx for _, lx in lines]
    x = left + 1.5
    well = None
    polarity_of = {model: polarity for model, polarity, _ in kinds}
    implant_of = {model: implant for model, _, implant in kinds}
    order = sorted(mosfets, key=lambda m: (polarity_of[m["model"]] == "p", m["model"] != kinds[1][0],
                                           rank.get(m["name"], 0.0)))
    runs = []
    for device in order:
        if runs and runs[-1][0] == device["model"]:
            runs[-1][1].append(device)
        else:
            runs.append((device["model"], [device]))
    for model, devices in runs:
        polarity, implant = polarity_of[model], implant_of[model]
        tie = "vdda" if polarity == "p" else "vssa"
        if polarity == "p" and well is None:
            x += 0.9
            well = x - 0.4
        start = x
        diffs = []
        for device in devices:
            piece = Slice(device, tie, trunks, strapped)
            x = max(x, targets.get(device["name"], x) - 1.5)

            def fits(where, connect):
                piece.place(where)
                risers = [(net, rx) for net, rx, up in piece.risers() if up]
                # a riser beside a line's end leaves a jogged plane strip that Magic flags (met4.5a)
                spaced = all(abs(rx - other) >= VERTICAL_PITCH
                             for _, rx in risers for other in taken + line_xs)
                clear = any(all(abs(rx - lx) >= VERTICAL_PITCH for _, lx in lines)
                            for net, rx in risers if net in line_nets and net not in connectors)
                return spaced and (clear or not connect)

            wanted = any(net in line_nets and net not in connectors for net, _, up in piece.place(x).risers() if up)
            spot = next((x + 0.1 * step for step in range(150) if fits(x + 0.1 * step, wanted)), None)
            if spot is None:
                spot = next(x + 0.1 * step for step in range(10000) if fits(x + 0.1 * step, False))
            piece.place(spot)
            placed[device["name"]] = spot
            for net, rx, up in piece.risers():
                if up:
                    taken.append(rx)
                    rising.append((net, rx))
                    clear = all(abs(rx - lx) >= VERTICAL_PITCH for _, lx in lines)
                    if net in line_nets and clear:
                        candidates.setdefault(net, []).append(rx)
                        connectors[net] = rx
            pieces.append(piece)
            diffs.append((piece.x_diff, piece.x_end))
            x = piece.right
        first, last = diffs[0][0], diffs[-1][1]
        drawing.rect("psdm" if polarity == "p" else "nsdm", first - 0.125, yd0 - 0.125,
                     last + 0.125, yd0 + FINGER_MAX + 0.125)
        if implant:
            drawing.rect(implant, first - 0.18, yd0 - 0.18, last + 0.18, yd0 + FINGER_MAX + 0.18)

        # tap rail under the group
        drawing.rect("tap", start, y_tap - 0.205, x - 0.3, y_tap + 0.205)
        drawing.rect("nsdm" if polarity == "p" else "psdm", start - 0.125, y_tap - 0.33,
                     x - 0.3 + 0.125, y_tap + 0.33)
        drawing.rect("li", start, y_tap - 0.165, x - 0.3, y_tap + 0.165)
        drawing.rect("m1", start, y_tap - 0.145, x - 0.3, y_tap + 0.145)
        cx = start + 0.2
        while cx < x - 0.5:
            drawing.box("licon", cx, y_tap, 0.17, 0.17)
            drawing.box("mcon", cx, y_tap, 0.17, 0.17)
            cx += 0.5
        if polarity == "n":
            drawing.rect("m1", left + 0.3, y_tap - 0.145, start + 0.2, y_tap + 0.145)
            x += 1.0
        else:
            x += 1.2
    # Each net's connector is the clear riser with the fewest risers of other tops beside it, and of
    # those the nearest the middle of its lines, since it runs beside them up to the array.
    for net, xs in candidates.items():
        middle = sum(lx for other, lx in lines if other == net) / sum(1 for other, _ in lines if other == net)

        def crowd(rx):
            return sum(1 for other, ox in rising
                       if other != net and (other in line_nets or other == "top") and abs(rx - ox) < 2 * VERTICAL_PITCH)
        connectors[net] = min(xs, key=lambda rx: (crowd(rx), abs(rx - middle)))
    spans = {}
    for piece in pieces:
        piece.draw(drawing, yd0, y_up, y_low, y_tap, reach, connectors)
        if piece.strap:
            low, high = piece.strap_span
            old = spans.get(piece.strap, (low, high))
            spans[piece.strap] = (min(low, old[0]), max(high, old[1]))
    for low, high in spans.values():
        drawing.rect("m1", low, y_low - 0.145, high, y_low + 0.145)

    # one vdda rail over every tap of the well
    drawing.rect("m1", well + 0.4, y_tap - 0.145, x - 1.5, y_tap + 0.145)
    drawing.label("m1", "vdda", well + 0.6, y_tap)
    drawing.rect("nwell", well, y_tap - 0.205 - 0.2, x - 1.2 + 0.2, yd0 + FINGER_MAX + 0.2)
    missing = sorted(line_nets - set(connectors))
    if missing:
        raise SystemExit(f"no riser clear of the array's lines for {', '.join(missing)}")
    return reach, connectors, y_tap, yd0, x, placed


def joined_sizes(units):
    """Units joined at the first decision that uses each top-side net; the smaller, the more sensitive."""
    joined, size = {}, {}
    for name, count, top in gen_array.sections():
        joined[name[0]] = joined.get(name[0], 0) + count
        size[top] = joined[name[0]]
    size["top"] = min(size.values())
    size["ref"] = sum(1 for _, top, _ in units if top == "ref")
    return size


def row_rank(mosfets, size):
    """Order of the switch row: the main sections' switches left of the comparator node's, the
    secondary's right of them.

    Every switch on a junction node (tm, ts) sits in one block next to the middle, with the largest
    section's junction switch innermost, so that a met1 strap joins the node under its switches. The
    resets and compensation copies of each section follow outside the block, the smallest first,
    beside the end where its junction switch sits."""
    junction = {"tm": -1, "ts": 1}
    rank = {}
    for m in mosfets:
        nets = {m["d"], m["s"]}
        tops = sorted(net for net in nets if net.startswith(("tm", "ts")) and net not in junction)
        node = next((net for net in nets if net in junction), None)
        if "top" in nets:
            rank[m["name"]] = 0.5 * junction.get(node, 0)
        elif node and not tops:
            rank[m["name"]] = junction[node] * (1 + 0.01 * len(rank))
        elif tops:
            side = -1 if tops[0].startswith("tm") else 1
            step = size[tops[0]].bit_length()
            rank[m["name"]] = side * ((11 - step) if node else (10 + step))
        else:
            rank[m["name"]] = 100
    return rank


def land(drawing, x, y, holes3):
    """met4 vertical onto a met2 trunk through a met3 island in the grounded met3 sheet."""
    drawing.box("via3", x, y, 0.2, 0.2)
    drawing.box("m3", x, y, 0.5, 0.5)
    drawing.box("via2", x, y, 0.2, 0.2)
    holes3.append((x, y))


def draw_trunks(drawing, nets, trunk_y, spans, ports):
    """met2 trunks; returns the slots that the grounded met2 sheet leaves around them."""
    slots = []
    for net in nets:
        low, high = min(spans[net]) - 0.5, max(spans[net]) + 0.5
        y = trunk_y[net]
        drawing.rect("m2", low, y - 0.15, high, y + 0.15)
        slots.append(gdstk.rectangle((low - 0.3, y - 0.45), (high + 0.3, y + 0.45)))
        if net in ports:
            drawing.label("m2", net, low + 0.2, y)
    return slots


def buses(port_list, units, mosfets):
    """Top trunks for the nets that a switch joins to a top plate, which must see nothing but ground;
    everything else (gates, vrst, the delay inverters' nets) goes to the gate bus."""
    static = {"vdda", "vssa", "vrst"}
    tops = [top for _, _, top in gen_array.sections()]
    sensitive = {top for _, top, _ in units} | set(tops)
    grown = True
    while grown:
        reached = {m[key] for m in mosfets for key in ("d", "s") if {m["d"], m["s"]} & sensitive} - static
        grown = not reached <= sensitive
        sensitive |= reached
    trunks = tops + sorted(sensitive - set(tops), key=lambda net: (net not in port_list, net))
    plates = {net for net, _, _ in gen_array.bottom_plates()}
    gates = [net for net in port_list if net not in trunks and net not in plates and net not in ("vdda", "vssa")]
    gates += sorted({m[key] for m in mosfets for key in ("g", "d", "s")} - set(trunks) - set(gates)
                    - {"vdda", "vssa"})
    return trunks, gates


def draw_switch_region(drawing, array, port_list, units, mosfets, keep_out, lines):
    """Line trunks under the array, device trunks under them, then the transistors and the gate bus.

    Lines land on the first tier and risers on the second, so the two never meet; each net's connector
    riser lands on both."""
    trunks, gates = buses(port_list, units, mosfets)
    line_nets = [net for net in trunks if any(top == net for top, _ in lines)]
    # the most sensitive nets get the line trunks nearest the array and the device trunks nearest
    # the switches, so that their verticals stay short
    size = joined_sizes(units)
    strapped = {top for name, _, top in gen_array.sections() if name[1:] == "1"}
    # The strapped tops take the trunks nearest the array: they reach them from above only, while a
    # riser from below onto the first trunk would leave a sliver of plane under the array's edge.
    line_nets.sort(key=lambda net: (net not in strapped, size.get(net, 1e9), net))
    line_y = {net: array.bottom - 0.9 - index * TRUNK_PITCH for index, net in enumerate(line_nets)}
    device_top = min(line_y.values()) - 0.6 - 0.9
    device_order = sorted((net for net in trunks if net not in strapped),
                          key=lambda net: (-size.get(net, 1e9), net))
    device_y = {net: device_top - index * TRUNK_PITCH for index, net in enumerate(device_order)}
    y_stack = min(device_y.values()) - 1.9
    rank = row_rank(mosfets, size)
    # a dry run finds where the comparator node's switches land, then the row is moved to centre them
    args = (mosfets, set(trunks), array.left, y_stack - 1.0, list(lines), rank)
    placed = draw_switches(Drawing("scratch"), *args, {}, strapped)[-1]
    first = min((m for m in mosfets if m["model"] == "sky130_fd_pr__pfet_01v8_lvt"),
                key=lambda m: rank[m["name"]])
    middle = [placed[name] for name, value in rank.items() if abs(value) <= 0.5]
    offset = max(0.0, (array.left + array.right) / 2 - sum(middle) / len(middle))
    targets = {first["name"]: placed[first["name"]] + 1.5 + offset}
    reach, connectors, y_tap, yd0, row_end, _ = draw_switches(drawing, *args, targets, strapped)
    right = max(array.right, row_end + 0.5)
    gate_y = {net: yd0 - 2.2 - index * GATE_PITCH for index, net in enumerate(gates)}

    holes4 = [gdstk.rectangle((x0 - PLANE_SPACE, y0 - PLANE_SPACE), (x1 + PLANE_SPACE, y1 + PLANE_SPACE))
              for x0, y0, x1, y1 in keep_out]
    holes3, line_spans, device_spans = [], {}, {}

    def vertical(x, low, high):
        drawing.rect("m4", x - LINE / 2, low - 0.25, x + LINE / 2, high + 0.25)
        holes4.append(gdstk.rectangle((x - LINE / 2 - PLANE_SPACE, low - 0.25 - PLANE_SPACE),
                                      (x + LINE / 2 + PLANE_SPACE, high + 0.25 + PLANE_SPACE)))

    # verticals
    for (top, x), high in lines.items():
        vertical(x, line_y[top], high - 0.25)
        land(drawing, x, line_y[top], holes3)
        line_spans.setdefault(top, []).append(x)
    for net, ends in reach.items():
        for x, y in ends:
            if net not in device_y and net not in strapped:
                drawing.rect("m2", x - 0.16, gate_y[net] - 0.26, x + 0.16, y + 0.16)
                drawing.box("via2", x, gate_y[net], 0.2, 0.2)
                continue
            drawing.rect("m2", x - 0.16, y - 0.16, x + 0.16, y_stack + 0.16)
            via(drawing, "via2", x, y_stack)
            drawing.box("via3", x, y_stack, 0.2, 0.2)
            holes3.append((x, y_stack))
            connector = connectors.get(net) == x
            vertical(x, y_stack, line_y[net] if connector else device_y[net])
            if net in device_y:
                land(drawing, x, device_y[net], holes3)
                device_spans.setdefault(net, []).append(x)
            if connector:
                land(drawing, x, line_y[net], holes3)
                line_spans[net].append(x)

    # Riser stubs of neighbouring switches face each other in met2 below the sheet, so a grounded met2
    # finger between each pair reaches up into the sheet.
    risers = sorted((x, net) for net, ends in reach.items() if net in device_y or net in strapped for x, _ in ends)
    for (low, first), (high, second) in zip(risers, risers[1:]):
        if high - low < 8.0:
            middle = (low + high) / 2
            half = FINGER_HALF if high - low < 2.0 else WIDE_FINGER_HALF
            drawing.rect("m2", middle - half, y_stack - 0.7, middle + half, y_stack + 1.2)

    # trunks in a grounded met2 sheet, each strip tied to the met3 sheet at both ends
    slots = draw_trunks(drawing, line_nets, line_y, line_spans, [net for net in line_nets if net in port_list])
    slots += draw_trunks(drawing, device_order, device_y, device_spans, port_list)
    sheet = gdstk.rectangle((array.left, min(device_y.values()) - 0.8), (right, array.bottom))
    drawing.shapes("m2", gdstk.boolean(sheet, slots, "not"))
    levels = sorted(list(line_y.values()) + list(device_y.values()))
    for y in [(low + high) / 2 for low, high in zip(levels, levels[1:])]:
        for x in (array.left + 0.3, right - 0.3):
            drawing.box("via2", x, y, 0.2, 0.2)

    # grounded met4 plane over array and trunks, met3 sheet between verticals and trunks
    plane_bottom = y_stack - 0.7
    plane = [gdstk.rectangle((array.left, array.bottom), (array.right, array.top)),
             gdstk.rectangle((array.left, plane_bottom), (right, array.bottom))]
    drawing.shapes("m4", gdstk.boolean(plane, holes4, "not"))
    drawing.label("m4", "vssa", array.left + FRAME / 2, array.top - 2.0)
    # Cuts closer than 0.5 merge, so the sheet keeps no sliver under its minimum width. Along the row of
    # stacks, below every trunk, the sheet is left out altogether, because Magic flags the slivers
    # between stacks (met3.3c).
    region = gdstk.rectangle((array.left, y_stack - 0.65), (right, array.bottom))
    stacks = [x for x, y in holes3 if y == y_stack]
    squares = [gdstk.rectangle((x - 0.65, y - 0.65), (x + 0.65, y + 0.65)) for x, y in holes3 if y != y_stack]
    cuts = gdstk.offset(gdstk.offset(squares, 0.25, join="miter", use_union=True), -0.25, join="miter",
                        use_union=True)
    cuts.append(gdstk.rectangle((min(stacks) - 0.65, y_stack - 0.65), (max(stacks) + 0.65, y_stack + 0.65)))
    drawing.shapes("m3", gdstk.boolean(region, cuts, "not"))

    # gate bus
    for net in gates:
        xs = [x for x, _ in reach.get(net, [])]
        y = gate_y[net]
        drawing.rect("m3", array.left, y - 0.2, max(xs) + 0.3 if xs else array.left + 2.0, y + 0.2)
        if net in port_list:
            drawing.label("m3", net, array.left + 0.1, y)

    # substrate tap to the plane
    stack(drawing, array.left + 0.6, y_tap, "via1", "via3")
    drawing.rect("m4", array.left + 0.35, y_tap, array.left + 0.85, plane_bottom + 1.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/sar_array.gds")
    parser.add_argument("--netlist", default="spice/sar_array.spice")
    args = parser.parse_args(argv)
    port_list, units, mosfets = read_netlist(args.netlist)
    array = Array(place_units(units))
    drawing = Drawing("sar_array")

    keep_out, lines, track_low, sheet_holes = draw_units(drawing, array)
    draw_ring(drawing, array)
    draw_sheet(drawing, array, sheet_holes)
    draw_shields(drawing, array)
    draw_plate_bus(drawing, array, track_low, [net for net, _, _ in gen_array.bottom_plates()])
    draw_switch_region(drawing, array, port_list, units, mosfets, keep_out, lines)

    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    drawing.library.write_gds(args.out)


if __name__ == "__main__":
    main()
