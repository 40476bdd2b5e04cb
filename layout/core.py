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
    if name.startswith("xdummy") or name in ("xshift_XM1", "xshift_XM2"):
        return "inputs"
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

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.add(gdstk.rectangle(
            (snap(x0 + self.dx), snap(y0 + self.dy)), (snap(x1 + self.dx), snap(y1 + self.dy)),
            layer=LAYER[layer][0], datatype=LAYER[layer][1]))

    def box(self, layer, x, y, half_x, half_y):
        self.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def label(self, layer, x, y, text):
        self.cell.add(gdstk.Label(text, (snap(x + self.dx), snap(y + self.dy)),
                                  layer=LABEL[layer][0], texttype=LABEL[layer][1]))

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


def draw_mos(canvas, x, bottom, w, l, head_y, up):
    """One MOS with its diffusion from bottom to bottom + w and its gate contact at head_y.

    Returns the x of source, gate and drain and the metal-1 extent that the strips need."""
    width = 0.58 + l
    canvas.rect("diff", x, bottom, x + width, bottom + w)
    source, gate, drain = x + 0.145, x + 0.29 + l / 2, x + 0.435 + l
    if up:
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


class Block:
    """One row of NMOS over a metal-2 channel and one row of PMOS under another, with columns.

    Local y = 0 is the bottom of the VSS rail."""

    def __init__(self, name, devices, top_rail, outside, balanced=()):
        self.name = name
        self.top_rail = top_rail
        nmos = [one for device in devices if device["type"] == "n" for one in fingers(device)]
        pmos = [one for device in devices if device["type"] == "p" for one in fingers(device)]
        self.nmos, self.pmos = nmos, pmos

        # terminals and tracks
        def terminals(row, rail):
            found = []
            for device in row:
                for role in ("s", "g", "d"):
                    if role != "g" and device[role] == rail:
                        continue
                    found.append(device[role])
            return found

        n_nets = list(dict.fromkeys(terminals(nmos, "VSS")))
        p_nets = list(dict.fromkeys(terminals(pmos, top_rail)))
        self.n_tracks = {net: index for index, net in enumerate(n_nets)}
        self.p_tracks = {net: index for index, net in enumerate(p_nets)}
        nets = set(n_nets) | set(p_nets) | {"VSS"} | ({top_rail} if pmos else set())
        self.columns = [net for net in dict.fromkeys(n_nets + p_nets + ["VSS", top_rail])
                        if net in nets and (net in outside or (net in self.n_tracks and net in self.p_tracks)
                                            or net in ("VSS", top_rail))]
        self.balanced = [net for net in balanced if net in nets]

        # vertical plan
        self.y_vss = 0.24
        n_count = len(n_nets)
        self.y_n_track = [0.93 + TRACK * (n_count - 1 - index) for index in range(n_count)]
        n_top_track = self.y_n_track[0] if n_count else 0.33
        self.n_bottom = n_top_track + 0.45
        self.n_wmax = max((device["w"] for device in nmos), default=0.42)
        self.n_head = self.n_bottom + self.n_wmax + 0.45
        self.p_head = self.n_head + 1.05
        self.p_bottom = self.p_head + 0.45
        self.p_wmax = max((device["w"] for device in pmos), default=0.42)
        p_count = len(p_nets)
        top = self.p_bottom + self.p_wmax
        self.y_p_track = [top + 0.45 + TRACK * index for index in range(p_count)]
        self.y_top = (self.y_p_track[-1] if p_count else top) + 0.69
        self.height = self.y_top + 0.24 if pmos else self.n_head + 0.4

        # horizontal plan
        self.n_x, x = [], 0.3
        for device in nmos:
            self.n_x.append(x)
            x += 0.58 + device["l"] + 0.3
        n_end = x
        self.p_x, x = [], 0.3
        for device in pmos:
            self.p_x.append(x)
            x += 0.58 + device["l"] + 0.3
        self.column_x = {}
        x = max(n_end, x) + 0.1
        for net in self.columns:
            self.column_x[net] = x
            x += COLUMN
        self.width = x + 0.1

    def point_y(self, net):
        """Where a column meets the block's own tracks and rails."""
        points = []
        if net in self.n_tracks:
            points.append(self.y_n_track[self.n_tracks[net]])
        if net in self.p_tracks:
            points.append(self.y_p_track[self.p_tracks[net]])
        if net == "VSS":
            points.append(self.y_vss)
        if net == self.top_rail and self.pmos:
            points.append(self.y_top)
        return points

    def draw(self, canvas):
        spans = {}

        def reach(channel, net, x):
            low, high = spans.get((channel, net), (x, x))
            spans[(channel, net)] = (min(low, x), max(high, x))

        # NMOS row
        for device, x in zip(self.nmos, self.n_x):
            source, gate, drain, strip = draw_mos(canvas, x, self.n_bottom, device["w"], device["l"], self.n_head, True)
            for role, column in (("s", source), ("d", drain)):
                net = device[role]
                top = strip[1]
                if net == "VSS":
                    canvas.rect("m1", column - 0.13, self.y_vss, column + 0.13, top)
                else:
                    track = self.y_n_track[self.n_tracks[net]]
                    canvas.rect("m1", column - 0.13, track, column + 0.13, top)
                    canvas.via1(column, track)
                    reach("n", net, column)
            track = self.y_n_track[self.n_tracks[device["g"]]]
            canvas.rect("m3", gate - 0.165, track, gate + 0.165, self.n_head)
            canvas.via2(gate, track)
            reach("n", device["g"], gate)
        if self.nmos:
            canvas.rect("nsdm", self.n_x[0] - 0.13, self.n_bottom - 0.13, self.width - 0.2, self.n_bottom + self.n_wmax + 0.13)
            canvas.rect("npc", self.n_x[0] - 0.1, self.n_head - 0.2, self.width - 0.2, self.n_head + 0.2)

        # PMOS row
        for device, x in zip(self.pmos, self.p_x):
            source, gate, drain, strip = draw_mos(canvas, x, self.p_bottom, device["w"], device["l"], self.p_head, False)
            for role, column in (("s", source), ("d", drain)):
                net = device[role]
                bottom = strip[0]
                if net == self.top_rail:
                    canvas.rect("m1", column - 0.13, bottom, column + 0.13, self.y_top)
                else:
                    track = self.y_p_track[self.p_tracks[net]]
                    canvas.rect("m1", column - 0.13, bottom, column + 0.13, track)
                    canvas.via1(column, track)
                    reach("p", net, column)
            track = self.y_p_track[self.p_tracks[device["g"]]]
            canvas.rect("m3", gate - 0.165, self.p_head, gate + 0.165, track)
            canvas.via2(gate, track)
            reach("p", device["g"], gate)
        if self.pmos:
            canvas.rect("psdm", self.p_x[0] - 0.13, self.p_bottom - 0.13, self.width - 0.2, self.p_bottom + self.p_wmax + 0.13)
            canvas.rect("npc", self.p_x[0] - 0.1, self.p_head - 0.2, self.width - 0.2, self.p_head + 0.2)

        # columns on the tracks and rails
        for net, x in self.column_x.items():
            if net in self.n_tracks:
                reach("n", net, x)
                canvas.via2(x, self.y_n_track[self.n_tracks[net]])
            if net in self.p_tracks:
                reach("p", net, x)
                canvas.via2(x, self.y_p_track[self.p_tracks[net]])
            if net == "VSS":
                canvas.rail_stack(x, self.y_vss)
            if net == self.top_rail and self.pmos:
                canvas.rail_stack(x, self.y_top)

        # balanced nets span one common length in each channel
        for channel in ("n", "p"):
            common = [spans[(channel, net)] for net in self.balanced if (channel, net) in spans]
            if common:
                low = min(span[0] for span in common)
                high = max(span[1] for span in common)
                for net in self.balanced:
                    if (channel, net) in spans:
                        spans[(channel, net)] = (low, high)

        # tracks
        for (channel, net), (low, high) in spans.items():
            y = self.y_n_track[self.n_tracks[net]] if channel == "n" else self.y_p_track[self.p_tracks[net]]
            canvas.rect("m2", low - 0.2, y - 0.15, high + 0.2, y + 0.15)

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
            canvas.rect("nwell", -0.2, (self.n_head + self.p_head) / 2, self.width + 0.2, y + 0.45)

    def tap_contacts(self, canvas, y):
        count = int((self.width - 0.3 - 0.24 - 0.17) / 0.36) + 1
        start = (self.width - (count - 1) * 0.36) / 2
        for index in range(count):
            canvas.box("licon", start + index * 0.36, y, 0.085, 0.085)
            canvas.box("mcon", start + index * 0.36, y, 0.085, 0.085)
        canvas.rect("li", 0.15, y - 0.105, self.width - 0.15, y + 0.105)


