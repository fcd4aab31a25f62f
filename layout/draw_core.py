#!/usr/bin/env python3
"""Draw the Odiram core cells (comparator, ladder, replica, keeper, strobe, senseref) from their netlists."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "met2_label": (69, 5),
    "met2_pin": (69, 16), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "hvtp": (78, 44), "rpm": (86, 20),
}

# rules in um, from the kit's Magic deck
DIFF_GAP = 0.34        # between diffusions in a row, above diff.3 so that met1 stubs clear
GROUP_GAP = 0.9        # ndiff to nwell 0.34 plus nwell over pdiff 0.18, with room
CONTACT_TO_GATE = 0.43 # S/D contact column to gate centre, so the gate's met1 stub fits between
STUB = 0.26            # met1 stub width, via.4a on both sides of a 0.15 via
THIN = 0.14            # met1 stub width between the contacts and the via
TRACK = 0.26           # met2 track height
TRACK_PITCH = 0.46
RES_PITCH = 0.56       # poly.2 between precision resistors is 0.21
MAX_STRING = 6.0       # one diffusion, so that taps between strings stay within LU.2
RAIL_Y = -0.75         # bottom of a supply rail under a row, clear of the other contacts' met1
RAIL = 0.3             # rail width
RES_END = 2.08         # poly beyond the resistor body, holding the 0.19 x 2.0 contact
SPINE = 0.34           # met3 spine width, via2 enclosure met3.4 on both sides
SPINE_PITCH = 0.7      # met3 width and space, 0.3 each, with room
TIER_GAP = 0.85        # from a channel's top to the next tier's row, over that row's rail


def um(value):
    return int(round(value * 200)) * 5


def read_subckt(path, name):
    """Device lines of one subcircuit as (name, nodes, model, params)."""
    devices, ports, inside = [], None, False
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt" and fields[1] == name:
            ports, inside = fields[2:], True
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0].upper() == "X":
            params = dict(field.split("=") for field in fields if "=" in field)
            plain = [field for field in fields if "=" not in field]
            devices.append((plain[0], plain[1:-1], plain[-1], {k: float(v) for k, v in params.items()}))
        elif inside and fields[0][0].upper() in "CRLV":
            raise ValueError(f"{path}: {fields[0]} is not a kit device and cannot be drawn")
    if ports is None:
        raise ValueError(f"{path}: no subcircuit {name}")
    return ports, devices


class Cell:
    def __init__(self, layout, name, ports):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.ports = ports
        self.up = []     # (net, x, y) met1 stubs rising into the channel
        self.down = []   # (net, x, y) met1 stubs falling into the channel
        self.quiet = []  # nets to keep away from other tracks
        self.slow = []   # high-impedance nets, to keep short and light
        # With rails, each group's supply contacts join a met1 rail under the row, and
        # one stub a group takes the supply up to its track, so that the channel's
        # signal tracks are not crossed by a supply stub at every source.
        self.rails = None          # {"n": "VSS", "p": "VDD"} to draw rails
        self.rail_columns = []     # (net, x) of each contact on a rail, in drawing order
        self.y0 = 0.0              # height of the tier being drawn

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        y1, y2 = y1 + self.y0, y2 + self.y0
        self.cell.shapes(index).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cuts(self, layer, x, y1, y2, size, space, margin):
        """A column of square cuts centred on x between y1 and y2."""
        count = max(1, int((y2 - y1 - 2 * margin + space) // (size + space)))
        start = (y1 + y2) / 2 - (count * size + (count - 1) * space) / 2
        for index in range(count):
            y = start + index * (size + space)
            self.box(layer, x - size / 2, y, x + size / 2, y + size)
        return start, start + count * size + (count - 1) * space

    def label(self, net, x1, y1, x2, y2, pin=True):
        if pin:
            self.box("met2_pin", x1, y1, x2, y2)
        index = self.layout.layer(*LAYERS["met2_label"])
        self.cell.shapes(index).insert(db.Text(net, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2 + self.y0))))


# devices in a row

class String:
    """Transistors in one diffusion: columns[i] and columns[i + 1] are the ends of gates[i]."""

    def __init__(self, model, width, columns, gates):
        self.model, self.width = model, width
        self.columns, self.gates = columns, gates   # gates: (net, length)

    @property
    def kind(self):
        return "p" if "pfet" in self.model else "n"

    def offsets(self):
        x, centres, gate_centres = 0.0, [0.0], []
        for net, length in self.gates:
            half = max(CONTACT_TO_GATE, length / 2 + 0.145)
            gate_centres.append(x + half)
            x += 2 * half
            centres.append(x)
        return centres, gate_centres

    def size(self):
        centres, _ = self.offsets()
        return centres[-1] + 2 * 0.145

    def draw(self, cell, x0):
        centres, gate_centres = self.offsets()
        left = x0
        centres = [left + 0.145 + c for c in centres]
        gate_centres = [left + 0.145 + g for g in gate_centres]
        w = self.width
        cell.box("diff", left, 0, left + self.size(), w)
        for x, net in zip(centres, self.columns):
            low, high = cell.cuts("licon", x, 0, w, 0.17, 0.17, 0.06)
            low, high = min(low - 0.08, 0.0), max(high + 0.08, w)
            cell.box("li", x - 0.085, low, x + 0.085, high)
            low, high = cell.cuts("mcon", x, low, high, 0.17, 0.19, 0.0)
            if cell.rails and net == cell.rails[self.kind]:
                cell.box("met1", x - STUB / 2, RAIL_Y, x + STUB / 2, high + 0.06)
                cell.rail_columns.append((net, x))
                continue
            cell.box("met1", x - STUB / 2, low - 0.06, x + STUB / 2, high + 0.06)
            cell.up.append((net, x, low - 0.06))
        for x, (net, length) in zip(gate_centres, self.gates):
            cell.box("poly", x - length / 2, -0.13, x + length / 2, w + 0.2)
            head = w + 0.25 + 0.085
            cell.box("poly", x - 0.165, head - 0.165, x + 0.165, head + 0.165)
            cell.square("licon", x, head, 0.17)
            cell.box("npc", x - 0.185, head - 0.185, x + 0.185, head + 0.185)
            cell.box("li", x - 0.165, head - 0.125, x + 0.165, head + 0.125)
            cell.square("mcon", x, head, 0.17)
            cell.box("met1", x - 0.145, head - 0.115, x + 0.145, head + 0.115)
            cell.up.append((net, x, head - 0.115))
        # one threshold implant over every gate of the string
        for marker in ("lvt", "hvt"):
            if marker in self.model:
                first, last = gate_centres[0] - self.gates[0][1] / 2, gate_centres[-1] + self.gates[-1][1] / 2
                cell.box(marker + ("n" if marker == "lvt" else "p"), first - 0.18, -0.18, last + 0.18, w + 0.18)
        return left + self.size()


class Tap:
    def __init__(self, kind, net):
        self.kind, self.net, self.width = kind, net, 0.41

    def size(self):
        return 0.41

    def draw(self, cell, x0):
        x = x0 + 0.205
        cell.box("tap", x0, 0, x0 + 0.41, 0.41)
        cell.square("licon", x, 0.205, 0.17)
        cell.box("li", x - 0.085, 0.0, x + 0.085, 0.41)
        cell.square("mcon", x, 0.205, 0.17)
        if cell.rails:
            # the tap reaches down to its group's rail, and its stub stands for the rail
            # in the channel
            cell.rail_columns.append((self.net, x))
        cell.box("met1", x - STUB / 2, RAIL_Y if cell.rails else 0.06, x + STUB / 2, 0.35)
        cell.up.append((self.net, x, 0.205 - 0.145))
        return x0 + 0.41


def fingers(name, nodes, params):
    """Diffusion columns, gates and finger width of one transistor.

    With an even finger count the terminal with the smaller junction area in the
    netlist is the shared inner one, as the schematic's ad and as assume.
    """
    drain, gate, source = nodes
    count = params.get("nf", 1)
    if count < 1 or count != int(count):
        raise ValueError(f"{name}: nf={count} is not a finger count")
    count = int(count)
    outer, inner = source, drain
    if count % 2 == 0 and params.get("ad", 0) > params.get("as", 0):
        outer, inner = drain, source
    columns = [outer if index % 2 == 0 else inner for index in range(count + 1)]
    return columns, [(gate, params["l"])] * count, params["w"] / count


def fold(items, model, columns, gates, width):
    """Add one transistor, sharing a diffusion column with the string before it where possible."""
    last = items[-1] if items else None
    if isinstance(last, String) and last.model == model and last.width == width:
        if last.columns[-1] != columns[0] and last.columns[-1] == columns[-1]:
            columns, gates = columns[::-1], gates[::-1]
        grown = String(model, width, last.columns + list(columns[1:]), last.gates + list(gates))
        # a string longer than the tap spacing would leave its middle far from a tap
        if last.columns[-1] == columns[0] and grown.size() <= MAX_STRING:
            last.columns.extend(columns[1:])
            last.gates.extend(gates)
            return
    items.append(String(model, width, list(columns), list(gates)))


def with_taps(items, kind, supply):
    """Repeat the group's tap so that no diffusion lies far from one (LU.2 and LU.3 allow 15 um)."""
    spaced, since = [], 0.0
    for item in items:
        if isinstance(item, Tap):
            since = 0.0
        elif since + item.size() > 8.0:
            spaced.append(Tap(kind, supply))
            since = 0.0
        spaced.append(item)
        since += item.size() + DIFF_GAP
    if since > 4.0:
        spaced.append(Tap(kind, supply))
    return spaced


