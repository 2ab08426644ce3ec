#!/usr/bin/env python3
"""Draws the comparator sar_comp as one flat cell, from spice/sar_comp.spice."""
import argparse
import math
import os
import re

import gdstk

TAIL_COPIES = 9       # copies of sar_bias xmn1 in each first-stage tail
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "hvtp": (78, 44), "lvtn": (125, 44), "poly": (66, 20), "polyres": (66, 13), "rpm": (86, 20), "npc": (95, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
}

# transistor strips
END_REGION = 0.29    # diffusion beyond the outer gates
HEAD = 0.33          # poly pad under a gate contact
HEAD_Y = 0.36        # gate contact centre above the diffusion
INPUT_HEAD = 0.27    # the same two on an input pair
INPUT_HEAD_Y = 0.275
SD_Y = 0.43          # source and drain contacts below the diffusion, on li
INPUT_REGION = 1.0   # between an input gate and its neighbours of other nets
STRIP_GAP = 0.7
IMPLANT_GAP = 1.3    # between strips of different threshold implants

# channels and spines
TRACK = 0.2
TRACK_PITCH = 0.5
FIRST_TRACK = 0.6    # from the nearest shape of the row
SPINE = 0.4
SPINE_PITCH = 0.75
FLOATING_PITCH = 1.5  # from the spine of a gate held only by its storage capacitor to any other net's
ROW_GAP = 0.5

# passives
RES_PITCH = 0.83
RES_HEAD = 2.16      # poly beyond the body at each end
CAP_GAP = 1.6
MIM_CLEAR = 1.34     # capm to any met3 but its own plate (capm.2b_a, Magic's capm.11)
TAB = 1.75           # top-plate tab beyond capm, to the centre of its via3
GHOST = 0.75         # a ghost track's pin, from the axis


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)
        self.frame = (0.0, 0.0, 1)
        self.merged = {"nwell": [], "hvtp": [], "lvtn": []}

    def at(self, x, y):
        dx, dy, sign = self.frame
        return snap(dx + x), snap(dy + sign * y)

    def rect(self, layer, x0, y0, x1, y1):
        (x0, y0), (x1, y1) = self.at(x0, y0), self.at(x1, y1)
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        if layer in self.merged:
            self.merged[layer].append(gdstk.rectangle((x0, y0), (x1, y1)))
            return
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def box(self, layer, x, y, width, height):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        x, y = self.at(x, y)
        self.cell.add(gdstk.Label(text, (x, y), layer=number, texttype=5))
        self.cell.add(gdstk.rectangle((x - 0.07, y - 0.07), (x + 0.07, y + 0.07), layer=number, datatype=16))

    def finish(self):
        # Wells and implants closer than their spacing are joined; every well is on vdda.
        for layer, gap in (("nwell", 1.27), ("hvtp", 0.38), ("lvtn", 0.38)):
            grown = gdstk.offset(self.merged[layer], gap / 2, join="miter", use_union=True)
            for polygon in gdstk.offset(grown, -gap / 2, join="miter", use_union=True):
                points = [(snap(x), snap(y)) for x, y in polygon.points]
                self.cell.add(gdstk.Polygon(points, *LAYERS[layer]))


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
        drawing.box("m3", x, y, SPINE, SPINE)
    elif kind == "via3":
        drawing.box("via3", x, y, 0.2, 0.2)
        drawing.box("m3", x, y, 0.5, 0.5)
        drawing.box("m4", x, y, 0.5, 0.5)


# netlist

def read_netlist(path):
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    header = re.search(r"^\.subckt\s+sar_comp\s+(.*)$", text, re.M | re.I)
    if not header:
        raise SystemExit(f"{path}: no .subckt sar_comp line")
    devices = {}
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        params = {key: float(value) for key, value in (word.split("=") for word in words if "=" in word)}
        nodes = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = dict(name=words[0], model=nodes[-1], nets=nodes[:-1], w=params.get("w"), l=params.get("l"))
    return header.group(1).split(), devices


# The cell is drawn about one axis, x = 0, for both preamps and both paths: the side of each pair that ends on
# the latch's la is on the left and its image on the right. That side starts at the references, so the tops
# enter right of the axis and no line crosses it ahead of the latch.
SIDES = [("inrm", "inm"), ("inrs", "ins"), ("pcnm", "pcpm"), ("pcns", "pcps"), ("ponm", "popm"), ("pons", "pops"),
         ("g2pm", "g2nm"), ("g2ps", "g2ns"),
         ("o2pm", "o2nm"), ("o2ps", "o2ns"), ("lgpm", "lgnm"), ("lgps", "lgns"), ("dam", "dbm"), ("das", "dbs"),
         ("da", "db"), ("la", "lb"), ("sa", "ra")]
QUIET = {"vdda", "vssa", "vbn"}
PREAMPS = {path: {net + path for net in ("pop", "pon", "g2p", "g2n", "o2p", "o2n", "p2t", "lgp", "lgn", "pcp", "pcn",
                                          "ptail")}
           for path in "ms"}
# The second stages' gates float on their storage capacitors during a decision, and every bit of wiring
# capacitance on them divides the first stage's swing.
FLOATING = {"g2pm", "g2nm", "g2ps", "g2ns"}


class Images:
    """The mirror image of each net and device name; a name without one is its own image."""

    def __init__(self, devices):
        self.nets = {}
        for left, right in SIDES:
            self.nets[left], self.nets[right] = right, left
        self.devices = {}
        for name, device in devices.items():
            found = [other for other in devices if self.matches(device, devices[other])]
            self.devices[name] = name if name in found else (found[0] if found else name)

    def net(self, name):
        device, _, index = name.rpartition("_")
        if device in self.devices and index.isdigit():
            return self.devices[device] + "_" + index
        return self.nets.get(name, name)

    def matches(self, device, other):
        if (device["model"], device["w"], device["l"]) != (other["model"], other["w"], other["l"]):
            return False
        mapped = [self.net(net) for net in device["nets"]]
        if len(mapped) == 4:
            return mapped[1] == other["nets"][1] and {mapped[0], mapped[2]} == {other["nets"][0], other["nets"][2]}
        if len(mapped) == 2:
            return mapped == other["nets"]
        return sorted(mapped[:2]) == sorted(other["nets"][:2])

    def __call__(self, name):
        return self.devices[name] if name in self.devices else self.net(name)


def is_input(net):
    """The array-side inputs, which enter at the top edge."""
    return net.startswith("in")


# devices

