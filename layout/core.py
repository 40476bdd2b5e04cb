# Core layout
#
# The picture doc/core_layout.png is made by this script (python3 layout/core.py, or make layout).

import math
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "core.gds"
PICTURE = ROOT / "doc" / "core_layout.png"
PORTS = "S R RB LATCH PH0 PH1 PH2 PH3 CK0 Q0 QB0 VDDRO VDD VSS".split()
NODES = ["T0", "TB0", "T1", "TB1", "T2", "TB2", "T3", "TB3"]

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
LABEL = {"m2": (69, 5), "m3": (70, 5)}

# Largest finger; wider devices are split into equal parallel fingers
FINGER_MAX = 3.5
# Pitches of the metal-2 tracks and the metal-3 columns
TRACK = 0.6
COLUMN = 0.7
# Space between neighbouring blocks, so that their wells stay 1.27 um apart
BLOCK_GAP = 1.8


def snap(value):
    return round(value / 0.005) * 0.005


# Netlists

def read_subcircuits(paths):
    circuits = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            text = raw.split("$")[0].rstrip()
            if not text or text.lstrip().startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
        current = None
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = {"ports": words[2:], "elements": []}
                circuits[words[1]] = current
            elif head == ".ends":
                current = None
            elif current is not None and head[0] == "x":
                nets = [word for word in words[1:] if "=" not in word]
                params = dict(word.split("=") for word in words[1:] if "=" in word)
                current["elements"].append((words[0], nets[:-1], nets[-1], params))
    return circuits


def flatten(circuits, name, mapping, path, devices):
    for instance, nets, model, params in circuits[name]["elements"]:
        nets = [mapping.get(net, f"{path}{net}") for net in nets]
        if model.startswith("sky130_fd_pr__"):
            drain, gate, source, body = nets
            devices.append({
                "name": f"{path}{instance}", "type": "p" if "pfet" in model else "n",
                "d": drain, "g": gate, "s": source, "b": body,
                "w": float(params["w"]), "l": float(params["l"]),
            })
        else:
            inner = dict(zip(circuits[model]["ports"], nets))
            flatten(circuits, model, inner, f"{path}{instance}_", devices)


def core_devices():
    spice = ROOT / "spice"
    circuits = read_subcircuits(spice / f"{cell}.sp" for cell in ("core", "ring", "comparator", "levelshift", "toggle"))
    ports = circuits["core"]["ports"]
    devices = []
    flatten(circuits, "core", {port: port for port in ports}, "", devices)
    return ports, devices


def block_of(device):
    name = device["name"]
    stage = re.match(r"xring_XSTAGE(\d)_", name)
    if stage:
        return f"stage{stage.group(1)}"
    if re.match(r"xring_XE[1-4]$", name):
        return "split"
    if name.startswith("xring_"):
        return "enable"
    compare = re.match(r"xcompare(\d)_", name)
    if compare:
        return f"compare{compare.group(1)}"
    inputs = {"xdummy0": 0, "xdummyb0": 0, "xdummy1": 1, "xdummyb1": 1, "xdummy2": 2, "xdummyb2": 2,
              "xshift_XM1": 3, "xshift_XM2": 3}
    if name in inputs:
        return f"compare{inputs[name]}"
    if name.startswith("xshift_"):
        return "shifter"
    if name.startswith("xtoggle0_"):
        return "toggle"
    raise ValueError(f"no block for {name}")


# Drawing