class Row:
    """A row of transistor groups and taps, n and p groups alternating, with wells and implants."""

    def __init__(self):
        self.groups = []   # (kind, items)

    def group(self, kind, supply):
        if self.groups and self.groups[-1][0] == kind:
            return self.groups[-1][1]
        items = [Tap(kind, supply)]
        self.groups.append((kind, items))
        return items

    def add(self, device, supplies):
        name, nodes, model, params = device
        kind = "p" if "pfet" in model else "n"
        items = self.group(kind, supplies[kind])
        fold(items, model, *fingers(name, nodes[:3], params))

    def height(self):
        return max(item.width for _, items in self.groups for item in items)

    def draw(self, cell, x0):
        top = self.height()
        x = x0
        for number, (kind, items) in enumerate(self.groups):
            items = with_taps(items, kind, items[0].net)
            start = x
            for index, item in enumerate(items):
                if index:
                    x += DIFF_GAP
                item_start = x
                x = item.draw(cell, x)
                implant = kind if isinstance(item, String) else ("n" if kind == "p" else "p")
                # implants abut half-way across each gap, so no slot is left between them
                left = item_start - (DIFF_GAP / 2 if index else 0.18)
                right = x + (DIFF_GAP / 2 if index < len(items) - 1 else 0.18)
                cell.box("nsdm" if implant == "n" else "psdm", left, -0.18, right, top + 0.18)
            if kind == "p":
                cell.box("nwell", start - 0.2, -0.2, x + 0.2, top + 0.2)
            if number < len(self.groups) - 1:
                x += GROUP_GAP
        if cell.rails:
            draw_rails(cell)
        return x


