"""Device area of the blocks that are not drawn."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
UNDRAWN = ("bias", "input_stage", "output_stage", "chop_out", "integrator")
DEVICE = re.compile(r"^x\S+\s.*?(sky130_fd_pr__\w+)\s+(.*)$", re.IGNORECASE)
SIZE = re.compile(r"\b(w|l|area)=([0-9.eE+-]+)")


def block_area(path):
    """Sum of W x L (or area) over every kit device of one schematic, by device kind."""
    kinds = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        match = DEVICE.match(line.strip())
        if match is None:
            continue
        model, rest = match.groups()
        sizes = dict(SIZE.findall(rest.split("$")[0]))
        if "area" in sizes:
            area = float(sizes["area"])
        elif "w" in sizes and "l" in sizes:
            area = float(sizes["w"]) * float(sizes["l"])
        else:
            raise ValueError(f"{path}:{number}: {model} has no size")
        kind = "capacitor" if "cap_" in model else "resistor" if "res_" in model else "transistor"
        kinds[kind] = kinds.get(kind, 0.0) + area
    if not kinds:
        raise ValueError(f"{path}: no kit device")
    return kinds


def main():
    rows = []
    total = 0.0
    for block in UNDRAWN:
        print(f"area: reading spice/{block}.sp", file=sys.stderr)
        kinds = block_area(ROOT / "spice" / f"{block}.sp")
        area = sum(kinds.values())
        total += area
        rows.append((block, kinds, area))
    print("| block | transistors (um2) | resistors (um2) | capacitors (um2) | total (um2) |")
    print("|---|---|---|---|---|")
    for block, kinds, area in rows:
        cells = [f"{kinds.get(kind, 0.0):,.0f}" for kind in ("transistor", "resistor", "capacitor")]
        print(f"| {block} | {' | '.join(cells)} | {area:,.0f} |")
    print(f"| all blocks not drawn | | | | {total:,.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