class Canvas:
    def __init__(self, cell):
        self.cell = cell
        self.dx = 0.0
        self.dy = 0.0
        self.mirror = False

    def world(self, x, y):
        return snap(x + self.dx), snap(self.dy - y if self.mirror else self.dy + y)

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle(self.world(x0, y0), self.world(x1, y1),
                                      layer=LAYER[layer][0], datatype=LAYER[layer][1]))

    def box(self, layer, x, y, half_x, half_y):
        self.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def label(self, layer, x, y, text):
        self.cell.add(gdstk.Label(text, self.world(x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    # via stacks
    def via1(self, x, y):
        self.box("via1", x, y, 0.075, 0.075)
        self.box("m1", x, y, 0.13, 0.16)
        self.box("m2", x, y, 0.13, 0.16)

    def via2(self, x, y):
        self.box("via2", x, y, 0.1, 0.1)
        self.box("m2", x, y, 0.15, 0.185)
        self.box("m3", x, y, 0.165, 0.165)

    def rail_stack(self, x, y):
        self.box("via1", x, y, 0.075, 0.075)
        self.box("m2", x, y, 0.185, 0.185)
        self.via2(x, y)


def contact_column(canvas, x, y0, y1):
    """Licons along a source or drain strip, with li and mcons over them."""
    count = max(1, int((y1 - y0 - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    middle = (y0 + y1) / 2
    for index in range(count):
        canvas.box("licon", x, middle + (index - (count - 1) / 2) * 0.34, 0.085, 0.085)
    half = max((count - 1) * 0.17 + 0.165, 0.2)
    canvas.rect("li", x - 0.085, middle - half, x + 0.085, middle + half)
    mcons = max(1, int((2 * half - 0.17) / 0.36 + 1e-6) + 1)
    for index in range(mcons):
        canvas.box("mcon", x, middle + (index - (mcons - 1) / 2) * 0.36, 0.085, 0.085)
    reach = (mcons - 1) * 0.18 + 0.145
    return middle - reach, middle + reach


def draw_mos(canvas, x, bottom, w, l, head_y, head_above):
    """One MOS with its diffusion from bottom to bottom + w and its gate contact at head_y.

    Returns the x of source, gate and drain and the metal-1 extent that the strips need."""
    width = 0.58 + l
    canvas.rect("diff", x, bottom, x + width, bottom + w)
    source, gate, drain = x + 0.145, x + 0.29 + l / 2, x + 0.435 + l
    if head_above:
        canvas.rect("poly", gate - l / 2, bottom - 0.13, gate + l / 2, head_y)
    else:
        canvas.rect("poly", gate - l / 2, head_y, gate + l / 2, bottom + w + 0.13)
    canvas.box("poly", gate, head_y, max(0.135, l / 2), 0.165)
    canvas.box("licon", gate, head_y, 0.085, 0.085)
    canvas.box("li", gate, head_y, 0.165, 0.105)
    canvas.box("mcon", gate, head_y, 0.085, 0.085)
    canvas.box("m1", gate, head_y, 0.16, 0.16)
    canvas.box("via1", gate, head_y, 0.075, 0.075)
    canvas.box("m2", gate, head_y, 0.185, 0.185)
    canvas.box("via2", gate, head_y, 0.1, 0.1)
    canvas.box("m3", gate, head_y, 0.165, 0.165)
    for column in (source, drain):
        strip = contact_column(canvas, column, bottom, bottom + w)
    return source, gate, drain, strip


def fingers(device):
    count = max(1, math.ceil(device["w"] / FINGER_MAX - 1e-9))
    while abs(device["w"] * 200 / count - round(device["w"] * 200 / count)) > 1e-6:
        count += 1
    return [dict(device, w=snap(device["w"] / count)) for _ in range(count)]


def oriented(device):
    """Source on the left unless the device asks for its drain there."""
    if device.get("flip"):
        return dict(device, s=device["d"], d=device["s"])
    return device


def clash(first, second):
    """Two vertical stubs of different nets on one layer that come too close."""
    layer, x, low, high, net = first
    other_layer, other_x, other_low, other_high, other_net = second
    if layer != other_layer or net == other_net:
        return False
    reach, space = (0.40, 0.14) if layer == "m1" else (0.63, 0.3)
    return abs(x - other_x) < reach and low < other_high + space and other_low < high + space


class Block:
    """A row of NMOS under a metal-2 channel and a row of PMOS over it, with the gate contacts on
    the outer edges and a metal-3 column for each net that leaves the block.

    Local y = 0 is the bottom of the VSS rail. The NMOS row may hold spacers, gaps where gates of
    another block come up into the channel on metal 3."""

    def __init__(self, name, items, top_rail, outside, leaving=(), balanced=()):
        self.name = name
        self.top_rail = top_rail
        self.leaving = set(leaving)
        nmos, pmos = [], []
        for item in items:
            if "spacer" in item:
                nmos.append(item)
            else:
                (nmos if item["type"] == "n" else pmos).extend(oriented(one) for one in fingers(item))
        self.nmos, self.pmos = nmos, pmos
        devices = [item for item in nmos + pmos if "spacer" not in item]

        # nets that join two neighbouring contacts of one row take a metal-1 jumper
        gates = {device["g"] for device in devices}
        self.jumpers = set()
        for row in (nmos, pmos):
            columns = [net for item in row if "spacer" not in item for net in (item["s"], item["d"])]
            for net in set(columns):
                spots = [index for index, one in enumerate(columns) if one == net]
                other_row = pmos if row is nmos else nmos
                if (len(spots) == 2 and spots[1] == spots[0] + 1 and net not in gates and net not in outside
                        and all(net not in (one["s"], one["d"]) for one in other_row if "spacer" not in one)):
                    self.jumpers.add(net)

        # channel tracks, VSS nearest the NMOS and the top rail nearest the PMOS
        needed = []
        for device in devices:
            for role in ("s", "d", "g"):
                net = device[role]
                if net in self.jumpers or (role == "g" and device["type"] == "n" and net in self.leaving):
                    continue
                needed.append(net)
        for item in nmos:
            if "spacer" in item:
                needed.extend(net for _, net in item["stubs"])
        needed = list(dict.fromkeys(needed))
        order = ([net for net in needed if net == "VSS"] + [net for net in needed if net not in ("VSS", top_rail)]
                 + [net for net in needed if net == top_rail and net != "VSS"])
        self.tracks = {net: index for index, net in enumerate(order)}
        nets = set(needed) | {"VSS"} | ({top_rail} if pmos else set())
        self.columns = [net for net in ["VSS"] + order + [top_rail] if net in nets and (net in outside or net in ("VSS", top_rail))]
        self.columns = list(dict.fromkeys(net for net in self.columns if net != top_rail or pmos))
        self.balanced = [net for net in balanced if net in self.tracks]

        # vertical plan
        self.y_vss = 0.24
        self.n_head = 0.85
        self.n_bottom = 1.3
        self.n_wmax = max((item["w"] for item in nmos if "spacer" not in item), default=0.42)
        first = self.n_bottom + self.n_wmax + 0.45
        self.y_track = [first + TRACK * index for index in range(len(order))]
        self.p_bottom = (self.y_track[-1] if order else first) + 0.45
        self.p_wmax = max((item["w"] for item in pmos), default=0.42)
        self.p_head = self.p_bottom + self.p_wmax + 0.45
        self.y_top = self.p_head + 0.61
        self.height = self.y_top + 0.24 if pmos else self.n_bottom + self.n_wmax + 0.5

        # NMOS row in order, then each PMOS at the first place clear of the NMOS stubs
        self.n_x, self.stubs, x = [], [], 0.3
        tile_start = {}
        for item in nmos:
            self.n_x.append(x)
            tile_start.setdefault(item.get("tile"), x)
            if "spacer" in item:
                for offset, net in item["stubs"]:
                    self.stubs.append(("m3", x + offset, -1.0, self.track_y(net) + 0.165, net))
                x += item["spacer"]
                continue
            self.stubs.extend(self.device_stubs(item, x, "n"))
            x += 0.58 + item["l"] + 0.3
        n_end = x
        self.p_x, x = [], 0.3
        for device in pmos:
            x = max(x, tile_start.get(device.get("tile"), 0.3))
            while any(clash(mine, theirs) for mine in self.device_stubs(device, x, "p") for theirs in self.stubs):
                x += 0.05
            self.p_x.append(x)
            x += 0.58 + device["l"] + 0.3
        self.column_x = {}
        x = max(n_end, x) + 0.1
        for net in self.columns:
            self.column_x[net] = x
            x += COLUMN
        self.width = x + 0.1

    def track_y(self, net):
        return self.y_track[self.tracks[net]]

    def device_stubs(self, device, x, kind):
        """Vertical stubs of one device in the channel: (layer, x, low, high, net)."""
        source, gate, drain = x + 0.145, x + 0.29 + device["l"] / 2, x + 0.435 + device["l"]
        stubs = []
        for column, net in ((source, device["s"]), (drain, device["d"])):
            if net in self.jumpers:
                continue
            if kind == "n":
                stubs.append(("m1", column, self.n_bottom, self.track_y(net) + 0.16, net))
            else:
                stubs.append(("m1", column, self.track_y(net) - 0.16, self.p_bottom + device["w"], net))
        if kind == "n" and device["g"] not in self.leaving:
            stubs.append(("m3", gate, self.n_head - 0.165, self.track_y(device["g"]) + 0.165, device["g"]))
        if kind == "p":
            stubs.append(("m3", gate, self.track_y(device["g"]) - 0.165, self.p_head + 0.165, device["g"]))
        return stubs

    def spacer_x(self):
        return [x for item, x in zip(self.nmos, self.n_x) if "spacer" in item]

    def leaving_gates(self):
        """Local x and net of every gate that leaves through the NMOS edge."""
        found = []
        for device, x in zip(self.nmos, self.n_x):
            if "spacer" not in device and device["g"] in self.leaving:
                found.append((x + 0.29 + device["l"] / 2, device["g"]))
        return found

    def point_y(self, net):
        """Where a column meets the block's own track and rails."""
        points = [self.track_y(net)] if net in self.tracks else []
        if net == "VSS":
            points.append(self.y_vss)
        if net == self.top_rail and self.pmos:
            points.append(self.y_top)
        return points

    def draw(self, canvas):
        spans = {}

        def reach(net, x):
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))

        def contacts(device, x, kind):
            bottom = self.n_bottom if kind == "n" else self.p_bottom
            head = self.n_head if kind == "n" else self.p_head
            source, gate, drain, strip = draw_mos(canvas, x, bottom, device["w"], device["l"], head, kind == "p")
            for column, net in ((source, device["s"]), (drain, device["d"])):
                if net in self.jumpers:
                    canvas.rect("m1", column - 0.13, strip[0], column + 0.13, strip[1])
                    continue
                track = self.track_y(net)
                if kind == "n":
                    canvas.rect("m1", column - 0.13, strip[0], column + 0.13, track)
                else:
                    canvas.rect("m1", column - 0.13, track, column + 0.13, strip[1])
                canvas.via1(column, track)
                reach(net, column)
            if kind == "n" and device["g"] in self.leaving:
                canvas.rect("m3", gate - 0.165, -0.3, gate + 0.165, head)
            else:
                track = self.track_y(device["g"])
                canvas.rect("m3", gate - 0.165, track, gate + 0.165, head)
                canvas.via2(gate, track)
                reach(device["g"], gate)
            return source, drain, strip

        # rows with their jumpers
        for row, places, kind in ((self.nmos, self.n_x, "n"), (self.pmos, self.p_x, "p")):
            ends = {}
            for item, x in zip(row, places):
                if "spacer" in item:
                    for offset, net in item["stubs"]:
                        canvas.rect("m3", x + offset - 0.165, -0.3, x + offset + 0.165, self.track_y(net))
                        canvas.via2(x + offset, self.track_y(net))
                        reach(net, x + offset)
                    continue
                source, drain, strip = contacts(item, x, kind)
                for column, net in ((source, item["s"]), (drain, item["d"])):
                    if net in self.jumpers:
                        ends.setdefault(net, []).append((column, strip))
            for net, ((left, strip), (right, other)) in ends.items():
                middle = min(strip[0] + strip[1], other[0] + other[1]) / 2
                canvas.rect("m1", left, middle - 0.13, right, middle + 0.13)
        devices_n = [x for item, x in zip(self.nmos, self.n_x) if "spacer" not in item]
        if devices_n:
            canvas.rect("nsdm", devices_n[0] - 0.13, self.n_bottom - 0.13, self.width - 0.2, self.n_bottom + self.n_wmax + 0.13)
            canvas.rect("npc", devices_n[0] - 0.1, self.n_head - 0.2, self.width - 0.2, self.n_head + 0.2)
        if self.pmos:
            canvas.rect("psdm", self.p_x[0] - 0.13, self.p_bottom - 0.13, self.width - 0.2, self.p_bottom + self.p_wmax + 0.13)
            canvas.rect("npc", self.p_x[0] - 0.1, self.p_head - 0.2, self.width - 0.2, self.p_head + 0.2)

        # columns on the tracks and rails
        for net, x in self.column_x.items():
            if net in self.tracks:
                reach(net, x)
                canvas.via2(x, self.track_y(net))
            if net == "VSS":
                canvas.rail_stack(x, self.y_vss)
            if net == self.top_rail and self.pmos:
                canvas.rail_stack(x, self.y_top)

        # ring nodes all of one length
        if self.balanced:
            longest = max(spans[net][1] - spans[net][0] for net in self.balanced)
            for net in self.balanced:
                spans[net] = (spans[net][0], spans[net][0] + longest)

        # tracks
        for net, (low, high) in spans.items():
            y = self.track_y(net)
            canvas.rect("m2", low - 0.2, y - 0.07, high + 0.2, y + 0.07)
            if net in NODES:
                canvas.label("m2", low, y, net)

        # rails with their taps
        canvas.rect("m1", 0, 0, self.width, 0.48)
        canvas.rect("tap", 0.15, 0.09, self.width - 0.15, 0.39)
        canvas.rect("psdm", 0.025, -0.035, self.width - 0.025, 0.515)
        self.tap_contacts(canvas, self.y_vss)
        if self.pmos:
            y = self.y_top
            canvas.rect("m1", 0, y - 0.24, self.width, y + 0.24)
            canvas.rect("tap", 0.15, y - 0.15, self.width - 0.15, y + 0.15)
            canvas.rect("nsdm", 0.025, y - 0.275, self.width - 0.025, y + 0.275)
            self.tap_contacts(canvas, y)
            canvas.rect("nwell", -0.2, self.p_bottom - 0.3, self.width + 0.2, y + 0.45)

    def tap_contacts(self, canvas, y):
        count = int((self.width - 0.3 - 0.24 - 0.17) / 0.36) + 1
        start = (self.width - (count - 1) * 0.36) / 2
        for index in range(count):
            canvas.box("licon", start + index * 0.36, y, 0.085, 0.085)
            canvas.box("mcon", start + index * 0.36, y, 0.085, 0.085)
        canvas.rect("li", 0.15, y - 0.105, self.width - 0.15, y + 0.105)


# Floorplan

RING_ORDER = [0, 1, 3, 2]
RING_HALF_N = ["XN2", "XN1", "XK1", "XR2"]
RING_HALF_P = ["XP2", "XP1", "XK2", "XR1"]
QB_HALF = {"XN2": "XN4", "XN1": "XN3", "XK1": "XK3", "XR2": "XR3",
           "XP2": "XP4", "XP1": "XP3", "XK2": "XK4", "XR1": "XR4"}
# the QB half repeats the Q half, so its series pairs are drawn drain first
FLIPPED = {"XN4", "XN3", "XP4", "XP3"}
# gap between the ring and the comparators under it
UNDER = 0.6


def block_groups(devices):
    groups = {}
    for device in devices:
        groups.setdefault(block_of(device), []).append(device)
    return groups


def build():
    ports, devices = core_devices()
    named = {device["name"]: device for device in devices}
    groups = block_groups(devices)

    # check the bodies, which the rows tie to their rails
    rails = {}
    for name, members in groups.items():
        bodies = {device["b"] for device in members if device["type"] == "p"}
        if len(bodies) > 1:
            raise ValueError(f"{name} has PMOS bodies on {sorted(bodies)}")
        rails[name] = bodies.pop() if bodies else "VDD"
        for device in members:
            if device["type"] == "n" and device["b"] != "VSS":
                raise ValueError(f"{device['name']} has its body on {device['b']}")
    owners = {}
    for name, members in groups.items():
        for device in members:
            for net in (device["d"], device["g"], device["s"]):
                owners.setdefault(net, set()).add(name)
    outside = {net for net, names in owners.items() if len(names) > 1 or net in ports} - set(NODES)
    outside |= {"VSS", "VDD", "VDDRO"}

    # comparators, each with the two input gates on its nodes first
    compares = {}
    for stage in range(4):
        inputs = [f"xcompare{stage}_XIN1", f"xdummy{stage}", f"xcompare{stage}_XIN2", f"xdummyb{stage}"]
        if stage == 3:
            inputs = ["xcompare3_XIN1", "xshift_XM1", "xcompare3_XIN2", "xshift_XM2"]
        items = [named[name] for name in inputs] + [device for device in groups[f"compare{stage}"] if device["name"] not in inputs]
        compares[stage] = Block(f"compare{stage}", items, rails[f"compare{stage}"], outside, leaving=NODES)
    pitch = max(block.width for block in compares.values()) + BLOCK_GAP

    # ring stages in folded order, a gap in each for its comparator's inputs
    items_n, items_p = [], []
    for tile, stage in enumerate(RING_ORDER):
        compare = compares[stage]
        gates = compare.leaving_gates()
        first = compare.n_x[0]
        spacer = {"spacer": gates[-1][0] - first + 0.365 + 0.3, "tile": tile,
                  "stubs": [(x - first, net) for x, net in gates]}

        def stage_device(short):
            return dict(named[f"xring_XSTAGE{stage}_{short}"], tile=tile, flip=short in FLIPPED)

        half = [stage_device(short) for short in RING_HALF_N]
        other = [stage_device(QB_HALF[short]) for short in RING_HALF_N]
        tile_n = half + [spacer] + other
        used = sum(item["spacer"] if "spacer" in item else 0.58 + item["l"] + 0.3 for item in tile_n)
        items_n += tile_n + [{"spacer": max(pitch - used, 0.0), "tile": tile, "stubs": []}]
        items_p += [stage_device(short) for short in RING_HALF_P] + [stage_device(QB_HALF[short]) for short in RING_HALF_P]
    ring = Block("ring", items_n + items_p, "VDDRO", outside, balanced=NODES)

    others = {name: Block(name, groups[name], rails[name], outside) for name in ("split", "enable", "shifter", "toggle")}
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    top = library.new_cell("core")
    canvas = Canvas(top)

    # place the rows: split, enable and the ring over the comparators, shifter and toggle
    place = {"ring": (0.0, 0.0, False)}
    x = 0.0
    for name in ("enable", "split"):
        x -= others[name].width + BLOCK_GAP
        place[name] = (x, 0.0, False)
    spacers = ring.spacer_x()
    for tile, stage in enumerate(RING_ORDER):
        place[f"compare{stage}"] = (spacers[2 * tile] - compares[stage].n_x[0], -UNDER, True)
    x = min(place[f"compare{stage}"][0] for stage in range(4))
    for name in ("toggle", "shifter"):
        x -= others[name].width + BLOCK_GAP
        place[name] = (x, -UNDER, True)
    blocks = dict(others, ring=ring, **{f"compare{stage}": compares[stage] for stage in range(4)})

    def world_y(name, y):
        dx, dy, mirror = place[name]
        return dy - y if mirror else dy + y

    upper_row = [name for name in blocks if not place[name][2]]
    lower_row = [name for name in blocks if place[name][2]]
    above = max(world_y(name, blocks[name].height) for name in upper_row)
    below = min(world_y(name, blocks[name].height) for name in lower_row)

    # one bus over the upper row and one under the lower row
    upper = sorted({net for name in upper_row for net in blocks[name].columns if net in outside})
    lower = sorted({net for name in lower_row for net in blocks[name].columns if net in outside})
    bus = {("upper", net): above + 1.0 + TRACK * index for index, net in enumerate(upper)}
    bus.update({("lower", net): below - 1.0 - TRACK * index for index, net in enumerate(lower)})

    # blocks and their columns
    reach = {}
    for name, block in blocks.items():
        canvas.dx, canvas.dy, canvas.mirror = place[name]
        block.draw(canvas)
        side = "lower" if canvas.mirror else "upper"
        for net, x in block.column_x.items():
            ys = [world_y(name, y) for y in block.point_y(net)]
            if net in outside:
                y = bus[(side, net)]
                reach.setdefault((side, net), []).append(x + canvas.dx)
                ys.append(y)
                canvas.mirror, dy = False, canvas.dy
                canvas.dy = 0.0
                canvas.via2(x, y)
                canvas.dy, canvas.mirror = dy, place[name][2]
            canvas.mirror, dy = False, canvas.dy
            canvas.dy = 0.0
            canvas.rect("m3", x - 0.165, min(ys) - 0.165, x + 0.165, max(ys) + 0.165)
            canvas.dy, canvas.mirror = dy, place[name][2]
    canvas.dx = canvas.dy = 0.0
    canvas.mirror = False

    # join each comparator input to its spacer in the ring
    for stage in range(4):
        dx = place[f"compare{stage}"][0]
        for x, net in compares[stage].leaving_gates():
            canvas.rect("m3", dx + x - 0.165, -0.5, dx + x + 0.165, -0.1)

    # supplies used by both rows join the two buses at the right
    x = max(place[name][0] + blocks[name].width for name in blocks) + 1.0
    for net in sorted(set(upper) & set(lower)):
        for side in ("upper", "lower"):
            canvas.via2(x, bus[(side, net)])
            reach[(side, net)].append(x)
        canvas.rect("m3", x - 0.165, bus[("lower", net)] - 0.165, x + 0.165, bus[("upper", net)] + 0.165)
        x += COLUMN

    # bus tracks with the port labels
    labelled = set()
    for (side, net), xs in reach.items():
        y = bus[(side, net)]
        low, high = min(xs) - 0.25, max(xs) + 0.25
        canvas.rect("m2", low, y - 0.07, high, y + 0.07)
        if net in ports and net not in labelled:
            canvas.label("m2", low + 0.1, y, net)
            labelled.add(net)
    missing = set(ports) - labelled
    if missing:
        raise ValueError(f"ports without a track: {sorted(missing)}")

    GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(GDS)
    return library, top


def picture(top):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    colours = {"nwell": "#d8d8a0", "diff": "#40a040", "poly": "#d04040", "li": "#8080ff",
               "m1": "#4060c0", "m2": "#c060c0", "m3": "#40c0c0"}
    figure, axes = plt.subplots(figsize=(12, 7), dpi=100)
    for name, colour in colours.items():
        layer, datatype = LAYER[name]
        shapes = [polygon.points for polygon in top.polygons if polygon.layer == layer and polygon.datatype == datatype]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45, label=name))
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title("core, drawn by layout/core.py")
    figure.tight_layout()
    figure.savefig(PICTURE)


def main():
    print("drawing the core")
    library, top = build()
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {GDS.relative_to(ROOT)}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    picture(top)
    print(f"wrote {PICTURE.relative_to(ROOT)}")
    if "--no-extract" in sys.argv:
        return
    print("extracting the core")
    subprocess.run(["signoff", "extract", "signoff/core.toml", "core"], cwd=ROOT, check=True)


if __name__ == "__main__":
    main()
