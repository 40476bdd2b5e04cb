"""Sizing tables: gm/ID of the kit's devices and inverter delay against supply, at tt, ss and ff."""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
DEVICES = {
    # name: (model, polarity, length in um, gate swing in V)
    "nfet_01v8": ("sky130_fd_pr__nfet_01v8", 1, 0.15, 1.8),
    "pfet_01v8": ("sky130_fd_pr__pfet_01v8", -1, 0.15, 1.8),
    "nfet_g5v0d10v5": ("sky130_fd_pr__nfet_g5v0d10v5", 1, 0.5, 3.3),
    "pfet_g5v0d10v5": ("sky130_fd_pr__pfet_g5v0d10v5", -1, 0.5, 3.3),
}
SUPPLIES = (1.5, 1.62, 1.8, 1.98)
INVERTERS = {
    # name: (n model, p model, length, n width, p width, diffusion extension)
    "inverter_01v8": ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", 0.15, 1.0, 2.0, 0.29),
    "inverter_g5v0d10v5": ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", 0.5, 1.0, 2.0, 0.5),
}
WIDTH = 1.0
POINTS = 91


def models(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("tables: PDK_ROOT is not set")
    library = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.exists():
        raise SystemExit(f"tables: no model library at {library}")
    return f".lib {library} {corner}"


def junctions(width, extension):
    return f"ad={width * extension:.4g} as={width * extension:.4g} pd={2 * (width + extension):.4g} ps={2 * (width + extension):.4g}"


def gm_id_deck(corner):
    """One deck that sweeps the gate of each device at half its swing on the drain."""
    lines = [f"* gm/ID sweep at {corner}", models(corner), ".temp 27"]
    control = [".control", "set num_threads=1"]
    for name, (model, polarity, length, swing) in DEVICES.items():
        lines += [f"vd_{name} d_{name} 0 {polarity * swing / 2}", f"vg_{name} g_{name} 0 0",
                  f"x_{name} d_{name} g_{name} 0 0 {model} w={WIDTH} l={length} {junctions(WIDTH, 0.29)}"]
        control += [f"dc vg_{name} 0 {polarity * swing} {polarity * swing / (POINTS - 1)}",
                    f"let id = abs(i(vd_{name}))", "let gm = abs(deriv(id))",
                    f"echo table {name} > gm_{name}.txt", f"print v(g_{name}) id gm >> gm_{name}.txt"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def delay_deck(corner):
    """A chain of equal inverters for each oxide, timed at each supply on its third stage."""
    lines = [f"* inverter delay at {corner}", models(corner), ".temp 27", ".param supply=1.8",
             "vdd vdd 0 {supply}", "vin in 0 pulse(0 {supply} 200p 20p 20p 2n 4n)"]
    control = [".control", "set num_threads=1"]
    for name, (nmodel, pmodel, length, nwidth, pwidth, extension) in INVERTERS.items():
        previous = "in"
        for stage in range(5):
            out = f"{name}_{stage}"
            lines += [f"xp_{out} {out} {previous} vdd vdd {pmodel} w={pwidth} l={length} {junctions(pwidth, extension)}",
                      f"xn_{out} {out} {previous} 0 0 {nmodel} w={nwidth} l={length} {junctions(nwidth, extension)}"]
            previous = out
    for supply in SUPPLIES:
        control += [f"alterparam supply={supply}", "reset", "tran 1p 4.2n"]
        for name in INVERTERS:
            control += [f"meas tran fall_{name} trig v({name}_1) val={supply / 2} fall=1 targ v({name}_2) val={supply / 2} rise=1",
                        f"meas tran rise_{name} trig v({name}_1) val={supply / 2} rise=1 targ v({name}_2) val={supply / 2} fall=1",
                        f"echo delay {name} {supply} $&fall_{name} $&rise_{name} >> delay.txt"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def run(deck, folder):
    path = folder / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or "rror" in done.stdout + done.stderr:
        raise SystemExit(f"tables: ngspice failed in {folder}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")


def read_gm_id(folder, corner):
    rows = []
    for name in DEVICES:
        for line in (folder / f"gm_{name}.txt").read_text().splitlines():
            words = line.split()
            if len(words) == 5 and words[0].isdigit():
                gate, current, gm = map(float, words[2:])
                if current > 1e-10 * WIDTH:
                    rows.append([corner, name, f"{abs(gate):.3f}", f"{current / WIDTH:.4e}", f"{gm / current:.3f}"])
    if len(rows) < len(DEVICES) * POINTS // 2:
        raise SystemExit(f"tables: the gm/ID sweep at {corner} printed too few points")
    return rows


def read_delay(folder, corner):
    rows = []
    for line in (folder / "delay.txt").read_text().splitlines():
        _, name, supply, fall, rise = line.split()
        rows.append([corner, name, supply, f"{float(fall) * 1e12:.2f}", f"{float(rise) * 1e12:.2f}"])
    if len(rows) != len(SUPPLIES) * len(INVERTERS):
        raise SystemExit(f"tables: the delay sweep at {corner} gave {len(rows)} rows")
    return rows


def write_csv(path, header, rows):
    with open(path, "w", newline="") as stream:
        stream.write("# written by `make tables` (python3 -m levelstamp.tables), schematic devices, no layout\n")
        table = csv.writer(stream)
        table.writerow(header)
        table.writerows(rows)


def plot(gm_rows, delay_rows, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
    for name in DEVICES:
        points = [(float(row[3]), float(row[4])) for row in gm_rows if row[0] == "tt" and row[1] == name]
        left.semilogx(*zip(*points), label=name)
    left.set_xlabel("ID / W (A/um)")
    left.set_ylabel("gm / ID (1/V)")
    left.set_title("gm/ID at tt, 27 C")
    left.legend(fontsize=7)
    for corner in CORNERS:
        for name, style in zip(INVERTERS, ("-", "--")):
            points = [(float(row[2]), (float(row[3]) + float(row[4])) / 2) for row in delay_rows if row[0] == corner and row[1] == name]
            right.plot(*zip(*points), style, marker="o", label=f"{name} {corner}")
    right.set_xlabel("supply (V)")
    right.set_ylabel("stage delay, FO1 (ps)")
    right.set_title("inverter delay, 27 C")
    right.legend(fontsize=6)
    figure.text(0.01, 0.01, "make tables: ngspice, schematic devices", fontsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="tables", help="folder for the CSV files and the plot")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    gm_rows, delay_rows = [], []
    for corner in CORNERS:
        with tempfile.TemporaryDirectory() as scratch:
            print(f"tables: gm/ID sweep at {corner}", flush=True)
            run(gm_id_deck(corner), Path(scratch))
            gm_rows += read_gm_id(Path(scratch), corner)
        with tempfile.TemporaryDirectory() as scratch:
            print(f"tables: inverter delay at {corner}", flush=True)
            run(delay_deck(corner), Path(scratch))
            delay_rows += read_delay(Path(scratch), corner)
    write_csv(out / "gm_id.csv", ["corner", "device", "vgs_v", "id_per_um_a", "gm_id_per_v"], gm_rows)
    write_csv(out / "inverter_delay.csv", ["corner", "inverter", "supply_v", "fall_ps", "rise_ps"], delay_rows)
    plot(gm_rows, delay_rows, out / "sizing.png")
    print(f"tables: wrote {out}/gm_id.csv, {out}/inverter_delay.csv and {out}/sizing.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