def draw_rails(cell):
    """A met1 rail under each group's run of supply contacts, which join it from above."""
    runs = []
    for net, x in cell.rail_columns:
        if runs and runs[-1][0] == net:
            runs[-1][2] = x
        else:
            runs.append([net, x, x])
    for net, first, last in runs:
        cell.box("met1", first - STUB / 2, RAIL_Y, last + STUB / 2, RAIL_Y + RAIL)


# resistor arrays

def chain_nodes(resistors):
    """Node sequence of a series chain of resistors given in order."""
    first, second = resistors[0][1][:2], resistors[1][1][:2]
    shared = set(first) & set(second)
    if len(shared) != 1:
        raise ValueError(f"{resistors[0][0]} and {resistors[1][0]} are not in series")
    nodes = [first[0] if first[1] in shared else first[1]]
    for name, ends, model, params in resistors:
        if nodes[-1] not in ends[:2]:
            raise ValueError(f"{name} does not continue the chain at {nodes[-1]}")
        nodes.append(ends[1] if ends[0] == nodes[-1] else ends[0])
    return nodes


class ResistorArray:
    """A serpentine of res_high_po strips with a shorted dummy strip at each end.

    Vertical strips stand on their near ends, which face the channel below; horizontal
    strips lie with their near ends on the left, and their terminals drop to the channel
    on met1 lines across the lower strips' contacts.
    """

    def __init__(self, resistors, terminals, vertical, dummy_net):
        widths = {params["w"] for _, _, _, params in resistors}
        lengths = {params["l"] for _, _, _, params in resistors}
        if len(widths) != 1 or len(lengths) != 1:
            raise ValueError("a resistor array needs one strip size")
        self.width, self.length = widths.pop(), lengths.pop()
        if self.width != 0.35:
            raise ValueError("only the 0.35 um res_high_po is drawn")
        self.nodes = chain_nodes(resistors)
        self.terminals = terminals
        self.vertical = vertical
        self.dummy_net = dummy_net
        self.strips = len(resistors) + 2

    def extent(self):
        across = self.strips * RES_PITCH - RES_PITCH + 0.35
        along = self.length + 2 * RES_END
        return (across, along) if self.vertical else (along, across)

    def draw(self, cell, x0, y0):
        """Draw with the lower left corner of the strips' poly at (x0, y0)."""
        w, l = self.width, self.length
        across, along = (x0, y0) if self.vertical else (y0, x0)

        def rect(layer, a1, b1, a2, b2):
            # a runs across the strips, b along them
            if self.vertical:
                cell.box(layer, a1, b1, a2, b2)
            else:
                cell.box(layer, b1, a1, b2, a2)

        def point(a, b):
            return (a, b) if self.vertical else (b, a)

        size_a, size_b = self.extent() if self.vertical else self.extent()[::-1]
        rect("rpm", across - 0.46, along - 0.2, across + size_a + 0.46, along + size_b + 0.2)
        rect("psdm", across - 0.11, along - 0.11, across + size_a + 0.11, along + size_b + 0.11)
        rect("npc", across - 0.095, along - 0.095, across + size_a + 0.095, along + size_b + 0.095)
        near, far = along + RES_END, along + RES_END + l
        centres = [across + 0.175 + index * RES_PITCH for index in range(self.strips)]
        for a in centres:
            rect("poly", a - w / 2, along, a + w / 2, along + size_b)
            rect("polyres", a - w / 2, near, a + w / 2, far)
            rect("licon", a - 0.095, near - 2.0, a + 0.095, near)
            rect("licon", a - 0.095, far, a + 0.095, far + 2.0)
            rect("li", a - w / 2, near - 2.08, a + w / 2, near + 0.08)
            rect("li", a - w / 2, far - 0.08, a + w / 2, far + 2.08)

        # serpentine: node k joins strips k - 1 and k, on the near end when k is even
        for k in range(1, len(self.nodes) - 1):
            a1, a2 = centres[k], centres[k + 1]
            if k % 2 == 0:
                rect("li", a1 - w / 2, near - 2.08, a2 + w / 2, near - 1.2)
            else:
                rect("li", a1 - w / 2, far + 1.2, a2 + w / 2, far + 2.08)

        # terminals, on the near end only, at staggered places along the contact
        last = len(self.nodes) - 1
        ends = [(min(k + 1, last), node) for k, node in enumerate(self.nodes) if node in self.terminals]
        for k, node in enumerate(self.nodes):
            if node in self.terminals and k % 2:
                raise ValueError(f"tap {node} lands on the far end of the array")
        ends = [(0, self.dummy_net)] + ends + [(self.strips - 1, self.dummy_net)]
        slots = [near - 1.9 + 0.45 * step for step in range(5)]
        pads = {}
        for rank, (strip, node) in enumerate(ends):
            b = slots[min(len(slots) - 1, len(ends) - 1 - rank)] if not self.vertical else near - 1.9
            x, y = point(centres[strip], b)
            cell.square("mcon", x, y, 0.17)
            if self.vertical:
                cell.box("met1", x - STUB / 2, y - 0.145, x + STUB / 2, y + 0.145)
                cell.down.append((node, x, y + 0.145))
            else:
                cell.box("met1", x - 0.145, y - STUB / 2, x + 0.145, y + STUB / 2)
                cell.down.append((node, x, y + STUB / 2))
            pads[strip] = b
        # the dummies are shorted end to end on met1
        for strip in (0, self.strips - 1):
            a = centres[strip]
            first = pads[strip]
            for b in (far + 1.0,):
                x, y = point(a, b)
                cell.square("mcon", x, y, 0.17)
            lo = point(a - STUB / 2, first)
            hi = point(a + STUB / 2, far + 1.145)
            cell.box("met1", lo[0], lo[1], hi[0], hi[1])
        if not self.vertical and len(ends) > len(slots):
            raise ValueError("too many terminals on a horizontal array")


