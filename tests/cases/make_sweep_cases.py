"""Write the recorded sweep cases: a clean one and one with a garbled line."""

from pathlib import Path

LSB = 80e-12
STEPS_PER_CODE = 8
START = 2e-9
HEADER = "# written by tests/cases/make_sweep_cases.py\n"


def clean_codes():
    """A quantiser swept in LSB/8 steps, with code 19 one step wide and code 20 one step narrow."""
    codes = [12 + int(index / STEPS_PER_CODE + 0.3) for index in range(72)]
    codes[codes.index(20)] = 19
    return codes


def write(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "points.txt").write_text(HEADER + "".join(lines))
    (folder / "lsb.txt").write_text(f"lsb {LSB:.6e}\n")
    (folder / "sweep.txt").write_text(f"start {START:.6e} step {LSB / STEPS_PER_CODE:.6e}\n")


def main():
    here = Path(__file__).parent
    lines = [f"point {index} {code}\n" for index, code in enumerate(clean_codes())]
    print("writing sweep_clean and sweep_garbled")
    write(here / "sweep_clean", lines)
    write(here / "sweep_garbled", lines[:30] + ["point 30 x1\n"])


if __name__ == "__main__":
    main()
