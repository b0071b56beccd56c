"""Offset and unity-gain frequency over the input common mode, while chopping."""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import bench_settings

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/crisp_chop.toml"
STEP = 0.1
LIMIT_UV = 30.0
LINE = re.compile(r"^(offset|loop) (\w+) ([^:]*): (.*)$")


def supplies(config=CONFIG, root=ROOT):
    """Each corner's vdd, from the configuration and the limits file it includes."""
    with open(root / config, "rb") as file:
        project = tomllib.load(file)
    parts = [project]
    if "include" in project:
        with open(root / project["include"], "rb") as file:
            parts.insert(0, tomllib.load(file))
    found = {corner["name"]: float(corner["vdd"]) for part in parts for corner in part.get("corner", [])}
    if not found:
        raise ValueError(f"{config} and its include name no corner")
    return found


SUPPLY = supplies()


def points(vdd):
    """Input common modes from 0 V up in steps, short of vdd, which below_vdd=0 reaches exactly."""
    count = int((vdd - 0.05) / STEP) + 1
    return [round(index * STEP, 3) for index in range(count)]


def parse(text, bench):
    """Map each printed run's input common mode to its figures."""
    results = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) != bench or "mismatch" in match.group(3):
            continue
        settings = dict(item.split("=", 1) for item in match.group(3).split())
        figures = {}
        for item in match.group(4).split(", "):
            name, equals, value = item.partition("=")
            if equals:
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    pass
        if float(settings.get("below_vdd", -1)) >= 0:
            key = "vdd"
        else:
            key = float(settings["common"])
        results[key] = figures if figures else {"error": match.group(4).strip()}
    return results


def common_mode_range(offsets, limit=LIMIT_UV, start=0.3):
    """Lowest and highest common mode reached from start through points that all hold the limit.

    offsets maps each common mode in volts to its offset magnitude in uV, or to None where the run
    gave no figure. Returns (low, high), or None when the start point itself fails.
    """
    if not offsets:
        raise ValueError("no common-mode points")
    ordered = sorted(offsets)
    if start not in offsets:
        raise ValueError(f"the start point {start} V was not run")

    def holds(common):
        value = offsets[common]
        return value is not None and abs(value) <= limit

    if not holds(start):
        return None
    index = ordered.index(start)
    low = high = index
    while low > 0 and holds(ordered[low - 1]):
        low -= 1
    while high < len(ordered) - 1 and holds(ordered[high + 1]):
        high += 1
    return ordered[low], ordered[high]