# MIM decap

class Decap:
    def __init__(self, device):
        name, nodes, model, params = device
        self.top, self.bottom = nodes[:2]
        self.w, self.l = params["w"], params["l"]

    def extent(self):
        return self.w + 2 * 0.14, self.l + 0.14 + 2.0 + 1.5

    def draw(self, cell, x0, y0):
        """Bottom plate contacts at the bottom, top plate reached through met4 beside them."""
        # bottom plate with its via2 row below the cap
        plate_bottom = y0
        cap_bottom = y0 + 1.5
        cell.box("met3", x0, plate_bottom, x0 + self.w + 0.28, cap_bottom + self.l + 0.14)
        cell.box("capm", x0 + 0.14, cap_bottom, x0 + 0.14 + self.w, cap_bottom + self.l)
        via_x = x0 + 0.6
        cell.square("via2", via_x, y0 + 0.4, 0.2)
        cell.box("met2", via_x - 0.185, y0 + 0.4 - 0.14, via_x + 0.185, y0 + 0.4 + 0.14)
        cell.square("via", via_x, y0 + 0.4, 0.15)
        cell.box("met1", via_x - 0.13, y0 + 0.4 - 0.16, via_x + 0.13, y0 + 0.4 + 0.16)
        cell.down.append((self.bottom, via_x, y0 + 0.4 + 0.16))
        # top plate: via3 array on capm, met4 over it and out to the right
        x = x0 + 0.14 + 0.34
        while x + 0.1 + 0.34 <= x0 + 0.14 + self.w:
            y = cap_bottom + 0.34
            # the top row keeps met4.3 under the plate's met4, which stops 0.2 short of its top
            while y + 0.2 + 0.065 + 0.2 <= cap_bottom + self.l:
                cell.square("via3", x + 0.1, y + 0.1, 0.2)
                y += 0.6
            x += 0.6
        island = x0 + self.w + 0.28 + 1.5
        cell.box("met4", x0 + 0.34, cap_bottom + 0.2, island + 0.8, cap_bottom + self.l - 0.2)
        cell.box("met3", island, cap_bottom, island + 0.8, cap_bottom + 0.8)
        cell.square("via3", island + 0.4, cap_bottom + 0.4, 0.2)
        cell.square("via2", island + 0.4, cap_bottom + 0.4, 0.2)
        cell.box("met2", island + 0.4 - 0.185, cap_bottom + 0.4 - 0.14, island + 0.4 + 0.185, cap_bottom + 0.4 + 0.14)
        cell.square("via", island + 0.4, cap_bottom + 0.4, 0.15)
        cell.box("met1", island + 0.4 - 0.13, cap_bottom + 0.4 - 0.16, island + 0.4 + 0.13, cap_bottom + 0.4 + 0.16)
        cell.down.append((self.top, island + 0.4, cap_bottom + 0.4 + 0.16))
        return island + 0.8