# Floorplan

ROW_ABOVE = ["split", "enable", "stage0", "stage1", "stage3", "stage2"]
ROW_BELOW = ["shifter", "toggle", "compare0", "compare1", "inputs", "compare3", "compare2"]
MIDDLE_ORDER = ["VSS"] + NODES + ["VDD"]


def plan():
    ports, devices = core_devices()
    groups = {}
    for device in devices:
        groups.setdefault(block_of(device), []).append(device)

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
        owners.setdefault("VSS", set()).add(name)
        if any(device["type"] == "p" for device in members):
            owners.setdefault(rails[name], set()).add(name)
    outside = {net for net, names in owners.items() if len(names) > 1 or net in ports}
    blocks = {name: Block(name, groups[name], rails[name], outside, NODES) for name in groups}
    return ports, devices, blocks, owners, outside


def build():
    ports, devices, blocks, owners, outside = plan()
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    top = library.new_cell("core")
    canvas = Canvas(top)

    # buses: nets of both rows in the middle, the others above or below
    middle, upper, lower = [], [], []
    for net in sorted(outside, key=lambda net: (MIDDLE_ORDER.index(net) if net in MIDDLE_ORDER else 99, net)):
        above = owners[net] & set(ROW_ABOVE)
        below = owners[net] & set(ROW_BELOW)
        (middle if above and below else upper if above else lower).append(net)
    middle_y = {net: 0.9 + TRACK * index for index, net in enumerate(middle)}
    bus_top = middle_y[middle[-1]] + 0.9

    # place the rows; the comparators sit under the ring stages
    place = {}
    x = 0.0
    for name in ROW_ABOVE:
        place[name] = (x, bus_top)
        x += blocks[name].width + BLOCK_GAP
    x = place["stage0"][0]
    for name in ROW_BELOW[ROW_BELOW.index("compare0"):]:
        place[name] = (x, -blocks[name].height)
        x += blocks[name].width + BLOCK_GAP
    x = place["stage0"][0]
    for name in reversed(ROW_BELOW[:ROW_BELOW.index("compare0")]):
        x -= blocks[name].width + BLOCK_GAP
        place[name] = (x, -blocks[name].height)

    above_top = max(place[name][1] + blocks[name].height for name in ROW_ABOVE)
    below_bottom = min(place[name][1] for name in ROW_BELOW)
    bus_y = dict(middle_y)
    bus_y.update({net: above_top + 0.9 + TRACK * index for index, net in enumerate(upper)})
    bus_y.update({net: below_bottom - 0.9 - TRACK * index for index, net in enumerate(lower)})

    # blocks and their columns
    reach = {}
    for name, block in blocks.items():
        canvas.dx, canvas.dy = place[name]
        block.draw(canvas)
        for net, x in block.column_x.items():
            points = block.point_y(net)
            low, high = min(points), max(points)
            if net in outside:
                reach.setdefault(net, []).append(x + canvas.dx)
                y = bus_y[net] - canvas.dy
                if net in middle and name in ROW_BELOW:
                    # The lower row climbs the middle bus on metal 1 to stay clear of the upper row's metal 3
                    canvas.rail_stack(x, 0.35 - canvas.dy)
                    canvas.rect("m3", x - 0.165, low - 0.165, x + 0.165, 0.35 - canvas.dy + 0.165)
                    far = middle_y[middle[-1]] if net in NODES else y
                    canvas.rect("m1", x - 0.13, 0.35 - canvas.dy - 0.16, x + 0.13, far - canvas.dy + 0.16 if net in NODES else y + 0.16)
                    canvas.via1(x, y)
                    continue
                if net in middle and net in NODES:
                    low = min(low, middle_y[middle[0]] - canvas.dy)
                canvas.via2(x, y)
                low, high = min(low, y), max(high, y)
            canvas.rect("m3", x - 0.165, low - 0.165, x + 0.165, high + 0.165)
    canvas.dx = canvas.dy = 0.0

    # bus tracks, the ring nodes all of one length
    spans = {net: (min(xs) - 0.25, max(xs) + 0.25) for net, xs in reach.items()}
    longest = max(spans[net][1] - spans[net][0] for net in NODES)
    for net in NODES:
        spans[net] = (spans[net][0], spans[net][0] + longest)
    for net, (low, high) in spans.items():
        canvas.rect("m2", low, bus_y[net] - 0.15, high, bus_y[net] + 0.15)
        if net in ports:
            canvas.label("m2", low + 0.15, bus_y[net], net)
    missing = set(ports) - set(spans)
    if missing:
        raise ValueError(f"ports without a track: {sorted(missing)}")

    GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(GDS)
    return library, top, blocks, place


def picture(top):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    colours = {"nwell": "#d8d8a0", "diff": "#40a040", "poly": "#d04040", "li": "#8080ff",
               "m1": "#4060c0", "m2": "#c060c0", "m3": "#40c0c0"}
    figure, axes = plt.subplots(figsize=(12, 8), dpi=100)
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
    library, top, blocks, place = build()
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
