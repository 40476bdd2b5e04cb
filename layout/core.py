# Core layout

import itertools
import math
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "core.gds"
PICTURE = ROOT / "doc" / "core_layout.png"
PORTS = "STARTED STOPPED R RB LATCH PH0 PH1 PH2 PH3 CK0 Q0 QB0 VDDRO VDD VSS".split()
NODES = ["T0", "TB0", "T1", "TB1", "T2", "TB2", "T3", "TB3"]
# ring node tracks keep each node away from its complement
NODES_ORDER = ["T0", "T1", "T2", "T3", "TB0", "TB1", "TB2", "TB3"]
# phase of each ring node in degrees, one stage delay apart
PHASE = {net: 45 * index for index, net in enumerate(NODES_ORDER)}

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
LABEL = {"m2": (69, 5), "m3": (70, 5)}

# Largest finger; wider devices are split into equal parallel fingers
FINGER_MAX = 3.5
# Pitches of the metal-2 tracks (buses and block channels) and the metal-3 columns
TRACK = 0.6
CENTER = 0.5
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
    circuits = read_subcircuits(spice / f"{cell}.sp" for cell in ("core", "ring", "comparator", "levelshift", "toggle", "toggle_fast"))
    ports = circuits["core"]["ports"]
    devices = []
    flatten(circuits, "core", {port: port for port in ports}, "", devices)
    return ports, devices


def block_of(device):
    name = device["name"]
    stage = re.match(r"xring_XSTAGE(\d)_", name)
    if stage:
        return f"stage{stage.group(1)}"
    if name.startswith("xring_"):
        return "enable"
    compare = re.match(r"xcompare(\d)_", name)
    if compare:
        return f"compare{compare.group(1)}"
    inputs = {"xdummy0": 0, "xdummyb0": 0, "xdummy1": 1, "xdummyb1": 1, "xdummy2": 2, "xdummyb2": 2,
              "xshift_XM1": 3, "xshift_XM2": 3, "xshift_XM3": 3, "xshift_XM4": 3,
              "xshift_XM5": 3, "xshift_XM6": 3}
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
        self.flip = False

    def world(self, x, y):
        return snap(self.dx - x if self.flip else self.dx + x), snap(self.dy - y if self.mirror else self.dy + y)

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