# channel

def route(cell, bottom, spines=None, ports=None):
    """One met2 track per net (nets that never overlap share a row), met1 stubs, via1 at each meeting.

    spines maps a net to the x of its met3 spine, which the net's track reaches; the track
    centres are left in cell.centres for the spine's via2. ports are the nets that must
    reach this channel, all of the cell's by default.
    """
    nets = {}
    for net, x, _ in cell.up + cell.down:
        nets.setdefault(net, []).append(x)
    for net, x in (spines or {}).items():
        if net in nets:
            nets[net].append(x)
    spans = {net: (min(xs) - 0.2, max(xs) + 0.2) for net, xs in nets.items()}
    for port in cell.ports if ports is None else ports:
        if port not in spans:
            raise ValueError(f"port {port} has no connection")
    # A quiet net rides in the top rows between the supplies, so that no other
    # track runs beside it and only supply stubs cross it.
    top = [net for net in ["VSS"] + cell.quiet + ["VDD"] if net in spans]
    # A slow net takes a bottom row of its own, so that its stubs from the devices
    # are short, and empty rows keep it from the other tracks.
    rows, track_row = [], {}
    for net in (net for net in cell.slow if net in spans):
        if rows:
            rows.append([])
        rows.append([spans[net]])
        track_row[net] = len(rows) - 1
    if rows:
        rows.append([])
    bottom_rows = len(rows)
    for net in sorted((net for net in spans if net not in top and net not in track_row), key=lambda net: spans[net][0]):
        low, high = spans[net]
        for index, row in enumerate(rows[bottom_rows:], bottom_rows):
            if all(high + 0.3 < a or low - 0.3 > b for a, b in row):
                row.append((low, high))
                track_row[net] = index
                break
        else:
            rows.append([(low, high)])
            track_row[net] = len(rows) - 1
    for net in top:
        rows.append([spans[net]])
        track_row[net] = len(rows) - 1
    centre = {net: bottom + 0.4 + TRACK / 2 + track_row[net] * TRACK_PITCH for net in spans}
    for net, (low, high) in spans.items():
        y = centre[net]
        cell.box("met2", low, y - TRACK / 2, high, y + TRACK / 2)
        # inner nets are named too, so that benches can probe them as in the schematic
        cell.label(net, low, y - TRACK / 2, low + 0.4, y + TRACK / 2, net in cell.ports)
    for net, x, y in cell.up:
        # A thin stub keeps the coupling to its neighbours low, and only the via's
        # landing is full width.
        cell.box("met1", x - THIN / 2, y, x + THIN / 2, centre[net])
        cell.box("met1", x - STUB / 2, centre[net] - 0.16, x + STUB / 2, centre[net] + 0.16)
        cell.square("via", x, centre[net], 0.15)
    for net, x, y in cell.down:
        cell.box("met1", x - STUB / 2, centre[net] - 0.16, x + STUB / 2, y)
        cell.square("via", x, centre[net], 0.15)
    cell.centres = centre
    return bottom + 0.4 + len(rows) * TRACK_PITCH + 0.4


def stub_top(cell):
    return max(y for _, _, y in cell.up) + 0.4


# cells

SUPPLIES = {"n": "VSS", "p": "VDD"}


