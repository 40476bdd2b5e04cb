"""Capacitance of the ring nodes in an extracted netlist."""

import argparse
import re
import sys

from levelstamp.measure import MeasurementError

RING_NODES = ["T0", "TB0", "T1", "TB1", "T2", "TB2", "T3", "TB3"]
LIMIT = 0.03

# Zero-bias values of the kit's typical model cards (sky130_fd_pr__nfet_01v8 and pfet_01v8, tt),
# in fF per um2 and fF per um: oxide from toxe, overlap from cgso and cgdo, junction from cjs,
# cjsws and cjswgs. A node's estimate only has to compare with the other nodes.
DEVICE = {
    "nfet_01v8": {"cox": 8.325, "overlap": 0.2449, "area": 1.3397, "side": 0.0367, "edge": 0.2382},
    "pfet_01v8": {"cox": 8.163, "overlap": 0.0525, "area": 0.7380, "side": 0.0989, "edge": 0.2392},
}
SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise MeasurementError(f"not a number: {text!r}")
    suffix = match.group(2).lower()
    scale = SCALE.get(suffix[:1] if not suffix.startswith("meg") else "", None)
    if suffix.startswith("meg"):
        scale = 1e6
    if scale is None:
        raise MeasurementError(f"unknown suffix in {text!r}")
    return float(match.group(1)) * scale


def read_netlist(path):
    """Devices and capacitors of a flat netlist, as (devices, capacitors)."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasurementError(f"no extracted netlist: {error}") from None
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw.split("$")[0])
    devices, capacitors = [], []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head[0] == "c":
            if len(words) < 4:
                raise MeasurementError(f"short capacitor line: {line!r}")
            capacitors.append((words[1].upper(), words[2].upper(), number(words[3]) * 1e15))
        elif head[0] in "xm":
            nets = [word for word in words[1:] if "=" not in word]
            model = nets[-1].split("__")[-1] if nets else ""
            if model not in DEVICE:
                continue
            if len(nets) != 5:
                raise MeasurementError(f"a device needs four nets: {line!r}")
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            missing = {"w", "l", "ad", "as", "pd", "ps"} - set(params)
            if missing:
                raise MeasurementError(f"device without {sorted(missing)}: {line!r}")
            sizes = {key: number(value) for key, value in params.items() if key in ("w", "l", "ad", "as", "pd", "ps")}
            drain, gate, source, _ = (net.upper() for net in nets[:4])
            devices.append({"model": model, "d": drain, "g": gate, "s": source, **sizes})
        elif head.startswith(".") or head[0] in "rv":
            continue
        else:
            raise MeasurementError(f"unexpected line: {line!r}")
    if not devices:
        raise MeasurementError(f"no devices in {path}")
    return devices, capacitors


def node_capacitance(devices, capacitors, nodes):
    """Wiring, gate and junction capacitance on each node, in fF."""
    total = {node: 0.0 for node in nodes}
    for first, second, value in capacitors:
        for net in {first, second}:
            if net in total:
                total[net] += value
    for device in devices:
        card = DEVICE[device["model"]]
        if device["g"] in total:
            total[device["g"]] += card["cox"] * device["w"] * device["l"] + 2 * card["overlap"] * device["w"]
        for net, area, perimeter in ((device["d"], "ad", "pd"), (device["s"], "as", "ps")):
            if net in total:
                total[net] += card["area"] * device[area] + card["side"] * device[perimeter] + card["edge"] * device["w"]
    return total


def spread(values):
    """Largest difference between two nodes over their mean, and the node furthest from the mean."""
    if len(values) < 2:
        raise MeasurementError("need at least two nodes")
    mean = sum(values.values()) / len(values)
    if mean <= 0:
        raise MeasurementError("the nodes carry no capacitance")
    worst = max(values, key=lambda node: abs(values[node] - mean))
    return (max(values.values()) - min(values.values())) / mean, worst


def check(path, nodes=RING_NODES, limit=LIMIT):
    devices, capacitors = read_netlist(path)
    values = node_capacitance(devices, capacitors, nodes)
    empty = [node for node, value in values.items() if value == 0]
    if empty:
        raise MeasurementError(f"nodes not in the netlist: {empty}")
    found, worst = spread(values)
    return values, found, worst, found <= limit


def main(argv=None):
    parser = argparse.ArgumentParser(description="capacitance of the ring nodes in an extracted netlist")
    parser.add_argument("netlist")
    args = parser.parse_args(argv)
    try:
        values, found, worst, passed = check(args.netlist)
    except MeasurementError as error:
        print(f"node balance: {error}")
        return 1
    for node, value in values.items():
        print(f"{node:4s} {value:7.2f} fF")
    print(f"spread {found * 100:.2f} % of the mean (limit {LIMIT * 100:.0f} %), furthest node {worst}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