class Strip:
    """One diffusion strip: regions and gates alternate, gate contacts above, source and drain below.

    A gate written "~net" is a dummy on that net; it sits between two regions of the same net, so the
    extracted device has all three terminals on one net and LVS drops it."""

    def __init__(self, devices, regions, gates, below=()):
        self.regions, self.gates, self.below = regions, gates, set(below)
        self.devices = devices
        real = [devices[name] for name in gates if not name.startswith("~")]
        self.model = real[0]["model"]
        if any(device["model"] != self.model for device in real):
            raise SystemExit(f"strip {regions} mixes device kinds")
        self.polarity = "p" if "pfet" in self.model else "n"
        self.implant = {"_hvt": "hvtp", "_lvt": "lvtn"}.get(self.model[-4:])
        for index, name in enumerate(gates):
            pair = {regions[index], regions[index + 1]}
            if name.startswith("~"):
                if pair != {name[1:]}:
                    raise SystemExit(f"dummy {name} between {pair}")
            elif pair != {devices[name]["nets"][0], devices[name]["nets"][2]}:
                raise SystemExit(f"{name} drawn between {pair}")
        self.lengths = []
        for index, name in enumerate(gates):
            if name.startswith("~"):
                neighbour = gates[index - 1] if index else gates[index + 1]
                self.lengths.append(devices[neighbour]["l"])
            else:
                self.lengths.append(devices[name]["l"])
        self.x, self.y = 0.0, 0.0
        self.finger = None
        # An input pair's gates are contacted on the least poly the rules allow (licon.8, and licon.14 from
        # n-diffusion), since every bit of it is capacitance on a top.
        self.head, self.head_y = HEAD, HEAD_Y
        if self.polarity == "n" and any(is_input(self.gate_net(i)) for i in range(len(gates))):
            self.head, self.head_y = INPUT_HEAD, INPUT_HEAD_Y

    def gate_net(self, index):
        name = self.gates[index]
        return name[1:] if name.startswith("~") else self.devices[name]["nets"][1]

    def layout(self):
        """Gate left edges and region centres, from the strip's left end."""
        pads = [max(length, HEAD) for length in self.lengths]
        gates, centres, x = [], [0.145], END_REGION
        for index, length in enumerate(self.lengths):
            gates.append(x)
            x += length
            if index + 1 < len(self.lengths):
                after = self.lengths[index + 1]
                region = max(0.28, 0.21 + (pads[index] - length) / 2 + (pads[index + 1] - after) / 2)
                nets = {self.gate_net(index), self.gate_net(index + 1)}
                if len(nets) > 1 and any(is_input(net) for net in nets):
                    region = max(region, INPUT_REGION)
                centres.append(x + region / 2)
                x += region
        centres.append(x + END_REGION - 0.145)
        return gates, centres, x + END_REGION

    @property
    def width(self):
        return self.layout()[2]

    def tied(self):
        """Dummies tied on the source-drain side to the regions beside them, with no gate contact above."""
        return [i for i, name in enumerate(self.gates) if name.startswith("~")]

    def under(self):
        """Gates contacted on the source-drain side: the tied dummies and the devices in below."""
        return [i for i, name in enumerate(self.gates) if name.startswith("~") or name in self.below]

    def dropped(self):
        """Regions that reach their net through a tied dummy's li: the one beside a gate contacted below, or
        else the strip's end."""
        found = set()
        for i in self.tied():
            if i + 1 < len(self.gates) and self.gates[i + 1] in self.below:
                found.add(i + 1)
            elif i > 0 and self.gates[i - 1] in self.below:
                found.add(i)
            else:
                found.add(i if i == 0 else i + 1)
        return found

    def groups(self):
        """(net, first gate, last gate, contact x) of each run of neighbouring gates on one net."""
        gates, _, _ = self.layout()
        found = []
        for index in range(len(self.gates)):
            net = self.gate_net(index)
            if index in self.under():
                found.append([None, index, index])
                continue
            if found and found[-1][0] == net:
                found[-1][2] = index
            else:
                found.append([net, index, index])
        return [(net, first, last, (gates[first] + gates[last] + self.lengths[last]) / 2)
                for net, first, last in found if net is not None]

    def top(self):
        if not self.groups():
            return self.y + self.finger + 0.13
        return self.y + self.finger + self.head_y + self.head / 2

    def bottom(self):
        return self.y - SD_Y - 0.185

    def draw(self, drawing):
        gates, centres, width = self.layout()
        x0, w = self.x, self.finger
        drawing.rect("diff", x0, 0, x0 + width, w)
        select = "psdm" if self.polarity == "p" else "nsdm"
        drawing.rect(select, x0 - 0.125, -0.125, x0 + width + 0.125, w + 0.125)
        if self.implant:
            drawing.rect(self.implant, x0 - 0.18, -0.18, x0 + width + 0.18, w + 0.18)
        if self.polarity == "p":
            drawing.rect("nwell", x0 - 0.18, -0.18, x0 + width + 0.18, w + 0.18)

        # gates and their contacts
        head_y = w + self.head_y
        for index, (gx, length) in enumerate(zip(gates, self.lengths)):
            if index in self.under():
                centre = x0 + gx + length / 2
                pad = max(length, HEAD)
                drawing.rect("poly", x0 + gx, -SD_Y, x0 + gx + length, w + 0.13)
                drawing.rect("poly", centre - pad / 2, -SD_Y - HEAD / 2, centre + pad / 2, -SD_Y + HEAD / 2)
                drawing.box("licon", centre, -SD_Y, 0.17, 0.17)
                drawing.box("npc", centre, -SD_Y, 0.37, 0.37)
                if index in self.tied():
                    drawing.rect("li", x0 + centres[index] - 0.085, -SD_Y - 0.165, x0 + centres[index + 1] + 0.085,
                                 -SD_Y + 0.165)
                else:
                    drawing.box("li", centre, -SD_Y, 0.17, 0.33)
                    drawing.box("mcon", centre, -SD_Y, 0.17, 0.17)
                    drawing.box("m1", centre, -SD_Y, 0.26, 0.29)
                continue
            drawing.rect("poly", x0 + gx, -0.13, x0 + gx + length, head_y)
        for _, first, last, centre in self.groups():
            pad = max(self.lengths[first], HEAD) if first == last else 0
            left = min(x0 + gates[first], x0 + centre - pad / 2)
            right = max(x0 + gates[last] + self.lengths[last], x0 + centre + pad / 2)
            drawing.rect("poly", left, head_y - self.head / 2, right, head_y + self.head / 2)
            drawing.box("licon", x0 + centre, head_y, 0.17, 0.17)
            via(drawing, "mcon", x0 + centre, head_y)
        contacts = [centre for _, _, _, centre in self.groups()]
        if contacts:
            drawing.rect("npc", x0 + min(contacts) - 0.185, head_y - 0.185, x0 + max(contacts) + 0.185,
                         head_y + 0.185)

        # source and drain contacts
        count = max(1, int((w - 0.12 - 0.17) // 0.34) + 1)
        start = (w - (count - 1) * 0.34) / 2
        for index, centre in enumerate(centres):
            cx = x0 + centre
            for k in range(count):
                drawing.box("licon", cx, start + k * 0.34, 0.17, 0.17)
            drawing.rect("li", cx - 0.085, -SD_Y - 0.185, cx + 0.085, start + (count - 1) * 0.34 + 0.165)
            if index in self.dropped():
                continue
            drawing.box("mcon", cx, -SD_Y, 0.17, 0.17)
            drawing.rect("m1", cx - 0.13, -SD_Y - 0.145, cx + 0.13, -SD_Y + 0.145)

    def pins(self):
        gates, centres, _ = self.layout()
        head_y, low = self.y + self.finger + self.head_y, self.y - SD_Y
        found = [(net, self.x + centre, head_y, 1, "m1") for net, _, _, centre in self.groups()]
        found += [(self.gate_net(i), self.x + gates[i] + self.lengths[i] / 2, low, -1, "m1") for i in self.under()
                  if i not in self.tied()]
        found += [(net, self.x + centre, low, -1, "m1")
                  for index, (net, centre) in enumerate(zip(self.regions, centres)) if index not in self.dropped()]
        return found

    def mirrored(self, image):
        mapped = Strip(self.devices, [image(net) for net in reversed(self.regions)],
                       [("~" + image(g[1:])) if g.startswith("~") else image(g) for g in reversed(self.gates)],
                       [image(name) for name in self.below])
        mapped.x = -(self.x + self.width)
        return mapped


class Resistors:
    """res_high_po_0p35 strips side by side in one rpm window, each resistor in equal series segments.

    pattern names a resistor for each strip, "~" for a dummy with both ends on vssa. Segments alternate
    top-to-bottom and bottom-to-top, so a resistor of an even count has both ends at the top."""

    def __init__(self, devices, pattern, hand=1):
        self.devices, self.pattern, self.hand = devices, pattern, hand
        counts = {name: pattern.count(name) for name in pattern if name != "~"}
        self.body = {name: snap(devices[name]["l"] / count) for name, count in counts.items()}
        self.length = max(self.body.values())
        self.x = 0.0
        self.width = (len(pattern) - 1) * RES_PITCH + 0.35
        self.counts = counts

    def top(self):
        return self.length + RES_HEAD

    def bottom(self):
        return -RES_HEAD

    def ends(self):
        """(top net, bottom net) of each strip, segments counted from the outer end so that images match."""
        seen, ends = {}, []
        for name in self.pattern[::self.hand]:
            if name == "~":
                ends.append(("vssa", "vssa"))
                continue
            k = seen.get(name, 0)
            seen[name] = k + 1
            first, last = self.devices[name]["nets"][:2]
            node = [first] + [f"{name}_{i}" for i in range(1, self.counts[name])] + [last]
            a, b = node[k], node[k + 1]
            ends.append((a, b) if k % 2 == 0 else (b, a))
        return ends[::self.hand]

    def draw(self, drawing):
        centres = [self.x + 0.175 + i * RES_PITCH for i in range(len(self.pattern))]
        top = self.length
        for cx, name in zip(centres, self.pattern):
            body = self.body.get(name, self.length)
            low = (self.length - body) / 2
            high = low + body
            drawing.rect("poly", cx - 0.175, low - RES_HEAD, cx + 0.175, high + RES_HEAD)
            drawing.rect("polyres", cx - 0.175, low, cx + 0.175, high)
            drawing.rect("npc", cx - 0.27, low - RES_HEAD - 0.095, cx + 0.27, high + RES_HEAD + 0.095)
            for y0, sign in ((high, 1), (low, -1)):
                drawing.rect("licon", cx - 0.095, y0, cx + 0.095, y0 + sign * 2.0)
                drawing.rect("li", cx - 0.175, y0 - sign * 0.08, cx + 0.175, y0 + sign * 2.08)
                drawing.rect("m1", cx - 0.125, y0 - sign * 0.055, cx + 0.125, y0 + sign * 2.05)
                for k in range(6):
                    drawing.box("mcon", cx, y0 + sign * (0.095 + 0.36 * k), 0.17, 0.17)
        left, right = centres[0] - 0.175, centres[-1] + 0.175
        drawing.rect("psdm", left - 0.11, -RES_HEAD - 0.11, right + 0.11, top + RES_HEAD + 0.11)
        drawing.rect("rpm", left - 0.46, -RES_HEAD - 0.2, right + 0.46, top + RES_HEAD + 0.2)

    def pins(self):
        found = []
        for i, (high, low) in enumerate(self.ends()):
            cx = self.x + 0.175 + i * RES_PITCH
            body = self.body.get(self.pattern[i], self.length)
            offset = (self.length - body) / 2
            found.append((high, cx, self.length - offset + RES_HEAD - 0.14, 1, "m1"))
            found.append((low, cx, offset - RES_HEAD + 0.14, -1, "m1"))
        return found

    def mirrored(self, image):
        mapped = Resistors(self.devices, [image(name) if name != "~" else name for name in reversed(self.pattern)],
                           -self.hand)
        mapped.x = -(self.x + self.width)
        return mapped


class Capacitors:
    """MIM capacitors in rows; caps of one row that share a bottom net share one met3 plate.

    The upper row's plates leave upwards, the lower row's downwards, and a lone row's top plates leave
    downwards if down is set. Each top plate leaves by a met4 tab and a via3 beyond the clearance, each
    bottom plate by a met3 tongue of its own plate, on the far edge if split is set."""

    def __init__(self, devices, rows, hand=1, down=False, split=False):
        self.devices, self.rows, self.hand, self.down, self.split = devices, rows, hand, down, split
        self.side = max(devices[name]["w"] for row in rows for name in row)
        for row in rows:
            for name in row:
                device = devices[name]
                if device["w"] != device["l"]:
                    raise SystemExit(f"{name}: only square MIM capacitors are drawn")
        self.x, self.y = 0.0, 0.0
        self.width = max(sum(devices[name]["w"] for name in row) + CAP_GAP * (len(row) - 1) for row in rows)

    def places(self):
        """(device, x0, y0, side, direction) of each capacitor; the first row stands on y and the others
        below it."""
        found, y = [], -CAP_GAP
        for index, row in enumerate(self.rows):
            height = max(self.devices[name]["w"] for name in row)
            x = self.x
            for name in row:
                side = self.devices[name]["w"]
                direction = -1 if index or self.down else 1
                found.append((name, x, self.y + (y - height if index else 0.0), side, direction))
                x += side + CAP_GAP
            if index:
                y -= height + CAP_GAP
        return found

    def span(self):
        """Lowest and highest capm edge."""
        places = self.places()
        return min(y0 for _, _, y0, _, _ in places), max(y0 + side for _, _, y0, side, _ in places)

    def top(self):
        return self.span()[1] + TAB + 0.25

    def bottom(self):
        return self.span()[0] - TAB - 0.25

    def tab_x(self, x0, side):
        return x0 + 0.7 if self.hand > 0 else x0 + side - 0.7

    def tongue_x(self, x0, side):
        return x0 + side - 0.6 if self.hand > 0 else x0 + 0.6

    def tongue(self, y0, side, direction):
        """Where a bottom plate's tongue leaves its plate, and which way."""
        way = -direction if self.split else direction
        return (y0 + side if way > 0 else y0), way

    def draw(self, drawing):
        places = self.places()
        for index, row in enumerate(self.rows):
            members = [p for p in places if p[0] in row]
            groups = []
            for place in members:
                bottom = self.devices[place[0]]["nets"][1]
                if groups and groups[-1][0] == bottom:
                    groups[-1][1].append(place)
                else:
                    groups.append((bottom, [place]))
            for _, group in groups:
                x0 = group[0][1]
                x1 = group[-1][1] + group[-1][3]
                y0 = min(p[2] for p in group)
                y1 = max(p[2] + p[3] for p in group)
                drawing.rect("m3", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
        for name, x0, y0, side, direction in places:
            drawing.rect("capm", x0, y0, x0 + side, y0 + side)
            drawing.rect("m4", x0 + 0.2, y0 + 0.2, x0 + side - 0.2, y0 + side - 0.2)
            count = int((side - 0.8) // 0.4) + 1
            start = (side - (count - 1) * 0.4) / 2
            for i in range(count):
                for j in range(count):
                    drawing.box("via3", x0 + start + i * 0.4, y0 + start + j * 0.4, 0.2, 0.2)
            edge = y0 + side if direction > 0 else y0
            tx = self.tab_x(x0, side)
            drawing.rect("m4", tx - 0.25, edge - direction * 0.5, tx + 0.25, edge + direction * TAB)
            via(drawing, "via3", tx, edge + direction * TAB)
            ux = self.tongue_x(x0, side)
            edge, way = self.tongue(y0, side, direction)
            drawing.rect("m3", ux - SPINE / 2, edge, ux + SPINE / 2, edge + way * (TAB + 0.25))

    def pins(self):
        found = []
        for name, x0, y0, side, direction in self.places():
            top, bottom = self.devices[name]["nets"][:2]
            edge = y0 + side if direction > 0 else y0
            found.append((top, self.tab_x(x0, side), edge + direction * TAB, direction, "m3"))
            edge, way = self.tongue(y0, side, direction)
            found.append((bottom, self.tongue_x(x0, side), edge + way * (TAB + 0.25), way, "m3"))
        return found

    def keep_out(self):
        return [(x0, y0, x0 + side, y0 + side) for _, x0, y0, side, _ in self.places()]

    def mirrored(self, image):
        rows = [[image(name) for name in reversed(row)] for row in self.rows]
        mapped = Capacitors(self.devices, rows, -self.hand, self.down, self.split)
        mapped.x, mapped.y = -(self.x + self.width), self.y
        return mapped


# rows, channels and spines

class Row:
    """Devices side by side with a channel of met2 tracks on each side.

    The gate side of a transistor row is up before any flip. Transistor rows have a tap rail beyond their
    source-drain channel, and their supply terminals drop straight onto it. A matched row is its own mirror
    image about the axis; bands keep one preamp's spines out of the other's part of the row."""

    def __init__(self, name, items, flip=False, edge=False, matched=False, bands=()):
        self.name, self.items, self.flip, self.edge, self.matched = name, items, flip, edge, matched
        self.bands = bands
        kinds = {item.polarity for item in items if isinstance(item, Strip)}
        if len(kinds) > 1:
            raise SystemExit(f"row {name} mixes polarities")
        self.polarity = kinds.pop() if kinds else None
        self.rail = {"n": "vssa", "p": "vdda", None: None}[self.polarity]
        self.left = min(item.x for item in items)
        self.right = max(item.x + item.width for item in items)

    def collect(self, image, lean):
        pins = [pin for item in self.items for pin in item.pins()]
        self.pins = pins
        # In the row at the array's edge the inputs' spines land on their gate contacts, with no track.
        self.direct = [p for p in pins if p[3] > 0 and self.edge and is_input(p[0])]
        self.up = Channel([p for p in pins if p[3] > 0 and p not in self.direct])
        self.down = Channel([p for p in pins if p[3] < 0 and p[0] != self.rail])
        # whether each channel's tracks step downwards from the row
        self.down.falling = not self.flip
        self.up.falling = self.flip
        if self.matched:
            for channel in (self.up, self.down):
                channel.matched = True
                channel.shield(image, lean)
        self.parts = [self.up, self, self.down][::-1 if self.flip else 1]

    def plan(self):
        self.top = max(item.top() for item in self.items)
        self.bottom = min(item.bottom() for item in self.items)
        self.up.y = [self.top + FIRST_TRACK + k * TRACK_PITCH for k in range(self.up.count)]
        self.down.y = [self.bottom - FIRST_TRACK - k * TRACK_PITCH for k in range(self.down.count)]
        low = self.down.y[-1] if self.down.count else self.bottom - 0.2
        self.rail_y = low - 0.75 if self.rail else None
        self.high = (self.up.y[-1] if self.up.count else self.top) + 0.35
        self.low = self.rail_y - 0.4 if self.rail else low - 0.35

    def place(self, top):
        """Puts the row's upper edge at top; returns its lower edge."""
        self.sign = -1 if self.flip else 1
        self.offset = top + self.low if self.flip else top - self.high
        return top - (self.high - self.low)

    def y(self, local):
        return snap(self.offset + self.sign * local)

    def draw(self, drawing, reach):
        for item in self.items:
            # A strip draws from its own baseline, so the frame carries its height in the row.
            lift = item.y if isinstance(item, Strip) else 0.0
            drawing.frame = (0.0, self.offset + self.sign * lift, self.sign)
            item.draw(drawing)
        drawing.frame = (0.0, self.offset, self.sign)
        if self.rail:
            self.draw_rail(drawing, reach)
        drawing.frame = (0.0, 0.0, 1)

    def draw_rail(self, drawing, reach):
        y, left, right = self.rail_y, self.left, self.right
        drawing.rect("tap", left, y - 0.205, right, y + 0.205)
        drawing.rect("psdm" if self.polarity == "n" else "nsdm", left - 0.125, y - 0.33, right + 0.125, y + 0.33)
        drawing.rect("li", left, y - 0.165, right, y + 0.165)
        drawing.rect("m1", min([left] + reach) - 0.2, y - 0.145, max([right] + reach) + 0.2, y + 0.145)
        count = int((right - left - 0.4) // 0.5) + 1
        start = left + (right - left - (count - 1) * 0.5) / 2
        for k in range(count):
            drawing.box("licon", start + k * 0.5, y, 0.17, 0.17)
            drawing.box("mcon", start + k * 0.5, y, 0.17, 0.17)
        for net, x, py, direction, _ in self.pins:
            if net == self.rail and direction < 0:
                drawing.rect("m1", x - 0.13, y, x + 0.13, py)
                # A spine's via just beside a drop would leave a notch in met1, so the two are bridged.
                for spine in reach:
                    if abs(spine - x) < 0.7:
                        drawing.rect("m1", min(x, spine) - 0.16, y - 0.16, max(x, spine) + 0.16, y + 0.16)
        if self.polarity == "p":
            top = max(item.finger for item in self.items) + 0.18
            drawing.rect("nwell", left - 0.18, y - 0.385, right + 0.18, top)


class Channel:
    """met2 tracks packed from the row outwards, inputs first, then left to right. A net on the left and its
    image take one track together, so the two sides stay mirror images.

    Two nets that are each other's image and cross the axis cannot share a track, so they take the outermost
    two, between a vdda and a vssa shield that run the length of both; then neither sees a switching line
    that the other does not. A pair crosses where its pins nearly meet on the axis, and also where the net
    whose spines stand left has a pin right of the axis, as in a cross-coupled quad. That net takes the lower
    of the two tracks in every channel: where the spines of two crossing pairs run side by side between
    their channels, each net then runs as far beside the other pair's nets as its image does. A pair with a
    ghost track takes the innermost track, so that its pin on the axis rises past no track and the pins
    beside it cross the ghost as they cross its image."""

    GAP = 0.35
    SHIELDS = ("vdda", "vssa")

    def __init__(self, pins):
        self.pins = pins
        self.xs = {}
        for net, x, _, _, _ in pins:
            self.xs.setdefault(net, []).append(x)
        self.crossing, self.early, self.matched, self.falling = [], set(), False, False

    def shield(self, image, lean):
        """Marks the crossing pairs and gives the shields their pins at the pairs' ends."""
        for net in sorted(self.xs):
            other = image(net)
            if other == net or other not in self.xs or net > other or is_input(net):
                continue
            reach = 0.4 + self.GAP
            near = max(self.xs[net]) + reach > min(self.xs[other]) and max(self.xs[other]) + reach > min(self.xs[net])
            left = net if lean.get(net, 0.0) <= lean.get(other, 0.0) else other
            if near or max(self.xs[left]) > 0.3:
                self.crossing.append((left, image(left)))
        if len(self.crossing) > 1:
            raise SystemExit(f"more than one crossing pair in a channel: {self.crossing}")
        for net, other in self.crossing:
            xs = self.xs[net] + self.xs[other]
            for shield in self.SHIELDS:
                self.xs[shield] = sorted(set(self.xs.get(shield, []) + [min(xs), max(xs)]))

    def pack(self, image, spines):
        span = {net: [min(xs + spines.get(net, [])) - 0.2, max(xs + spines.get(net, [])) + 0.2]
                for net, xs in self.xs.items()}
        if self.matched:
            for net, (lo, hi) in span.items():
                if image(net) == net:
                    span[net] = [min(lo, -hi), max(hi, -lo)]
        crossing = [net for pair in self.crossing for net in pair]
        self.tracks, self.track = [], {}
        first = 0
        for stage in ("early", "normal"):
            if stage == "normal":
                first = len(self.tracks)
            for net in sorted(span, key=lambda n: (not is_input(n), span[n][0], n)):
                if net in self.track or net in crossing or self.crossing and net in self.SHIELDS or \
                        (net in self.early) != (stage == "early"):
                    continue
                other = image(net)
                group = [net]
                if other != net and other in span and span[net][1] + self.GAP <= span[other][0]:
                    group.append(other)
                index = next((k for k, track in enumerate(self.tracks) if k >= first and
                              all(hi + self.GAP <= span[n][0] or span[n][1] + self.GAP <= lo
                                  for n in group for _, lo, hi in track)), len(self.tracks))
                if index == len(self.tracks):
                    self.tracks.append([])
                for member in group:
                    self.track[member] = index
                    self.tracks[index].append((member, *span[member]))
        if self.crossing:
            lo = min(span[net][0] for net in crossing + list(self.SHIELDS))
            hi = max(span[net][1] for net in crossing + list(self.SHIELDS))
            order = [self.SHIELDS[0], *(crossing[::-1] if self.falling else crossing), self.SHIELDS[1]]
            for net in order:
                self.track[net] = len(self.tracks)
                self.tracks.append([(net, lo, hi) if net in self.SHIELDS else (net, *span[net])])
        self.count = len(self.tracks)


class Router:
    """Chooses met3 spines between a net's tracks, rails and port edge, clear of the capacitors and of
    each other, before the tracks are packed, so that every track reaches its spine.

    Heights are not known yet, so spines are placed on levels: each row's two channels and its device
    band, in the order they stack. Through the matched rows a net and its image take spines at x and -x,
    and a net that is its own image takes the axis or a pair of spines of its own."""

    def __init__(self, rows, image, edges):
        self.rows, self.image = rows, image
        self.parts = [None] + [part for row in rows for part in row.parts] + [None]
        level = {id(part): index for index, part in enumerate(self.parts)}
        self.matched = {level[id(part)] for row in rows if row.matched for part in row.parts}
        self.left = min(row.left for row in rows) - 1.0
        self.right = max(row.right for row in rows) + 1.0
        self.sites = {}
        for row in rows:
            for channel in (row.up, row.down):
                for net, xs in channel.xs.items():
                    self.sites.setdefault(net, []).append((level[id(channel)], "track", channel, xs))
            if row.rail:
                self.sites.setdefault(row.rail, []).append((level[id(row.down)], "rail", row, []))
            for net, x, y, _, _ in row.direct:
                self.sites.setdefault(net, []).append((level[id(row)], "pin", (row, y), [x]))
        for net, edge in edges.items():
            self.sites.setdefault(net, []).append((0 if edge == "top" else len(self.parts) - 1, "edge", None, []))
        self.add_ghosts()

        # Each entry names the nets that may pass, or with only set to False those that may not.
        self.blocked = {index: [] for index in range(len(self.parts))}
        for row in rows:
            for item in row.items:
                if isinstance(item, Capacitors):
                    for x0, _, x1, _ in item.keep_out():
                        self.blocked[level[id(row)]].append((True, set(), x0 - MIM_CLEAR, x1 + MIM_CLEAR))
                    for net, x, _, direction, _ in item.pins():
                        channel = row.up if direction > 0 else row.down
                        for part in (row, channel):
                            self.blocked[level[id(part)]].append((True, {net}, x - 0.55, x + 0.55))
            for nets, x0, x1 in row.bands:
                for part in row.parts:
                    self.blocked[level[id(part)]] += [(False, nets, x0, x1), (False, nets, -x1, -x0)]
        for net, level in self.ghosts:
            pair = {net, self.image(net)}
            self.blocked[level].append((True, pair, -GHOST - SPINE / 2, GHOST + SPINE / 2))
        self.spines = []

    def add_ghosts(self):
        """A track with no pin for a net whose image alone reaches a pin on the axis on that level, beside
        the image's, so that the pair's lines stay mirror images up to the last 0.75 um."""
        self.ghosts = set()
        for left, right in SIDES:
            for net, other, sign in ((left, right, -1), (right, left, 1)):
                if net not in self.sites or other not in self.sites:
                    continue
                levels = {site[0] for site in self.sites[net]}
                for level, kind, place, xs in list(self.sites[other]):
                    if kind == "track" and level in self.matched and level not in levels and xs and \
                            max(abs(x) for x in xs) < 0.3:
                        place.xs[net] = [sign * GHOST]
                        place.early.update({net, other})
                        self.sites[net].append((level, kind, place, [sign * GHOST]))
                        self.ghosts.add((net, level))

    def free(self, net, x, low, high):
        for index in range(low, high + 1):
            for only, nets, x0, x1 in self.blocked[index]:
                if (net not in nets if only else net in nets) and x + SPINE / 2 > x0 and x - SPINE / 2 < x1:
                    return False
        return all(abs(x - sx) >= (FLOATING_PITCH if FLOATING & {net, owner} else SPINE_PITCH)
                   for owner, sx, lo, hi, _ in self.spines if owner != net and lo <= high and low <= hi)

    def choose(self, net, group, mirror):
        """A spine's x for the group, or None; with a mirror the spine's image at -x must be free too, and
        a net that is its own image may take the axis alone."""
        low, high = group[0][0], group[-1][0]
        xs = [x for site in group for x in site[3]]
        if mirror:
            xs = [-abs(x) for x in xs]
        wanted = sum(xs) / len(xs) if xs else 0.0
        pinned = [site[3][0] for site in group if site[1] == "pin"]
        if pinned:
            x = snap(pinned[0])
            free = self.free(net, x, low, high) and (not mirror or self.free(mirror, -x, low, high))
            return x if free else None
        placed = [sx for _, sx, lo, hi, _ in self.spines if lo <= high and low <= hi]
        if is_input(net) and xs and placed:
            # An input rises over its own pin farthest from other spines, to keep the tops apart.
            wanted = max(xs, key=lambda x: min(abs(x - sx) for sx in placed))
        if mirror == net and min((abs(x) for x in xs), default=1.0) < 0.3 and self.axis_free(net, group):
            return 0.0
        for step in range(int((self.right - self.left) / 0.05) * 2):
            x = snap(wanted + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1))
            if not self.left <= x <= (-SPINE_PITCH / 2 if mirror else self.right):
                continue
            if self.beside_riser(net, x, group) or \
                    mirror and self.beside_riser(mirror, -x, self.image_group(mirror, group)):
                continue
            if self.free(net, x, low, high) and (not mirror or self.free(mirror, -x, low, high)):
                return x
        if mirror == net and self.axis_free(net, group):
            return 0.0
        return None

    def axis_free(self, net, group):
        """Whether a spine may take the axis: free, and passing over no other net's pin on the axis."""
        low, high = group[0][0], group[-1][0]
        for other, sites in self.sites.items():
            for level, kind, place, xs in sites:
                if other != net and low <= level <= high and kind == "track" and \
                        any(abs(x) < 0.3 for x in place.xs.get(other, [])):
                    return False
        return not self.beside_riser(net, 0.0, group) and self.free(net, 0.0, low, high)

    def image_group(self, owner, group):
        return [next(s for s in self.sites[owner] if s[0] == site[0]) for site in group]

    def mirrored(self, net, other):
        """Whether other's sites are the mirror image of net's on every level of the matched rows."""
        mine = sorted(self.sites[net], key=lambda site: site[0])
        theirs = sorted(self.sites[other], key=lambda site: site[0])
        if [(s[0], s[1]) for s in mine] != [(s[0], s[1]) for s in theirs]:
            return False
        for a, b in zip(mine, theirs):
            if a[0] not in self.matched or (net, a[0]) in self.ghosts or (other, a[0]) in self.ghosts:
                continue
            if len(a[3]) != len(b[3]) or \
                    any(abs(p + q) > 0.01 for p, q in zip(sorted(a[3]), sorted(b[3], reverse=True))):
                return False
        return True

    def leftward(self, net):
        xs = [x for level, _, _, sites in self.sites[net] if level in self.matched for x in sites]
        return sum(xs) <= 0

    def beside_riser(self, net, x, group):
        """Whether a spine at x would land on a track just beside the via of one of its net's met3 risers.

        The two via2 cuts would merge into one longer than via2 may be, or the met3 leave a gap under its
        spacing, so a spine lands either on the riser's own via or a spine's pitch away."""
        for _, kind, place, _ in group:
            if kind != "track":
                continue
            for owner, px, _, _, layer in place.pins:
                if owner == net and layer == "m3" and 0.001 < abs(x - px) < SPINE_PITCH:
                    return True
        return False

    def route(self):
        order = sorted(self.sites, key=lambda net: (not is_input(net), -len(self.sites[net]), net))
        done = set()
        for net in order:
            if net in done:
                continue
            other = self.image(net)
            mirror = None
            if other != net and other in self.sites and self.mirrored(net, other):
                if not self.leftward(net):
                    net, other = other, net
                mirror = other
            elif other == net and any(site[0] in self.matched for site in self.sites[net]):
                mirror = net
            done.update({net, other} if mirror else {net})
            sites = sorted(self.sites[net], key=lambda site: site[0])
            start = 0
            while start < len(sites) - 1:
                end = len(sites)
                while end > start + 1:
                    x = self.choose(net, sites[start:end], mirror)
                    if x is not None:
                        break
                    end -= 1
                else:
                    raise SystemExit(f"no spine for {net} from level {sites[start][0]} to {sites[start + 1][0]}")
                group = sites[start:end]
                self.spines.append((net, x, group[0][0], group[-1][0], group))
                if mirror and x != 0.0:
                    self.spines.append((mirror, -x, group[0][0], group[-1][0], self.image_group(mirror, group)))
                start = end - 1

    def landing_xs(self):
        """Spine positions on each channel, for packing."""
        found = {}
        for net, x, _, _, group in self.spines:
            for _, kind, place, _ in group:
                if kind == "track":
                    found.setdefault(id(place), {}).setdefault(net, []).append(x)
        return found

    def draw(self, drawing, top, bottom):
        level_rows = {}
        for row in self.rows:
            for channel in (row.up, row.down):
                level_rows[id(channel)] = row
        rail_reach, landings = {}, {}
        for net, x, _, _, group in self.spines:
            for _, kind, place, _ in group:
                if kind == "track":
                    landings.setdefault((id(place), net), []).append(x)
        # spines and their landings
        for net, x, _, _, group in self.spines:
            ys = []
            for _, kind, place, _ in group:
                if kind == "track":
                    row = level_rows[id(place)]
                    y = row.y(place.y[place.track[net]])
                    via(drawing, "via2", x, y)
                elif kind == "rail":
                    y = place.y(place.rail_y)
                    via(drawing, "via1", x, y)
                    via(drawing, "via2", x, y)
                    rail_reach.setdefault(id(place), []).append(x)
                elif kind == "pin":
                    y = place[0].y(place[1])
                    via(drawing, "via1", x, y)
                    via(drawing, "via2", x, y)
                else:
                    y = top if place is None and group[0][0] == 0 else bottom
                ys.append(y)
            # ports stop at the cell's edge
            low, high = max(min(ys) - SPINE / 2, bottom), min(max(ys) + SPINE / 2, top)
            drawing.rect("m3", x - SPINE / 2, low, x + SPINE / 2, high)

        # tracks and risers
        for row in self.rows:
            for channel in (row.up, row.down):
                for index, track in enumerate(channel.tracks):
                    y = row.y(channel.y[index])
                    for net, lo, hi in track:
                        drawing.rect("m2", lo, y - TRACK / 2, hi, y + TRACK / 2)
                        # Pads closer than a spacing would leave a notch, so they are bridged.
                        pads = sorted(channel.xs[net] + landings.get((id(channel), net), []))
                        for a, b in zip(pads, pads[1:]):
                            if b - a < 0.7:
                                drawing.rect("m2", a, y - 0.16, b, y + 0.16)
                for net, x, py, _, layer in channel.pins:
                    y0, y1 = row.y(py), row.y(channel.y[channel.track[net]])
                    if layer == "m1":
                        drawing.rect("m1", x - 0.13, y0, x + 0.13, y1 + math.copysign(0.16, y1 - y0))
                        via(drawing, "via1", x, y1)
                    else:
                        drawing.rect("m3", x - SPINE / 2, y0, x + SPINE / 2, y1)
                        via(drawing, "via2", x, y1)
        return rail_reach


# floor plan

def pack(items, start, direction, gap=STRIP_GAP, previous=None):
    """Places items one after another from start, leftwards for direction -1, and after previous if given."""
    x = start
    for item in items:
        space = gap
        if previous is not None and getattr(previous, "implant", None) != getattr(item, "implant", None):
            space = max(gap, IMPLANT_GAP)
        if previous is not None:
            x += direction * space
        item.x = x if direction > 0 else x - item.width
        x = item.x + item.width if direction > 0 else item.x
        previous = item
    return x


def centred(items):
    end = pack(items, 0.0, 1)
    for item in items:
        item.x -= end / 2
    return items


def facing(item, twin):
    """Puts twin where the mirror image of item stands."""
    twin.x = -(item.x + item.width)
    return twin


def floor_plan(devices, image):
    def strip(regions, gates, below=()):
        return Strip(devices, regions.split(), gates.split(), below)

    def mirror_half(left):
        return left + [item.mirrored(image) for item in left]

    def load_row(name, caps, loads, segments, **options):
        """A stage's loads: the main path's capacitors at the axis and the secondary's at the outer edge, the
        two resistors between them; no spine of one path crosses the other's part of the row."""
        inside, outside = (Capacitors(devices, column, **options) for column in caps)
        resistors = Resistors(devices, ["~"] + [loads[1]] * segments + ["~", "~"] + [loads[0]] * segments + ["~"])
        for cap in (inside, outside):
            low, high = cap.span()
            cap.y = snap((resistors.length - low - high) / 2)
        pack([inside, resistors, outside], -0.9, -1, gap=1.2)
        middle = resistors.x + resistors.width / 2
        bands = [(PREAMPS["s"], middle, inside.x + inside.width), (PREAMPS["m"], outside.x - 1.0, middle)]
        return Row(name, mirror_half([inside, resistors, outside]), matched=True, bands=bands)

    rows = []

    # first-stage loads, their capacitors and the storage capacitors below them
    # The storage capacitors' bottom plates take the loads' outputs and their top plates leave downwards, to
    # the second stages' gates.
    loads = load_row("loads", ([["xcl1m"], ["xcs1m"]], [["xcl1s"], ["xcs1s"]]), ("xrl1m", "xrl1s"), 4)
    inside, resistors, outside = loads.items[:3]

    # input pairs and tails at the array's edge
    # Each input has a strip of its own, the references left of the axis and the tops right of it; the output
    # offset storage takes out the pair's offset, so it needs no common centroid. The tail copies have no
    # mirror image, so the main tail stands right, between the two tops, and the secondary's left.
    tails = [f"xmtails{k}" for k in range(1, TAIL_COPIES + 1)]
    inputs = [strip("ptailm pcnm ptailm", "xmin1m xmin1m"),
              strip(" ".join((["ptails", "vssa"] * TAIL_COPIES)[:TAIL_COPIES + 1]), " ".join(tails), tails),
              strip("ptails pcns ptails", "xmin1s xmin1s")]
    pack(inputs, -1.0, -1, gap=2.5)
    tails = [f"xmtailm{k}" for k in range(1, TAIL_COPIES + 1)]
    twin = facing(inputs[1], strip(" ".join((["vssa", "ptailm"] * TAIL_COPIES)[:TAIL_COPIES + 1]), " ".join(tails), tails))
    # The tails sit lower, their tops level with the pairs', so that the tops' spines grow no longer.
    level = devices["xmin1m"]["w"] / 2 + inputs[0].head_y + inputs[0].head / 2
    for tail in (inputs[1], twin):
        tail.y = snap(level - devices["xmtailm1"]["w"] - 0.13)
    rows.append(Row("inputs", mirror_half([inputs[0], inputs[2]]) + [inputs[1], twin], edge=True, matched=True))

    # cascodes, each above the gap beside its own preamp's capacitor
    cascodes = [strip("pcnm ponm pcnm", "xmc1m xmc1m"), strip("pcns pons pcns", "xmc1s xmc1s")]
    for cascode, (right, left) in zip(cascodes, ((inside, resistors), (resistors, outside))):
        cascode.x = snap((left.x + left.width + right.x - cascode.width) / 2)
    rows.append(Row("cascodes", mirror_half(cascodes), flip=True, matched=True))
    rows.append(loads)

    # second-stage pairs
    # Each device has a finger in each of two rows, both on its own side of the axis, so that no line of its
    # floating gate crosses the axis. A cross-coupled quad crossed them, which at the secondary's outer halves
    # put 13 fF on each gate against the main's 9. The output storage takes out the offset that a gradient
    # across the pair leaves. The main pair stands on the axis and the secondary's halves at the outer ends,
    # every half with a dummy at each end.
    upper = centred([strip("o2pm o2pm p2tm o2nm o2nm", "~o2pm xm2am xm2bm ~o2nm")])
    lower = centred([strip("o2pm o2pm p2tm o2nm o2nm", "~o2pm xm2am xm2bm ~o2nm")])
    tails = [f"xm2tm{k}" for k in range(1, 6)]
    left = [strip(" ".join(["p2tm", "vssa"] * 3), " ".join(tails), tails),
            strip("o2ps o2ps p2ts p2ts", "~o2ps xm2as ~p2ts")]
    pack(left, upper[0].x, -1, previous=upper[0])
    outer = strip("o2ps o2ps p2ts p2ts", "~o2ps xm2as ~p2ts")
    outer.x = left[1].x
    # The tails stand in the lower row, tops level with the pairs', the main path's left and the secondary's
    # facing it, since the gate lines of both pairs come down through the upper row and would pass over one
    # side's tail only.
    tails = [f"xm2ts{k}" for k in range(1, 6)]
    twin = facing(left[0], strip(" ".join(["vssa", "p2ts"] * 3), " ".join(tails), tails))
    level = devices["xm2am"]["w"] / 2 + lower[0].head_y + lower[0].head / 2
    for tail in (left[0], twin):
        tail.y = snap(level - devices["xm2tm1"]["w"] - 0.13)

    # second-stage gate switches
    # They take a row of their own between the storage capacitors and the pairs, where the gate lines pass
    # anyway, and are placed as the latch gates' switches are.
    gates = centred([strip("g2pm vaz g2nm", "xms1m xms2m")])
    secondary = strip("g2ps vaz", "xms1s")
    secondary.x = outer.x
    rows.append(Row("gate_switches", gates + mirror_half([secondary]), matched=True))
    rows.append(Row("gain_upper", upper + mirror_half(left[1:]), matched=True))
    rows.append(Row("gain_lower", lower + mirror_half([outer]) + [left[0], twin], matched=True))

    # second-stage loads and the offset storage capacitors
    # The capacitors' top plates leave downwards, to the switches and the latch, and their bottom plates
    # upwards, to the pairs' drains.
    rows.append(load_row("gain_loads", ([["xcc1m"]], [["xcc1s"]]), ("xr2am", "xr2as"), 6, down=True, split=True))

    # latch gate switches
    # Both switches of a preamp hold their plates on vaz. The main path's pair is one strip on the axis, and
    # the secondary's switches stand at the row's ends, in line with its second-stage halves, so that
    # neither path's plate lines run past the other's.
    switches = centred([strip("lgpm vaz lgnm", "xmaz1m xmaz2m")])
    secondary = strip("lgps vaz", "xmaz1s")
    secondary.x = outer.x
    rows.append(Row("switches", switches + mirror_half([secondary]), flip=True, matched=True))

    # p-channel latch row: latch, resets, keepers and the la inverter
    # The main path's devices stand inside, where its plates come down.
    core = centred([strip("la vdda lb", "xmlp1 xmlp2")])
    left = [strip("dam vdda", "xmlr5"), strip("vdda dam", "xmlh1m"), strip("la vdda da", "xmlr1 xmlr3"),
            strip("das vdda", "xmlr7"), strip("vdda das", "xmlh1s"), strip("sa vdda", "xmsap")]
    pack(left, core[0].x, -1, previous=core[0])
    rows.append(Row("latch_p", core + mirror_half(left), flip=True, matched=True))

    # n-channel latch row: clock device on the axis, then each path's pair with its drain select outside it
    # and its source select inside, main path inside
    # A source select is its own image, so each takes one finger on either side, and its source node stays
    # between the pair and the select.
    core = centred([strip("ltail vssa ltail", "xmlt xmlt")])
    left = [strip("ltm ltail", "xmlcm"), strip("da dam ltm", "xmls1m xmli1m"), strip("la da", "xmln1"),
            strip("lts ltail", "xmlcs"), strip("da das lts", "xmls1s xmli1s"), strip("sa vssa", "xmsan")]
    pack(left, core[0].x, -1, previous=core[0])
    rows.append(Row("latch_n", core + mirror_half(left), matched=True))

    # logic, below the latch
    # Every line that reaches the latch leaves these rows on a mirror pair of spines or on the axis.
    rows.append(Row("logic_p", centred([
        strip("pdab vdda", "xmip"), strip("enb vdda enb", "xmep1 xmep2"), strip("vdda dp1 dp2", "xmdp1 xmdp2"),
        strip("lclkb vdda", "xmbp1"), strip("lclk vdda lclk", "xmbp2 xmbp2"), strip("azb vdda", "xmazp"),
        strip("sm vdda", "xmsmp"), strip("vdda ss", "xmssp"), strip("vdda r1 qb", "xmrp1 xmrp2"),
        strip("vdda q1 q2 q", "xmqp1 xmqp2 xmqp3")]), flip=True))
    rows.append(Row("logic_n", centred([
        strip("pdab vssa", "xmin"), strip("enb en1 vssa", "xmen1 xmen2"), strip("cd vssa cd", "xmdn1 xmdn2"),
        strip("lclkb vssa", "xmbn1"), strip("lclk vssa", "xmbn2"), strip("azb vssa", "xmazn"),
        strip("sm vssa", "xmsmi"), strip("vssa ss", "xmssi"), strip("vssa qb vssa", "xmrn1 xmrn2"),
        strip("q vssa q vssa", "xmqn1 xmqn2 xmqn3")])))

    # strobe delay, far from the inputs
    delay = Resistors(devices, ["xrd"] * 8)
    store = Capacitors(devices, [["xcd"]])
    centred([delay, store])
    store.y = snap((delay.length - store.side) / 2)
    rows.append(Row("delay", [delay, store]))
    return rows


def leaning(rows):
    """Each net's pin x summed over the matched rows; of a pair, the router stands the smaller's spines left."""
    lean = {}
    for row in rows:
        if row.matched:
            for item in row.items:
                for net, x, _, _, _ in item.pins():
                    lean[net] = lean.get(net, 0.0) + x
    return lean


def finger_widths(rows, devices):
    """Splits each transistor's width over its fingers, and checks that every device is drawn once."""
    fingers = {}
    for row in rows:
        for item in row.items:
            if isinstance(item, Strip):
                for name in item.gates:
                    if not name.startswith("~"):
                        fingers[name] = fingers.get(name, 0) + 1
    drawn = set(fingers)
    for row in rows:
        for item in row.items:
            if isinstance(item, Strip):
                widths = {snap(devices[name]["w"] / fingers[name]) for name in item.gates if not name.startswith("~")}
                if len(widths) > 1:
                    raise SystemExit(f"strip {item.regions} holds fingers of different widths {sorted(widths)}")
                item.finger = widths.pop()
            elif isinstance(item, Resistors):
                drawn |= set(item.counts)
            elif isinstance(item, Capacitors):
                drawn |= {name for row_ in item.rows for name in row_}
    for name in fingers:
        if abs(fingers[name] * snap(devices[name]["w"] / fingers[name]) / devices[name]["w"] - 1) > 0.002:
            raise SystemExit(f"{name}: fingers do not add up to w = {devices[name]['w']}")
    missing = sorted(set(devices) - drawn)
    if missing:
        raise SystemExit(f"not drawn: {', '.join(missing)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/sar_comp.gds")
    parser.add_argument("--netlist", default="spice/sar_comp.spice")
    args = parser.parse_args(argv)
    ports, devices = read_netlist(args.netlist)
    image = Images(devices)
    rows = floor_plan(devices, image)
    finger_widths(rows, devices)
    lean = leaning(rows)
    for row in rows:
        row.collect(image, lean)

    edges = {port: "top" if is_input(port) else "bottom" for port in ports}
    router = Router(rows, image, edges)
    router.route()
    landings = router.landing_xs()
    top = 0.0
    for row in rows:
        for channel in (row.up, row.down):
            channel.pack(image, landings.get(id(channel), {}))
        row.plan()
        top = row.place(top) - ROW_GAP
    high, low = 0.0, top - 0.5

    drawing = Drawing("sar_comp")
    rail_reach = router.draw(drawing, high, low)
    for row in rows:
        row.draw(drawing, rail_reach.get(id(row), []))
    for net, x, _, _, group in router.spines:
        if net in edges and any(kind == "edge" for _, kind, _, _ in group):
            y = high - 0.3 if edges[net] == "top" else low + 0.3
            drawing.label("m3", net, x, y)
    drawing.finish()

    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    drawing.library.write_gds(args.out)


if __name__ == "__main__":
    main()