def run(bench, corner, settings, out):
    """Run one bench at one corner over several settings and return what it printed."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)]
    if bench == "offset":
        command += ["--samples", "0"]
    for name, value in settings.items():
        command += ["--at", f"{name}={value}"]
    result = subprocess.run(command, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "printed.txt").write_text(result.stdout + result.stderr)
    return result.stdout + result.stderr


def plot(table, output):
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner, rows in table.items():
        vdd = SUPPLY[corner]
        xs = [vdd if common == "vdd" else common for common in rows]
        offsets = [rows[common].get("offset_signed_uv") for common in rows]
        ugfs = [rows[common].get("ugf_khz") for common in rows]
        top.plot(xs, [value if value is not None else float("nan") for value in offsets], "o-", label=corner)
        bottom.plot(xs, [value if value is not None else float("nan") for value in ugfs], "o-", label=corner)
    bottom.axhline(150, color="grey", linestyle="--", linewidth=0.8)
    top.set_ylabel(f"input offset (uV)\nlimit {LIMIT_UV:g}")
    bottom.set_ylabel("unity-gain frequency (kHz)")
    bottom.set_xlabel("input common mode (V)")
    top.set_title("Offset, gain 100, chopping", fontsize=10)
    bottom.set_title("UGF into 20 pF, choppers held, limit 150 kHz dashed", fontsize=10)
    top.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the offset and loop benches over the input common mode.")
    parser.add_argument("--corner", action="append", choices=sorted(SUPPLY))
    parser.add_argument("--out", type=Path, default=Path("build/common_mode"))
    parser.add_argument("--record", type=Path, default=Path("doc/common_mode.md"))
    parser.add_argument("--plot", type=Path, default=Path("doc/common_mode.png"))
    parser.add_argument("--reuse", action="store_true", help="tabulate earlier runs without simulating")
    arguments = parser.parse_args(argv)
    corners = arguments.corner or list(SUPPLY)

    # Run both benches at every point, each setting given so that no row adds its own
    table = {}
    for corner in corners:
        vdd = SUPPLY[corner]
        commons = ",".join(str(common) for common in points(vdd))
        sweeps = (
            ("offset", "low", bench_settings.settings("offset", common=commons)),
            ("offset", "top", bench_settings.settings("offset", below_vdd=0)),
            ("loop", "low", bench_settings.settings("loop", phase=1, vdd=vdd, common=commons)),
            ("loop", "top", bench_settings.settings("loop", phase=1, vdd=vdd, below_vdd=0)),
        )
        rows = {}
        for bench, part, settings in sweeps:
            out = arguments.out / corner / f"{bench}_{part}"
            if arguments.reuse:
                text = (out / "printed.txt").read_text()
            else:
                print(f"common mode: {bench} at {corner}, {part}", flush=True)
                text = run(bench, corner, settings, out)
            for common, figures in parse(text, bench).items():
                rows.setdefault(common, {}).update(figures)
        table[corner] = dict(sorted(rows.items(), key=lambda item: SUPPLY[corner] if item[0] == "vdd" else item[0]))

    # Write the record
    lines = [
        "# Input common-mode range",
        "",
        "Generated by `python3 corners/common_mode.py` (`make common-mode`) from the offset bench",
        f"(gain 100, chopping, nominal devices) and the loop bench (choppers held in phase 1) of `{CONFIG}`,",
        "with chop_core extracted from its layout and every other block simulated from its schematic.",
        "Do not edit by hand.",
        "",
        f"The range is the span of common modes, reached from 0.3 V through points {STEP} V apart and",
        f"the corner's own vdd, over which every offset holds {LIMIT_UV:g} uV.",
        "",
        "| corner | vdd (V) | lowest (V) | highest (V) | worst offset in range (uV) | lowest UGF (kHz) |",
        "|---|---|---|---|---|---|",
    ]
    failed = 0
    for corner, rows in table.items():
        vdd = SUPPLY[corner]
        offsets = {
            (vdd if common == "vdd" else common): rows[common].get("offset_uv") for common in rows
        }
        span = common_mode_range(offsets) if 0.3 in offsets else None
        ugfs = [figures["ugf_khz"] for figures in rows.values() if "ugf_khz" in figures]
        if span is None:
            failed += 1
            lines.append(f"| {corner} | {vdd} | error | error | | |")
            continue
        inside = [value for common, value in offsets.items() if span[0] <= common <= span[1]]
        lowest_ugf = f"{min(ugfs):.0f}" if len(ugfs) == len(rows) else "error"
        lines.append(
            f"| {corner} | {vdd} | {span[0]:.2f} | {span[1]:.2f} | {max(inside):.2f} | {lowest_ugf} |"
        )
    lines += ["", "Each point:", ""]
    for corner, rows in table.items():
        lines += [f"## {corner}", "", "| common mode (V) | offset (uV) | input bias current (pA) | ripple (mVpp) | UGF (kHz) | phase margin (deg) |", "|---|---|---|---|---|---|"]
        for common, figures in rows.items():
            label = f"{SUPPLY[corner]} (vdd)" if common == "vdd" else f"{common:.2f}"
            if "error" in figures and len(figures) == 1:
                lines.append(f"| {label} | {figures['error']} | | | | |")
                continue
            cells = [figures.get(name) for name in ("offset_signed_uv", "ibias_pa", "ripple_mvpp", "ugf_khz", "pm_deg")]
            lines.append(f"| {label} | " + " | ".join("error" if value is None else f"{value:.3g}" for value in cells) + " |")
        lines.append("")
    arguments.record.write_text("\n".join(lines))
    plot(table, arguments.plot)
    print(f"common mode: record in {arguments.record}, plot in {arguments.plot}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