def contact_plan(bottom, w):
    """Licon and mcon centres along a source or drain strip, with the li and metal-1 extents."""
    count = max(1, int((w - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    middle = bottom + w / 2
    licons = [middle + (index - (count - 1) / 2) * 0.34 for index in range(count)]
    half = max((count - 1) * 0.17 + 0.165, 0.2)
    mcount = max(1, int((2 * half - 0.17) / 0.36 + 1e-6) + 1)
    mcons = [middle + (index - (mcount - 1) / 2) * 0.36 for index in range(mcount)]
    reach = (mcount - 1) * 0.18 + 0.145
    return licons, (middle - half, middle + half), mcons, (middle - reach, middle + reach)


def draw_mos(canvas, x, bottom, w, l, head_y):
    """One MOS with its diffusion from bottom to bottom + w and its poly contact at head_y."""
    canvas.rect("diff", x, bottom, x + 0.58 + l, bottom + w)
    gate = x + 0.29 + l / 2
    if head_y > bottom:
        canvas.rect("poly", gate - l / 2, bottom - 0.13, gate + l / 2, head_y)
    else:
        canvas.rect("poly", gate - l / 2, head_y, gate + l / 2, bottom + w + 0.13)
    canvas.box("poly", gate, head_y, max(0.135, l / 2), 0.165)
    canvas.box("licon", gate, head_y, 0.085, 0.085)
    licons, li, mcons, _ = contact_plan(bottom, w)
    for column in (x + 0.145, x + 0.435 + l):
        for y in licons:
            canvas.box("licon", column, y, 0.085, 0.085)
        canvas.rect("li", column - 0.085, li[0], column + 0.085, li[1])
        for y in mcons:
            canvas.box("mcon", column, y, 0.085, 0.085)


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


SPACE = {"li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.3, "via1": 0.17, "via2": 0.2}


def clash(first, second):
    """Two shapes on one layer that come too close: shapes of one net may touch but not nearly."""
    layer, x0, y0, x1, y1, net = first
    other_layer, u0, v0, u1, v1, other_net = second
    if layer != other_layer:
        return False
    dx = max(u0 - x1, x0 - u1, 0.0)
    dy = max(v0 - y1, y0 - v1, 0.0)
    if net == other_net and not layer.startswith("via") and dx == 0 and dy == 0:
        return False
    return math.hypot(dx, dy) < SPACE[layer] - 1e-6


def gathered(rows, rails):
    """Rows reordered so that devices on the same nets sit together. Each pass moves every
    device to the mean place of the nets that it touches, in both rows at once."""
    place = {id(item): index for kind in "np" for index, item in enumerate(rows[kind])}
    for _ in range(8):
        spots = {}
        for kind in "np":
            for item in rows[kind]:
                for net in {item["d"], item["g"], item["s"]} - rails:
                    spots.setdefault(net, []).append(place[id(item)])
        middle = {net: sum(xs) / len(xs) for net, xs in spots.items()}
        for kind in "np":
            def pull(item):
                nets = {item["d"], item["g"], item["s"]} - rails
                return sum(middle[net] for net in nets) / len(nets) if nets else place[id(item)]
            rows[kind] = sorted(rows[kind], key=pull)
            place.update({id(item): index for index, item in enumerate(rows[kind])})
    return rows


class Block:
    """A row of NMOS under a metal-2 channel and a row of PMOS over it. Gate contacts sit on the
    outer edges, with a track for each net that only reaches gates of one row, and sources on a
    supply run straight out to the rails. Every net that leaves the block has a metal-3 column.

    Local y = 0 is the bottom of the VSS rail. Gates on a net in leaving run out through the NMOS
    edge on metal 3 instead of to the channel."""

    def __init__(self, name, items, top_rail, outside, leaving=(), gather=False):
        self.name = name
        self.top_rail = top_rail
        self.rail = {"n": "VSS", "p": top_rail}
        self.leaving = set(leaving)
        rows = {"n": [], "p": []}
        for item in items:
            rows[item["type"]].extend(oriented(one) for one in fingers(item))
        if gather:
            rows = gathered(rows, {"VSS", top_rail})
        self.rows = rows
        self.has_p = bool(rows["p"])
        devices = rows["n"] + rows["p"]

        # nets that join two neighbouring contacts of one row take a metal-1 jumper
        gates = {device["g"] for device in devices}
        self.jumpers = set()
        for kind, other in (("n", "p"), ("p", "n")):
            columns = [net for item in rows[kind] for net in (item["s"], item["d"])]
            for net in set(columns):
                spots = [index for index, one in enumerate(columns) if one == net]
                if (len(spots) == 2 and spots[1] == spots[0] + 1 and net not in gates and net not in outside
                        and net != self.rail[kind]
                        and all(net not in (one["s"], one["d"]) for one in rows[other])):
                    self.jumpers.add(net)

        # the channel takes sources and drains and shared gates, the outer tracks the rest
        center, outer = [], {"n": [], "p": []}
        for kind in "np":
            for item in rows[kind]:
                center.extend(item[role] for role in "sd" if item[role] not in self.jumpers and item[role] != self.rail[kind])
        for kind, other in (("n", "p"), ("p", "n")):
            for item in rows[kind]:
                if item["g"] == self.rail[kind] or (kind == "n" and item["g"] in self.leaving):
                    continue
                shared = any(item["g"] == one["g"] for one in rows[other])
                (center if item["g"] in center or shared else outer[kind]).append(item["g"])
        center = list(dict.fromkeys(center))
        # In a gathered block the tracks of nets that mostly reach NMOS contacts lie nearest the
        # NMOS row, and those of nets that mostly reach PMOS nearest the PMOS row, so that few
        # straps cross the channel.
        reaches = {}
        for kind in "np":
            for item in rows[kind]:
                for net in (item["s"], item["d"], item["g"]):
                    reaches.setdefault(net, []).append(kind == "p")
        center.sort(key=lambda net: (NODES_ORDER.index(net) if net in NODES_ORDER else -1,
                                     sum(reaches[net]) / len(reaches[net]) if gather else 0))
        self.center = {net: index for index, net in enumerate(center)}
        self.outer = {kind: {net: index for index, net in enumerate(dict.fromkeys(outer[kind]))} for kind in "np"}
        nets = set(center) | set(self.outer["n"]) | set(self.outer["p"]) | {"VSS"} | ({top_rail} if self.has_p else set())
        self.columns = [net for net in ["VSS"] + center + list(self.outer["n"]) + list(self.outer["p"]) + [top_rail]
                        if net in nets and (net in outside or net in ("VSS", top_rail))]
        self.columns = list(dict.fromkeys(net for net in self.columns if net != top_rail or self.has_p))

        # vertical plan
        self.y_vss = 0.24
        n_outer = len(self.outer["n"])
        self.y_outer_n = [0.8 + 0.5 * index for index in range(n_outer)]
        self.n_head = self.y_outer_n[-1] + 0.6 if n_outer else 0.85
        self.n_bottom = self.n_head + 0.5
        self.n_wmax = max((item["w"] for item in rows["n"]), default=0.42)
        first = self.n_bottom + self.n_wmax + 0.45
        self.y_center = [first + CENTER * index for index in range(len(center))]
        self.p_bottom = (self.y_center[-1] if center else first) + 0.45
        self.p_wmax = max((item["w"] for item in rows["p"]), default=0.42)
        self.p_head = self.p_bottom + self.p_wmax + 0.5
        self.y_outer_p = [self.p_head + 0.6 + 0.5 * index for index in range(len(self.outer["p"]))]
        self.y_top = self.y_outer_p[-1] + 0.56 if self.outer["p"] else self.p_head + 0.61
        self.height = self.y_top + 0.24 if self.has_p else self.n_bottom + self.n_wmax + 0.5

        # place each device at the first spot clear of what is placed already
        self.placed = {"n": [], "p": []}
        self.rows_placed = {"n": [], "p": []}
        self.shapes = []
        ends = []
        for kind in "np":
            x = 0.3
            for item in rows[kind]:
                x = self.settle(item, x, kind)
            order = sorted(range(len(rows[kind])), key=lambda index: self.placed[kind][index])
            rows[kind] = [rows[kind][index] for index in order]
            self.placed[kind] = [self.placed[kind][index] for index in order]
            ends.append(x)
        self.column_x = {}
        x = max(ends) + 0.5
        for net in self.columns:
            self.column_x[net] = x
            x += COLUMN
        self.width = x + 0.1

    def settle(self, device, x, kind):
        """Place a device at the first spot clear of what is placed already, and return the end
        of the row. A device without a jumper may drop back into a gap that an earlier device
        left, so that one stub's detour does not push the rest of the row along."""
        width = self.plan(device, x, kind)["width"]
        end = x
        taken = [(left, left + self.plan(item, left, kind)["width"]) for item, left in zip(self.rows_placed[kind], self.placed[kind])]
        if device["s"] not in self.jumpers and device["d"] not in self.jumpers:
            x = 0.3
        while (any(x < right - 1e-9 and left < x + width - 1e-9 for left, right in taken)
               or any(clash(mine, theirs) for mine in self.plan(device, x, kind)["shapes"] for theirs in self.shapes)):
            x += 0.05
        self.placed[kind].append(x)
        self.rows_placed[kind].append(device)
        self.shapes.extend(self.plan(device, x, kind)["shapes"])
        return max(end, x + width)

    def track_y(self, net):
        return self.y_center[self.center[net]]

    def plan(self, device, x, kind):
        """Metal of one device: strips, the gate contact stack and the gate stub."""
        rail = self.rail[kind]
        bottom = self.n_bottom if kind == "n" else self.p_bottom
        head = self.n_head if kind == "n" else self.p_head
        _, _, _, (low, high) = contact_plan(bottom, device["w"])
        source, gate, drain = x + 0.145, x + 0.29 + device["l"] / 2, x + 0.435 + device["l"]
        shapes, strips, width = [], [], 0.58 + device["l"] + 0.51
        for column, net in ((source, device["s"]), (drain, device["d"])):
            if net in self.jumpers:
                y0, y1 = low, high
            elif net == rail:
                y0, y1 = (self.y_vss, high) if kind == "n" else (low, self.y_top)
            else:
                track = self.track_y(net)
                y0, y1 = (low, track + 0.16) if kind == "n" else (track - 0.16, high)
            strips.append((column, y0, y1, net, net not in self.jumpers and net != rail))
            shapes.append(("m1", column - 0.13, y0, column + 0.13, y1, net))
            if net not in self.jumpers and net != rail:
                track = self.track_y(net)
                shapes.append(("via1", column - 0.075, track - 0.075, column + 0.075, track + 0.075, net))
                shapes.append(("m2", column - 0.13, track - 0.16, column + 0.13, track + 0.16, net))

        # The contact stack and its metal-3 stub sit in the gap right of the drain, because a stub
        # over the device would load the gate with the source and drain strips under it.
        net = device["g"]
        tied = net == rail
        stack = gate if tied else drain + (0.45 if device["d"] == rail else 0.4)
        li = (min(gate, stack) - 0.165, head - 0.105, max(gate, stack) + 0.165, head + 0.105)
        shapes.append(("li", *li, net))
        stub = None
        if tied:
            end = self.y_vss if kind == "n" else self.y_top
            shapes.append(("li", gate - 0.085, min(head, end), gate + 0.085, max(head, end), net))
        else:
            shapes.append(("m1", stack - 0.16, head - 0.16, stack + 0.16, head + 0.16, net))
            if kind == "n" and net in self.leaving:
                end = -0.3
            elif net in self.center:
                end = self.track_y(net)
            else:
                end = self.outer_y(kind, net)
            stub = (stack, min(head, end), max(head, end))
            shapes.append(("m3", stack - 0.165, stub[1] - 0.165, stack + 0.165, stub[2] + 0.165, net))
            for y in (head, end) if end != -0.3 else (head,):
                shapes.append(("via2", stack - 0.1, y - 0.1, stack + 0.1, y + 0.1, net))
                shapes.append(("m2", stack - 0.15, y - 0.185, stack + 0.15, y + 0.185, net))
            shapes.append(("via1", stack - 0.075, head - 0.075, stack + 0.075, head + 0.075, net))
        return {"shapes": shapes, "strips": strips, "stack": stack, "stub": stub, "li": li, "tied": tied,
                "width": width, "gate": gate, "head": head, "bottom": bottom}

    def outer_y(self, kind, net):
        return (self.y_outer_n if kind == "n" else self.y_outer_p)[self.outer[kind][net]]

    def leaving_gates(self):
        """Local x and net of every gate stub that leaves through the NMOS edge."""
        found = []
        for item, x in zip(self.rows["n"], self.placed["n"]):
            if item["g"] in self.leaving:
                found.append((self.plan(item, x, "n")["stack"], item["g"]))
        return found

    def first_x(self):
        return self.placed["n"][0]

    def point_y(self, net):
        """Where a column meets the block's own tracks and rails."""
        points = [self.track_y(net)] if net in self.center else []
        for kind in "np":
            if net in self.outer[kind]:
                points.append(self.outer_y(kind, net))
        if net == "VSS":
            points.append(self.y_vss)
        if net == self.top_rail and self.has_p:
            points.append(self.y_top)
        return points

    def draw(self, canvas):
        spans = {}

        def reach(key, x):
            low, high = spans.get(key, (x, x))
            spans[key] = (min(low, x), max(high, x))

        for kind in "np":
            ends = {}
            for item, x in zip(self.rows[kind], self.placed[kind]):
                plan = self.plan(item, x, kind)
                draw_mos(canvas, x, plan["bottom"], item["w"], item["l"], plan["head"])
                for column, y0, y1, net, to_track in plan["strips"]:
                    canvas.rect("m1", column - 0.13, y0, column + 0.13, y1)
                    if to_track:
                        canvas.via1(column, self.track_y(net))
                        reach(("c", net), column)
                    if net in self.jumpers:
                        ends.setdefault(net, []).append((column, y0, y1))
                canvas.rect("li", *plan["li"])
                head = plan["head"]
                if plan["tied"]:
                    end = self.y_vss if kind == "n" else self.y_top
                    canvas.rect("li", plan["gate"] - 0.085, head, plan["gate"] + 0.085, end)
                    continue
                stack, net = plan["stack"], item["g"]
                canvas.box("mcon", stack, head, 0.085, 0.085)
                canvas.box("m1", stack, head, 0.16, 0.16)
                canvas.box("via1", stack, head, 0.075, 0.075)
                canvas.box("m2", stack, head, 0.185, 0.185)
                canvas.box("via2", stack, head, 0.1, 0.1)
                canvas.box("m3", stack, head, 0.165, 0.165)
                _, low, high = plan["stub"]
                canvas.rect("m3", stack - 0.165, low, stack + 0.165, high)
                if kind == "n" and net in self.leaving:
                    continue
                if net in self.center:
                    canvas.via2(stack, self.track_y(net))
                    reach(("c", net), stack)
                else:
                    canvas.via2(stack, self.outer_y(kind, net))
                    reach((kind, net), stack)
            for net, ((left, y0, y1), (right, v0, v1)) in ends.items():
                middle = (max(y0, v0) + min(y1, v1)) / 2
                canvas.rect("m1", left, middle - 0.13, right, middle + 0.13)

        if self.rows["n"]:
            canvas.rect("nsdm", self.placed["n"][0] - 0.13, self.n_bottom - 0.13, self.width - 0.2, self.n_bottom + self.n_wmax + 0.13)
            canvas.rect("npc", self.placed["n"][0] - 0.1, self.n_head - 0.2, self.width - 0.2, self.n_head + 0.2)
        if self.has_p:
            canvas.rect("psdm", self.placed["p"][0] - 0.13, self.p_bottom - 0.13, self.width - 0.2, self.p_bottom + self.p_wmax + 0.13)
            canvas.rect("npc", self.placed["p"][0] - 0.1, self.p_head - 0.2, self.width - 0.2, self.p_head + 0.2)

        # columns on the tracks and rails
        for net, x in self.column_x.items():
            if net in self.center:
                reach(("c", net), x)
                canvas.via2(x, self.track_y(net))
            for kind in "np":
                if net in self.outer[kind]:
                    reach((kind, net), x)
                    canvas.via2(x, self.outer_y(kind, net))
            if net == "VSS":
                canvas.rail_stack(x, self.y_vss)
            if net == self.top_rail and self.has_p:
                canvas.rail_stack(x, self.y_top)

        # ring nodes all of one length
        # tracks
        for (kind, net), (low, high) in spans.items():
            y = self.track_y(net) if kind == "c" else self.outer_y(kind, net)
            canvas.rect("m2", low - 0.2, y - 0.07, high + 0.2, y + 0.07)
            if net in NODES:
                canvas.label("m2", low, y, net)

        # rails with their taps
        canvas.rect("m1", 0, 0, self.width, 0.48)
        canvas.rect("tap", 0.15, 0.09, self.width - 0.15, 0.39)
        canvas.rect("psdm", 0.025, -0.035, self.width - 0.025, 0.515)
        self.tap_contacts(canvas, self.y_vss)
        if self.has_p:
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


# Ring

# Each stage is a row of columns, one NMOS under one PMOS, with the node lines in the gap between
# the rows and the shared gates contacted in the middle of that gap. The Q half and the QB half
# of a stage each keep their driver, keeper and reset side by side, so that each output spans
# three columns. A column whose devices differ in length keeps its drain on the left, where the
# NMOS and PMOS contacts line up under one strap.
RING_COLUMNS = [("XN2", "XP2"), ("XN1", "XP1"), ("XK1", "XK2"), ("XR2", "XR1"),
                ("XK3", "XK4"), ("XR3", "XR4"), ("XN3", "XP3"), ("XN4", "XP4")]
RING_DRAIN_LEFT = {"XR2", "XR1", "XR3", "XR4", "XN3", "XP3", "XN4", "XP4"}
# Each keeper shares its drain diffusion with the reset device beside it, when their widths
# match, so that the node takes one strap for both. The strap then sits between the NMOS and
# PMOS contacts, which lie 0.03 um apart where the two rows differ in length.
RING_SHARED = {2, 4}
RING_COLUMN = 1.35
# grounded metal-1 straps in the margins beside the stages
DUMMY_WIDTH = 0.5
DUMMY_SPACE = 0.16


class Ring:
    """The four stages in folded order over their comparators, with the node lines between the
    device rows. Local y = 0 is the bottom of the VSS rail."""

    def __init__(self, stages, order, mirrored, sense=(), margin=(0.0, 0.0)):
        self.margin = margin
        self.stages = stages
        self.order = order
        self.mirrored = mirrored
        self.sense = list(sense)
        first = stages[order[0]]
        self.outer = {"n": [], "p": []}
        for short_n, short_p in RING_COLUMNS:
            if first[short_n]["g"] != first[short_p]["g"]:
                if first[short_n]["g"] != "VSS":
                    self.outer["n"].append(first[short_n]["g"])
                if first[short_p]["g"] != "VDDRO":
                    self.outer["p"].append(first[short_p]["g"])
        self.y_vss = 0.24
        self.y_outer = {net: 0.8 + 0.5 * index for index, net in enumerate(self.outer["n"])}
        self.n_head = 0.8 + 0.5 * len(self.outer["n"]) + 0.1
        self.n_bottom = self.n_head + 0.5
        self.n_top = self.n_bottom + max(first[short]["w"] for short, _ in RING_COLUMNS)
        self.y_line = {net: self.n_top + 0.5 + CENTER * index for index, net in enumerate(NODES_ORDER)}
        self.p_bottom = self.n_top + 0.5 + CENTER * (len(NODES_ORDER) - 1) + 0.5
        self.y_contact = (self.n_top + self.p_bottom) / 2
        self.p_top = self.p_bottom + max(first[short]["w"] for _, short in RING_COLUMNS)
        self.p_head = self.p_top + 0.5
        self.y_outer.update({net: self.p_head + 0.6 + 0.5 * index for index, net in enumerate(self.outer["p"])})
        self.y_top = self.p_head + 0.6 + 0.5 * (len(self.outer["p"]) - 1) + 0.56
        self.height = self.y_top + 0.24
        self.column_left = {"n": [], "p": []}
        x = {"n": 0.3, "p": 0.3}
        for index, pair in enumerate(RING_COLUMNS):
            for kind, short in zip("np", pair):
                self.column_left[kind].append(x[kind])
            following = RING_COLUMNS[min(index + 1, len(RING_COLUMNS) - 1)]
            if index in RING_SHARED and all(first[a]["w"] == first[b]["w"] for a, b in zip(pair, following)):
                x = {kind: x[kind] + 0.29 + first[short]["l"] for kind, short in zip("np", pair)}
            else:
                x = dict.fromkeys("np", max(x.values()) + RING_COLUMN)
        self.tile_width = max(x.values()) + 0.3
        self.pitch = pitch = self.tile_width
        self.columns = list(self.outer["n"]) + list(self.outer["p"]) + ["VSS", "VDDRO"]
        x = margin[0] + pitch * len(order) + margin[1] + 0.3
        self.column_x = {}
        for net in self.columns:
            self.column_x[net] = x
            x += COLUMN
        self.width = x + 0.1

    def bottom(self, kind, device):
        """NMOS hang from the top of their row and PMOS stand on the bottom of theirs, so that
        every node strap is only as long as its own devices and the line gap."""
        return self.n_top - device["w"] if kind == "n" else self.p_bottom

    def tile_x(self, tile, x):
        """Ring x of a tile's local x."""
        return self.margin[0] + tile * self.pitch + (self.tile_width - x if self.mirrored[tile] else x)

    def point_y(self, net):
        if net in self.y_outer:
            return [self.y_outer[net]]
        return [self.y_vss] if net == "VSS" else [self.y_top]

    def column_plan(self, stage, index):
        """Nets and x of one column's contacts, strap, stacks and gates."""
        short_n, short_p = RING_COLUMNS[index]
        device_n, device_p = self.stages[stage][short_n], self.stages[stage][short_p]
        plan = {"n": device_n, "p": device_p}
        for kind, device in (("n", device_n), ("p", device_p)):
            x = self.column_left[kind][index]
            left, right = (device["d"], device["s"]) if short_n in RING_DRAIN_LEFT else (device["s"], device["d"])
            plan[kind + "_x"] = x
            plan[kind + "_nets"] = (left, right)
            plan[kind + "_cols"] = (x + 0.145, x + 0.435 + device["l"])
            plan[kind + "_gate"] = x + 0.29 + device["l"] / 2
            plan[kind + "_next"] = self.column_left[kind][min(index + 1, len(RING_COLUMNS) - 1)]
        plan["straps"] = [(plan["n_cols"][side] + plan["p_cols"][side]) / 2 for side in (0, 1)]
        following = RING_COLUMNS[min(index + 1, len(RING_COLUMNS) - 1)]
        plan["next_n"], plan["next_p"] = (self.stages[stage][short] for short in following)
        plan["stack"] = max(plan[kind + "_cols"][1] for kind in "np") + 0.41
        if device_n["g"] != device_p["g"]:
            plan["stack"] += 0.04
        plan["shared"] = device_n["g"] == device_p["g"]
        return plan

    def line_spans(self):
        """Extent of each node line, all of the longest node's length, the added length centred on
        the node's own span and kept inside the ring."""
        points = self.node_points()
        longest = max(max(xs) - min(xs) for xs in points.values())
        end = self.margin[0] + self.pitch * len(self.order) + self.margin[1]
        spans = {}
        for net in NODES:
            low = min(max((min(points[net]) + max(points[net]) - longest) / 2, 0.5), end - 0.5 - longest)
            spans[net] = (low, low + longest)
        return spans

    def order_lines(self):
        """Stack the node lines so that neighbours share little length, weighted by how far apart
        in phase they switch: a line beside its complement costs twice its coupling."""
        spans = self.line_spans()

        def cost(first, second):
            shared = max(0.0, min(spans[first][1], spans[second][1]) - max(spans[first][0], spans[second][0]))
            return shared * (1 - math.cos(math.radians(PHASE[first] - PHASE[second])))

        order = min(itertools.permutations(NODES), key=lambda order: sum(cost(a, b) for a, b in zip(order, order[1:])))
        self.y_line = {net: self.n_top + 0.5 + CENTER * index for index, net in enumerate(order)}
        return order

    def node_points(self):
        """Ring x of every contact on each node line."""
        points = {}
        for tile, stage in enumerate(self.order):
            for index in range(len(RING_COLUMNS)):
                plan = self.column_plan(stage, index)
                for side in (0, 1):
                    net = plan["n_nets"][side]
                    if net in NODES and plan["p_nets"][side] == net:
                        points.setdefault(net, []).append(self.tile_x(tile, plan["straps"][side]))
                if plan["shared"]:
                    points.setdefault(plan["n"]["g"], []).append(self.tile_x(tile, plan["stack"]))
        for x, net in self.sense:
            points.setdefault(net, []).append(x)
        return points

    def draw(self, canvas):
        base_dx, base_flip = canvas.dx, canvas.flip
        outer_reach = {net: [self.column_x[net]] for net in self.y_outer}
        for tile, stage in enumerate(self.order):
            canvas.flip = self.mirrored[tile]
            canvas.dx = base_dx + self.margin[0] + tile * self.pitch + (self.tile_width if canvas.flip else 0.0)
            for index in range(len(RING_COLUMNS)):
                plan = self.column_plan(stage, index)
                self.draw_column(canvas, plan)
                for kind in "np":
                    net = plan[kind]["g"]
                    if not plan["shared"] and net in self.y_outer:
                        outer_reach[net].append(self.tile_x(tile, plan["stack"]))
        canvas.dx, canvas.flip = base_dx, base_flip
        for x, net in self.sense:
            canvas.rect("m3", x - 0.165, -0.3, x + 0.165, self.y_line[net] + 0.165)
            canvas.via2(x, self.y_line[net])

        # node lines, all of one length
        for net, (low, high) in self.line_spans().items():
            canvas.rect("m2", low - 0.2, self.y_line[net] - 0.07, high + 0.2, self.y_line[net] + 0.07)
            canvas.label("m2", low, self.y_line[net], net)

        # Fill the margins beside the stages with grounded straps under the node lines. A line
        # end over an empty margin crosses fewer straps than one over the stages, which left the
        # lines of the two skip links a femtofarad heavier than the rest.
        top = max(self.y_line.values()) + 0.3
        end = self.margin[0] + self.pitch * len(self.order)
        for low, high in ((0.4, self.margin[0] - 0.2), (end + 0.2, end + self.margin[1] - 0.1)):
            x = low
            while x + DUMMY_WIDTH <= high:
                canvas.rect("m1", x, 0.2, x + DUMMY_WIDTH, top)
                x += DUMMY_WIDTH + DUMMY_SPACE

        # enable and reset lines with their columns
        for net, xs in outer_reach.items():
            canvas.rect("m2", min(xs) - 0.2, self.y_outer[net] - 0.07, max(xs) + 0.2, self.y_outer[net] + 0.07)
            canvas.via2(self.column_x[net], self.y_outer[net])
        canvas.rail_stack(self.column_x["VSS"], self.y_vss)
        canvas.rail_stack(self.column_x["VDDRO"], self.y_top)

        # rails, taps, implants and well along the whole ring
        width = self.width
        canvas.rect("m1", 0, 0, width, 0.48)
        canvas.rect("tap", 0.15, 0.09, width - 0.15, 0.39)
        canvas.rect("psdm", 0.025, -0.035, width - 0.025, 0.515)
        Block.tap_contacts(self, canvas, self.y_vss)
        y = self.y_top
        canvas.rect("m1", 0, y - 0.24, width, y + 0.24)
        canvas.rect("tap", 0.15, y - 0.15, width - 0.15, y + 0.15)
        canvas.rect("nsdm", 0.025, y - 0.275, width - 0.025, y + 0.275)
        Block.tap_contacts(self, canvas, y)
        canvas.rect("nwell", -0.2, self.p_bottom - 0.3, width + 0.2, y + 0.45)
        start, end = self.margin[0] + 0.1, self.margin[0] + self.pitch * len(self.order)
        canvas.rect("nsdm", start, self.n_bottom - 0.13, end, self.n_top + 0.13)
        canvas.rect("psdm", start, self.p_bottom - 0.13, end, self.p_top + 0.13)
        for y in (self.n_head, self.y_contact, self.p_head):
            canvas.rect("npc", start, y - 0.2, end, y + 0.2)

    def draw_column(self, canvas, plan):
        for kind in "np":
            x = plan[kind + "_x"]
            device = plan[kind]
            bottom = self.bottom(kind, device)
            canvas.rect("diff", x, bottom, x + 0.58 + device["l"], bottom + device["w"])
            licons, li, mcons, strip = contact_plan(bottom, device["w"])
            for side, (column, net) in enumerate(zip(plan[kind + "_cols"], plan[kind + "_nets"])):
                for y in licons:
                    canvas.box("licon", column, y, 0.085, 0.085)
                canvas.rect("li", column - 0.085, li[0], column + 0.085, li[1])
                for y in mcons:
                    canvas.box("mcon", column, y, 0.085, 0.085)
                if net == ("VSS" if kind == "n" else "VDDRO"):
                    end = self.y_vss if kind == "n" else self.y_top
                    canvas.rect("m1", column - 0.13, min(strip[0], end), column + 0.13, max(strip[1], end))
                elif net in NODES:
                    if kind == "n":
                        other = contact_plan(self.bottom("p", plan["p"]), plan["p"]["w"])[3]
                        strap = plan["straps"][side]
                        canvas.rect("m1", strap - 0.13, strip[0], strap + 0.13, other[1])
                        canvas.via1(strap, self.y_line[net])
                else:
                    canvas.rect("m1", column - 0.13, strip[0], column + 0.13, strip[1])
            # series pairs join their inner node with a jumper at diffusion height
            right_net = plan[kind + "_nets"][1]
            if right_net not in NODES and right_net not in ("VSS", "VDDRO"):
                narrow = min(device["w"], plan["next_" + kind]["w"]) / 2
                y = self.n_top - min(0.75, narrow) if kind == "n" else bottom + min(1.5, narrow)
                canvas.rect("m1", plan[kind + "_cols"][1], y - 0.13, plan[kind + "_next"] + 0.145, y + 0.13)

        stack = plan["stack"]
        if plan["shared"]:
            net = plan["n"]["g"]
            gate_n, gate_p = plan["n_gate"], plan["p_gate"]
            y = self.y_contact
            canvas.rect("poly", gate_n - plan["n"]["l"] / 2, self.bottom("n", plan["n"]) - 0.13, gate_n + plan["n"]["l"] / 2, y)
            canvas.rect("poly", gate_p - plan["p"]["l"] / 2, y, gate_p + plan["p"]["l"] / 2, self.p_bottom + plan["p"]["w"] + 0.13)
            canvas.rect("poly", gate_n - 0.15, y - 0.165, gate_n + 0.15, y + 0.165)
            self.contact(canvas, gate_n, stack, y, self.y_line[net])
            return
        for kind, head in (("n", self.n_head), ("p", self.p_head)):
            device = plan[kind]
            gate = plan[kind + "_gate"]
            bottom = self.bottom(kind, device)
            if kind == "n":
                canvas.rect("poly", gate - device["l"] / 2, head, gate + device["l"] / 2, bottom + device["w"] + 0.13)
            else:
                canvas.rect("poly", gate - device["l"] / 2, bottom - 0.13, gate + device["l"] / 2, head)
            canvas.rect("poly", gate - 0.135, head - 0.165, gate + 0.135, head + 0.165)
            if device["g"] == ("VSS" if kind == "n" else "VDDRO"):
                canvas.box("licon", gate, head, 0.085, 0.085)
                canvas.box("li", gate, head, 0.165, 0.105)
                end = self.y_vss if kind == "n" else self.y_top
                canvas.rect("li", gate - 0.085, min(head, end), gate + 0.085, max(head, end))
            else:
                self.contact(canvas, gate, stack, head, self.y_outer[device["g"]])

    @staticmethod
    def contact(canvas, gate, stack, y, line):
        """Poly contact at the gate, li over to the stack and metal 1 along it to a line."""
        canvas.box("licon", gate, y, 0.085, 0.085)
        canvas.rect("li", gate - 0.165, y - 0.105, stack + 0.165, y + 0.105)
        canvas.box("mcon", stack, y, 0.085, 0.085)
        canvas.rect("m1", stack - 0.13, min(y, line) - 0.16, stack + 0.13, max(y, line) + 0.16)
        canvas.via1(stack, line)


# Floorplan

RING_ORDER = [0, 1, 3, 2]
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
    # the comparators sit in one row under the ring, the outer two mirrored so that every input
    # group faces the middle
    stages = {stage: {short: named[f"xring_XSTAGE{stage}_{short}"] for pair in RING_COLUMNS for short in pair}
              for stage in range(4)}
    middle = Ring(stages, RING_ORDER, [False] * 4).pitch * len(RING_ORDER) / 2
    total = sum(block.width for block in compares.values()) + BLOCK_GAP * 3

    def sense(places):
        """Ring x where each comparator's inputs rise, one stub a node."""
        found = []
        for node, (left, flipped) in places.items():
            first = {}
            for x, net in compares[node].leaving_gates():
                first.setdefault(net, x)
            for net, x in first.items():
                found.append((left + compares[node].width - x if flipped else left + x, net))
        return found

    def compare_places(slots, offset):
        """Left edge and mirroring of each comparator for one assignment of comparators to slots,
        with the row centred under the ring and moved by an offset."""
        places, x = {}, middle - total / 2 + offset
        for slot, node in enumerate(slots):
            places[node] = (x, slot < 2)
            x += compares[node].width + BLOCK_GAP
        return places

    def margins(places):
        """Room left and right of the stages, so that every input rises inside the ring."""
        xs = [x for x, _ in sense(places)]
        return max(0.0, 1.0 - min(xs)), max(0.0, max(xs) - (2 * middle - 1.0))

    # Mirror the stages, order the comparators and move their row so that the longest node is as
    # short as it gets. The shifter's input pair sits in comparator 3 and the rest of it in the
    # shifter block to the right of the row, so comparator 3 takes the last slot and SET and
    # RESET stay short.
    choices = []
    for slots in itertools.permutations(range(4)):
        if slots[-1] != 3:
            continue
        for offset in range(-6, 7):
            places = compare_places(slots, offset)
            left, right = margins(places)
            shifted = [(x + left, net) for x, net in sense(places)]
            for code in range(16):
                mirrored = [bool(code >> tile & 1) for tile in range(4)]
                points = Ring(stages, RING_ORDER, mirrored, shifted, (left, right)).node_points()
                lengths = sorted((max(xs) - min(xs) for xs in points.values()), reverse=True)
                choices.append((lengths, left + right, abs(offset), code, slots, offset))
    lengths, _, _, code, slots, offset = min(choices)
    places = compare_places(slots, offset)
    left, right = margins(places)
    places = {node: (x + left, flipped) for node, (x, flipped) in places.items()}
    ring = Ring(stages, RING_ORDER, [bool(code >> tile & 1) for tile in range(4)], sense(places), (left, right))
    lines = ring.order_lines()
    print(f"ring stages mirrored {code:04b}, comparators in order {slots}, longest node {lengths[0]:.2f} um")
    print(f"node lines from the NMOS side: {' '.join(lines)}")

    others = {name: Block(name, groups[name], rails[name], outside, gather=True)
              for name in ("enable", "shifter", "toggle") if groups.get(name)}
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    top = library.new_cell("core")
    canvas = Canvas(top)

    # Place the rows: the ring with the enable block beside its columns, mirrored so that their
    # columns face each other, over the comparators, the shifter and the toggle stage (x, y,
    # mirrored in y, mirrored in x).
    place = {"ring": (0.0, 0.0, False, False)}
    x = ring.width + BLOCK_GAP + others["enable"].width
    place["enable"] = (x, 0.0, False, True)
    for node, (left, flipped) in places.items():
        place[f"compare{node}"] = (left + compares[node].width if flipped else left, -UNDER, True, flipped)
    x = 0.0
    for stage in range(4):
        dx, _, _, flipped = place[f"compare{stage}"]
        x = max(x, dx if flipped else dx + compares[stage].width)
    # the toggle stage is mirrored so that its columns face the shifter's
    x += BLOCK_GAP
    for name, flipped in (("shifter", False), ("toggle", True)):
        if name in others:
            place[name] = (x + others[name].width if flipped else x, -UNDER, True, flipped)
            x += others[name].width + BLOCK_GAP
    # the shifter and toggle stage are drawn last, so that resizing them moves nothing before them
    blocks = {"enable": others["enable"], "ring": ring}
    blocks.update({f"compare{stage}": compares[stage] for stage in range(4)})
    blocks.update({name: others[name] for name in ("shifter", "toggle") if name in others})

    def world(name, x, y):
        canvas.dx, canvas.dy, canvas.mirror, canvas.flip = place[name]
        return canvas.world(x, y)

    def extent(name):
        corners = [world(name, x, y) for x in (0, blocks[name].width) for y in (0, blocks[name].height)]
        return min(c[0] for c in corners), max(c[0] for c in corners), min(c[1] for c in corners), max(c[1] for c in corners)

    upper_row = [name for name in blocks if not place[name][2]]
    lower_row = [name for name in blocks if place[name][2]]
    above = max(extent(name)[3] for name in upper_row)
    below = min(extent(name)[2] for name in lower_row)
    right = max(extent(name)[1] for name in blocks)

    # One bus over the upper row and one under the lower row. The shortest links between blocks
    # take the tracks nearest the blocks, and nets with a single column the outermost.
    spread = {}
    for name, block in blocks.items():
        side = "lower" if place[name][2] else "upper"
        for net, x in block.column_x.items():
            if net in outside:
                spread.setdefault((side, net), []).append(world(name, x, 0)[0])

    def link(key):
        return len(spread[key]) == 1, max(spread[key]) - min(spread[key]), key[1]

    upper = [net for _, net in sorted((key for key in spread if key[0] == "upper"), key=link)]
    lower = [net for _, net in sorted((key for key in spread if key[0] == "lower"), key=link)]
    bus = {("upper", net): above + 1.0 + TRACK * index for index, net in enumerate(upper)}
    bus.update({("lower", net): below - 1.0 - TRACK * index for index, net in enumerate(lower)})

    # blocks and their columns, drawn in core coordinates
    reach = {}
    for name, block in blocks.items():
        canvas.dx, canvas.dy, canvas.mirror, canvas.flip = place[name]
        block.draw(canvas)
        side = "lower" if place[name][2] else "upper"
        columns = []
        for net, x in block.column_x.items():
            columns.append((net, world(name, x, 0)[0], [world(name, x, y)[1] for y in block.point_y(net)]))
        canvas.dx = canvas.dy = 0.0
        canvas.mirror = canvas.flip = False
        for net, x, ys in columns:
            if net in outside:
                y = bus[(side, net)]
                reach.setdefault((side, net), []).append(x)
                ys.append(y)
                canvas.via2(x, y)
            canvas.rect("m3", x - 0.165, min(ys) - 0.165, x + 0.165, max(ys) + 0.165)

    # Join the comparator input and the shifter input of each node under the ring, so that a
    # single stub rises into it.
    for stage in range(4):
        stubs = {}
        for x, net in compares[stage].leaving_gates():
            stubs.setdefault(net, []).append(world(f"compare{stage}", x, 0)[0])
        canvas.dx = canvas.dy = 0.0
        canvas.mirror = canvas.flip = False
        for net, xs in stubs.items():
            canvas.rect("m3", min(xs) - 0.165, -0.5, max(xs) + 0.165, -0.2)

    # supplies used by both rows join the two buses at the right
    x = right + 1.0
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


# doc/core_layout.png is drawn here from the polygons, by make layout (python3 layout/core.py)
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