def draw_comparator(layout, netlist):
    ports, devices = read_subckt(netlist, "comparator")
    cell = Cell(layout, "comparator", ports)
    cell.quiet = ["VLEAK"]
    cell.slow = ["N1", "N2"]
    mos = {d[0]: d for d in devices if "fet" in d[2]}
    resistors = [d for d in devices if "res" in d[2]]
    row = Row()
    # bias and enable
    for name in ("XMN1", "XMN3", "XMN2", "XMN4", "XMN5"):
        row.add(mos.pop(name), SUPPLIES)
    for name in ("XMP1", "XMP2", "XMP4", "XMP3", "XMP5", "XMP11", "XMP12"):
        row.add(mos.pop(name), SUPPLIES)

    # input pair, common centroid in one diffusion with a shorted dummy at each end
    # The ends and dummies sit on the mirror's diode side, so N1 is the single
    # centre strip and carries no dummy.
    first, second = mos.pop("XMP6"), mos.pop("XMP7")
    (drain_a, gate_a, tail, _), (drain_b, gate_b, _, _) = first[1], second[1]
    length, width = first[3]["l"], first[3]["w"] / 2
    items = row.group("p", "VDD")
    items.append(String(first[2], width,
                        [drain_b, drain_b, tail, drain_a, tail, drain_b, drain_b],
                        [(drain_b, length), (gate_b, length), (gate_a, length),
                         (gate_a, length), (gate_b, length), (drain_b, length)]))

    # N1 and N2 are high-impedance, so their devices follow the pair in groups of their own
    for name in ("XMN7", "XMN6", "XMN8", "XMN9"):
        row.add(mos.pop(name), SUPPLIES)
    for name in ("XMP8", "XMP9", "XMP10"):
        row.add(mos.pop(name), SUPPLIES)
    for device in mos.values():
        row.add(device, SUPPLIES)
    row_end = row.draw(cell, 3.0)
    terminals = {node for _, nodes, model, _ in devices if "fet" in model for node in nodes} | set(ports)
    array = ResistorArray(resistors, terminals, vertical=False, dummy_net="VSS")
    channel = stub_top(cell)
    route_with_array(cell, channel, array, 0.3, False)
    return cell


def route_with_array(cell, channel, array, x0, vertical):
    # the array's stubs must be known before the channel height is, so draw it in a scratch cell first
    scratch = Cell(cell.layout, "scratch", [])
    array.draw(scratch, 0, 0)
    cell.layout.delete_cell(scratch.cell.cell_index())
    probe = Cell(cell.layout, "probe", cell.ports)
    probe.quiet, probe.slow = cell.quiet, cell.slow
    probe.up, probe.down = list(cell.up), [(n, x + x0, 0) for n, x, _ in scratch.down]
    tracks_top = route(probe, channel)
    cell.layout.delete_cell(probe.cell.cell_index())
    array.draw(cell, x0, tracks_top + 0.6)
    route(cell, channel)
    return tracks_top


def draw_ladder(layout, netlist):
    ports, devices = read_subckt(netlist, "ladder")
    cell = Cell(layout, "ladder", ports)
    resistors = [d for d in devices if "res" in d[2]]
    row = Row()
    for device in sorted((d for d in devices if "fet" in d[2]), key=lambda d: "pfet" in d[2]):
        row.add(device, SUPPLIES)
    row_end = row.draw(cell, 0.5)
    terminals = {node for _, nodes, model, _ in devices if "fet" in model for node in nodes} | set(ports)
    array = ResistorArray(resistors, terminals, vertical=True, dummy_net="VSS")
    route_with_array(cell, stub_top(cell), array, row_end + 1.5, True)
    return cell


def draw_tiers(cell, rows, x0):
    """Rows of devices stacked bottom up, each with its own channel above it.

    A net that reaches more than one channel is joined by a vertical met3 spine with a
    via2 on each of its tracks. The spine stands where its tracks need the least
    extension, near the middle of the net's stubs, and spines that run beside each other
    keep the met3 pitch.
    """
    stubs = []
    for row in rows:
        scratch = Cell(cell.layout, "scratch", [])
        scratch.rails = cell.rails
        row.draw(scratch, x0)
        stubs.append(list(scratch.up))
        cell.layout.delete_cell(scratch.cell.cell_index())

    tiers = {}
    for index, tier in enumerate(stubs):
        for net, x, _ in tier:
            tiers.setdefault(net, {}).setdefault(index, []).append(x)
    spines, taken = {}, []
    ends = [x for tier in stubs for _, x, _ in tier]
    grid = [round(min(ends) + 0.05 * step, 3) for step in range(int((max(ends) - min(ends)) / 0.05) + 1)]
    for net in sorted((net for net in tiers if len(tiers[net]) > 1), key=lambda net: (-len(tiers[net]), net)):
        low, high = min(tiers[net]), max(tiers[net])

        def extension(x):
            return sum(max(0.0, min(xs) - x) + max(0.0, x - max(xs)) for xs in tiers[net].values())

        every = [x for xs in tiers[net].values() for x in xs]
        for x in sorted(grid, key=lambda x: (extension(x), abs(x - sum(every) / len(every)))):
            if all(abs(x - other) >= SPINE_PITCH or top < low or bottom > high for other, bottom, top in taken):
                spines[net] = x
                taken.append((x, low, high))
                break
        else:
            raise ValueError(f"{cell.cell.name}: no room for the spine of {net}")

    base, landings = 0.0, {}
    for index, row in enumerate(rows):
        cell.y0 = base
        cell.up, cell.down, cell.rail_columns = [], [], []
        row.draw(cell, x0)
        top = route(cell, stub_top(cell), {net: x for net, x in spines.items() if index in tiers[net]}, ports=[])
        for net in spines:
            if index in tiers[net]:
                landings.setdefault(net, []).append(base + cell.centres[net])
        base += top + TIER_GAP
    cell.y0 = 0.0
    missing = [port for port in cell.ports if port not in tiers]
    if missing:
        raise ValueError(f"{cell.cell.name}: ports with no connection: {' '.join(missing)}")

    for net, x in spines.items():
        ys = landings[net]
        for y in ys:
            cell.square("via2", x, y, 0.2)
            cell.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        cell.box("met3", x - SPINE / 2, min(ys) - SPINE / 2, x + SPINE / 2, max(ys) + SPINE / 2)
    return spines


