"""Write the recorded sweep cases: a clean one and one with a garbled line."""

from pathlib import Path

LSB = 80e-12
STEPS_PER_CODE = 8
HEADER = "# written by tests/cases/make_sweep_cases.py\n"


def clean_points():
    """A quantiser swept in LSB/8 steps, with code 19 one step wide and code 20 one step narrow."""
    points = []
    for index in range(72):
        interval = 2e-9 + index * LSB / STEPS_PER_CODE
        points.append([index, interval, 12 + int(index / STEPS_PER_CODE + 0.3)])
    first20 = [code for _, _, code in points].index(20)
    points[first20][2] = 19
    return points


def write(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "points.txt").write_text(HEADER + "".join(lines))
    (folder / "lsb.txt").write_text(f"lsb {LSB:.6e}\n")


def main():
    here = Path(__file__).parent
    lines = [f"point {index} {interval:.6e} {code}\n" for index, interval, code in clean_points()]
    print("writing sweep_clean and sweep_garbled")
    write(here / "sweep_clean", lines)
    write(here / "sweep_garbled", lines[:30] + ["point 30 2.3e-09 x1\n"])


if __name__ == "__main__":
    main()