def draw_keeper(layout, netlist):
    """The latch in four tiers at the column's pitch: the input pair with its tail, the
    n devices of both stages, the second stage's pfets with the keeper pair, and the
    clock inverter. DA and DB join only the first two tiers and OUTA and KG only the
    middle two; BL, KEEP_N, FIRE, FIRE_B and the supplies take spines across the others.
    """
    ports, devices = read_subckt(netlist, "keeper")
    cell = Cell(layout, "keeper", ports)
    cell.rails = SUPPLIES
    draw_tiers(cell, keeper_tiers(devices), 0.3)
    return cell


def keeper_tiers(devices):
    """The keeper's four rows of devices, bottom up."""
    mos = {d[0]: d for d in devices}

    def place(row, *names):
        for name in names:
            row.add(mos.pop(name), SUPPLIES)

    # input pair in one diffusion: each side two fingers about its own single drain
    # strip, so that DA and DB carry equal junctions (a common-centroid order gives one
    # side two drain strips and a dynamic offset; design notes, the drawn latch's
    # offset), with a shorted dummy at each end
    pair = Row()
    place(pair, *sorted(name for name in mos if name.startswith("XMT1")))
    first, second = mos.pop("XMIA"), mos.pop("XMIB")
    (drain_a, gate_a, tail, _), (drain_b, gate_b, _, _) = first[1], second[1]
    if first[3]["w"] != second[3]["w"] or first[3]["l"] != second[3]["l"]:
        raise ValueError("keeper: the input pair is not matched")
    length, width = first[3]["l"], first[3]["w"] / 2
    pair.group("p", "VDD").append(String(first[2], width,
                                         [tail, tail, drain_a, tail, drain_b, tail, tail],
                                         [(tail, length), (gate_a, length), (gate_a, length),
                                          (gate_b, length), (gate_b, length), (tail, length)]))

    # resets and the split equaliser in one diffusion, each of DA and DB on two strips,
    # then each input of the second stage sharing its diffusion with its latch device
    lower = Row()
    resets = [mos.pop(name) for name in ("XMEQA", "XMRB", "XMRA", "XMEQB")]
    equaliser, reset_b, reset_a, _ = resets
    if len({d[2] for d in resets}) != 1 or len({d[3]["w"] for d in resets}) != 1:
        raise ValueError("keeper: the resets and the equaliser differ")
    da, db = reset_a[1][0], reset_b[1][0]
    lower.group("n", "VSS").append(String(reset_a[2], reset_a[3]["w"],
                                          [da, db, reset_a[1][2], da, db],
                                          [(d[1][1], d[3]["l"]) for d in resets]))
    if {equaliser[1][0], equaliser[1][2]} != {da, db}:
        raise ValueError("keeper: the equaliser does not join DA and DB")
    place(lower, "XMNA", "XMLA", "XMNB", "XMLB")

    upper = Row()
    place(upper, "XMPA", "XMLPA", "XMLPB", "XMPB", "XMDUM", "XMKL", "XMKU")

    clock = Row()
    place(clock, "XMFN", "XMFP")
    if mos:
        raise ValueError(f"keeper: devices not placed: {sorted(mos)}")
    return [pair, lower, upper, clock]


def draw_strobe(layout, netlist):
    """The replica bitline's cells and idle access devices in one row, then its detector and buffer."""
    ports, devices = read_subckt(netlist, "strobe")
    cell = Cell(layout, "strobe", ports)
    cells, rest = {}, []
    for device in devices:
        name = device[0]
        if "_" in name:
            cells.setdefault(int(name.rsplit("_", 1)[1]), []).append(device)
        else:
            rest.append(device)
    row = Row()
    for position, index in enumerate(sorted(cells)):
        members = cells[index]
        nfets = [d for d in members if "nfet" in d[2]]
        pfets = [d for d in members if "pfet" in d[2]]
        # every other cell is mirrored, so neighbours share a well or an implant
        for device in (nfets + pfets if position % 2 == 0 else pfets + nfets):
            row.add(device, SUPPLIES)
    order = {"XMPRE": 0, "XMDN": 1, "XMDP": 2, "XMBP": 3, "XMBN": 4, "XMCN": 5, "XMCP": 6}
    for device in sorted(rest, key=lambda d: order[d[0]]):
        row.add(device, SUPPLIES)
    row.draw(cell, 0.5)
    route(cell, stub_top(cell))
    return cell


def draw_senseref(layout, netlist):
    """Footer and resistor string, with the decap on the reference beside them."""
    ports, devices = read_subckt(netlist, "senseref")
    cell = Cell(layout, "senseref", ports)
    cell.quiet = ["VREF"]
    resistors = [d for d in devices if "res" in d[2]]
    decaps = [Decap(d) for d in devices if "cap_mim" in d[2]]
    row = Row()
    for device in (d for d in devices if "fet" in d[2]):
        row.add(device, SUPPLIES)
    row_end = row.draw(cell, 0.5)
    terminals = {node for _, nodes, model, _ in devices if "fet" in model for node in nodes} | set(ports)
    array = ResistorArray(resistors, terminals, vertical=True, dummy_net="VSS")
    array_x = row_end + 1.5
    decap_x = array_x + array.extent()[0] + 2.0
    channel = stub_top(cell)
    # the stubs of the array and the decap must be known before the channel height is
    scratch = Cell(layout, "scratch", [])
    array.draw(scratch, 0, 0)
    array_down = [(n, x + array_x, 0) for n, x, _ in scratch.down]
    layout.delete_cell(scratch.cell.cell_index())
    decap_down = []
    for decap in decaps:
        scratch = Cell(layout, "scratch", [])
        decap.draw(scratch, 0, 0)
        decap_down += [(n, x + decap_x, 0) for n, x, _ in scratch.down]
        layout.delete_cell(scratch.cell.cell_index())
    probe = Cell(layout, "probe", ports)
    probe.quiet = cell.quiet
    probe.up, probe.down = list(cell.up), array_down + decap_down
    tracks_top = route(probe, channel)
    layout.delete_cell(probe.cell.cell_index())
    array.draw(cell, array_x, tracks_top + 0.6)
    for decap in decaps:
        decap_x = decap.draw(cell, decap_x, tracks_top + 0.6) + 1.5
    route(cell, channel)
    return cell


def draw_replica(layout, netlist):
    ports, devices = read_subckt(netlist, "replica")
    cell = Cell(layout, "replica", ports)
    cell.quiet = ["VLEAK"]
    cells = {}
    decap = None
    for device in devices:
        if "cap_mim" in device[2]:
            decap = Decap(device)
            continue
        name, index = device[0].rsplit("_", 1)
        cells.setdefault(int(index), []).append(device)
    template = cells[0]
    dummy = [(f"{name.rsplit('_', 1)[0]}_DUMMY", [SUPPLIES["p" if "pfet" in model else "n"]] * 4, model, params)
             for name, nodes, model, params in template]
    row = Row()
    sequence = [dummy] + [cells[index] for index in sorted(cells)] + [dummy]
    for position, members in enumerate(sequence):
        nfets = [d for d in members if "nfet" in d[2]]
        pfets = [d for d in members if "pfet" in d[2]]
        # every other cell is mirrored, so neighbours share a well or an implant
        for device in (nfets + pfets if position % 2 == 0 else pfets + nfets):
            row.add(device, SUPPLIES)
    row_end = row.draw(cell, 0.5)
    channel = stub_top(cell)
    if decap:
        scratch = Cell(layout, "scratch", [])
        decap.draw(scratch, 0, 0)
        probe = Cell(layout, "probe", ports)
        probe.quiet = cell.quiet
        probe.up = list(cell.up)
        probe.down = [(n, x + row_end + 1.0, 0) for n, x, _ in scratch.down]
        tracks_top = route(probe, channel)
        layout.delete_cell(scratch.cell.cell_index())
        layout.delete_cell(probe.cell.cell_index())
        decap.draw(cell, row_end + 1.0, tracks_top + 0.6)
    route(cell, channel)
    return cell


DRAW = {
    "comparator": (draw_comparator, "spice/comparator.spice"),
    "ladder": (draw_ladder, "spice/ladder.spice"),
    "replica": (draw_replica, "spice/replica.spice"),
    "keeper": (draw_keeper, "spice/keeper.spice"),
    "strobe": (draw_strobe, "spice/strobe.spice"),
    "senseref": (draw_senseref, "spice/senseref.spice"),
}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="*", default=list(DRAW))
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        draw, netlist = DRAW[name]
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout, netlist)
        layout.write(str(Path(args.out) / f"{name}.gds"))
        box = cell.cell.bbox()
        print(f"{name}: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")


if __name__ == "__main__":
    sys.exit(main())
