"""Characterization runs for the datasheet."""

import argparse
import datetime
import os
import re
import statistics
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "corners/characterize.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
SEED_CORNER = "tt"
SEEDS = 10
FIGURES = (
    ("supply", "iq_ua", "supply current (uA)", "gain 100, chopping, mean over four whole chop periods"),
    ("swing", "out_low_v", "lowest output (V)", "gain 10, incremental gain within 1 % of its mid-supply value, choppers held, slow ramps"),
    ("swing", "out_high_v", "highest output (V)", "as above"),
    ("cmrange", "cm_low_v", "lowest input common mode (V)", "gain 100, offset within 100 uV of its value at 0.3 V and open-loop gain above 100 dB, choppers held, slow ramps"),
    ("cmrange", "cm_high_v", "highest input common mode (V)", "as above"),
    ("rejection", "psrr_dc_db", "PSRR at DC (dB)", "gain 100, chopping, 50 mV supply step"),
    ("rejection", "psrr_1k_db", "PSRR at 1 kHz (dB)", "50 mV supply sine, output over the nominal gain"),
    ("rejection", "cmrr_dc_db", "CMRR at DC (dB)", "50 mV common-mode step"),
    ("rejection", "cmrr_1k_db", "CMRR at 1 kHz (dB)", "50 mV common-mode sine, output over the nominal gain"),
    ("powerup", "powerup_us", "power-up time (us)", "gain 10, 10 us supply and clock ramp, to 0.1 % of the final output"),
    ("overload", "overload_us", "recovery from the top rail (us)", "gain 10, 200 us overload, to 0.1 % of the final output"),
    ("overload", "overload_low_us", "recovery from the bottom rail (us)", "as above"),
    ("clockstop", "clockstop_offset_uv", "offset with the clocks stopped (uV)", "gain 100, phase 1 held, nominal devices"),
)
BENCHES = tuple(dict.fromkeys(bench for bench, *_ in FIGURES))
LONGEST_FIRST = ("rejection", "overload", "powerup", "cmrange", "supply", "swing", "clockstop")
SEED_CONFIG = """\
include = "{config}"

[[spec]]
name = "clockstop_offset"
figure = "clockstop.clockstop_offset_uv"
stretch = true
samples = {samples}
corners = ["{corner}"]
reason = "seeded spread of the offset with the clocks stopped, at the typical corner only"
"""
DATASHEET_BEGIN = "<!-- characterization table: written by corners/characterize.py; do not edit -->"
DATASHEET_END = "<!-- end of characterization table -->"
ERROR = re.compile(r"^error:.*$", re.MULTILINE)
SAMPLE = re.compile(r"_sample_(\d+)$")


def simulate(command, out, reuse):
    """Run signoff sim, or read an earlier run; return the exit code, CPU seconds and output."""
    printed = out / "printed.txt"
    if reuse:
        head, _, text = printed.read_text().partition("\n")
        code, seconds = head.split()
        return int(code), float(seconds), text
    out.mkdir(parents=True, exist_ok=True)

    # Wait on the child directly to count the CPU time of signoff and its ngspice runs
    with tempfile.TemporaryFile("w+") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = code = os.waitstatus_to_exitcode(status)
        log.seek(0)
        text = log.read()
    seconds = usage.ru_utime + usage.ru_stime
    printed.write_text(f"{code} {seconds:.1f}\n{text}")
    return code, seconds, text


def read_figures(folder, names):
    """Figures and error lines that a run's deck and post wrote."""
    text = ""
    for log in ("run.log", "post.log"):
        if (folder / log).exists():
            text += (folder / log).read_text()
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if found:
            figures[name] = float(found[-1])
    return figures, ERROR.findall(text)


def run_bench(bench, corner, out, reuse):
    folder = out / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder), "-j", "1"]
    code, seconds, text = simulate(command, folder, reuse)
    names = [name for owner, name, *_ in FIGURES if owner == bench]
    figures, errors = read_figures(folder / "spec" / bench / corner, names)
    if code != 0 and not errors:
        errors = [line for line in text.splitlines() if "error" in line.lower()][:1] or [f"exit code {code}"]
    return code, seconds, figures, errors


def run_seeds(out, reuse):
    folder = out / "clockstop_seeds"
    config = out / "clockstop_seeds.toml"
    if not reuse:
        config.parent.mkdir(parents=True, exist_ok=True)
        config.write_text(SEED_CONFIG.format(config=CONFIG, samples=SEEDS, corner=SEED_CORNER))
    command = ["signoff", "sim", str(config), "clockstop", "--corner", SEED_CORNER,
               "--samples", str(SEEDS), "--out", str(folder), "-j", "1"]
    code, seconds, _ = simulate(command, folder, reuse)
    values = {}
    for run in sorted((folder / "spec" / "clockstop").glob(f"{SEED_CORNER}_sample_*")):
        figures, _ = read_figures(run, ["clockstop_offset_uv"])
        if figures:
            values[int(SAMPLE.search(run.name).group(1))] = figures["clockstop_offset_uv"]
    return code, seconds, values


def cell(value):
    if value is None:
        return "error"
    return f"{value:.4g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the characterization benches at the CI corners.")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", type=Path, default=Path("build/characterize"))
    parser.add_argument("--record", type=Path, default=Path("doc/characterization.md"))
    parser.add_argument("--reuse", action="store_true", help="tabulate earlier runs without simulating")
    parser.add_argument("--datasheet", type=Path, default=Path("doc/datasheet.md"))
    arguments = parser.parse_args(argv)

    # Run every bench at every corner, and the seeded offset runs
    jobs = [(bench, corner) for bench in LONGEST_FIRST for corner in CORNERS] + [("clockstop", "seeds")]

    def one(job):
        bench, corner = job
        print(f"characterize: {bench} at {corner}", flush=True)
        if corner == "seeds":
            result = run_seeds(arguments.out, arguments.reuse)
        else:
            result = run_bench(bench, corner, arguments.out, arguments.reuse)
        print(f"characterize: {bench} at {corner} done, {result[1]:.0f} s of CPU", flush=True)
        return job, result

    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = dict(pool.map(one, jobs))

    # Tabulate the figures
    failed = []
    lines = [
        "# Characterization",
        "",
        f"Written by `python3 corners/characterize.py` from its `signoff sim {CONFIG}` runs on",
        f"{datetime.date.today().isoformat()}. Netlist view: transistors, chop_core extracted, every other",
        "block from its schematic. Do not edit by hand.",
        "",
        "These figures are printed for the datasheet and no row of the specification judges them.",
        "Every bench drives the inputs from 10 kohm at 0.3 V common mode, loads the output with",
        "20 pF and the feedback network of kit resistors, and centres it at vdd/2.",
        "",
        "The swing and common-mode benches hold the choppers in phase 1 and ramp their input slowly",
        "in place of a DC sweep, whose points needed source stepping and at slow_cold fell back on",
        "transient operating points. The common-mode range ends where the offset moves 100 uV or where",
        "the open-loop gain falls below 100 dB, at which the gain-100 error reaches the specification's",
        "0.1 %, whichever comes first. The ramps run from 0.2 V below vss to 0.2 V above vdd, and an",
        "edge that lies beyond either end is reported as an error that names the end of the ramp.",
        "",
        "The rejection bench runs one chopped transient at gain 100. The DC figures compare 10-period",
        "means taken 1 ms after each 50 mV step, and the 1 kHz figures lock in on the last whole cycle",
        "of a 50 mV sine and refer the output to the input by the nominal gain of 100. The run's log",
        "gives the drift of its DC windows, so a DC figure whose input-referred shift is no larger than",
        "that drift is at the bench's resolution. The clocks keep their nominal level while the supply",
        "moves. Power-up and overload recovery are timed to the point after which the chop-period",
        "average of the output stays within 0.1 % of its final value.",
        "",
        "| figure | condition | " + " | ".join(CORNERS) + " |",
        "|---|---|" + "---|" * len(CORNERS),
    ]
    for bench, name, label, condition in FIGURES:
        values = []
        for corner in CORNERS:
            _, _, figures, errors = results[(bench, corner)]
            value = figures.get(name)
            if value is None:
                reasons = [error for error in errors if name in error] or errors or [f"no {name}"]
                entry = f"{bench} at {corner}: {'; '.join(reasons)}"
                if entry not in failed:
                    failed.append(entry)
            values.append(cell(value))
        lines.append(f"| {label} | {condition} | " + " | ".join(values) + " |")

    # Summarize the seeds
    code, seed_seconds, seeds = results[("clockstop", "seeds")]
    lines += ["", "## Offset with the clocks stopped over mismatch seeds", ""]
    if len(seeds) == SEEDS:
        offsets = list(seeds.values())
        lines += [
            f"Over seeds 1 to {SEEDS} at {SEED_CORNER}, with the kit's device mismatch switched on, the offset",
            f"with the clocks stopped has a mean of {statistics.mean(offsets):.4g} uV and a sigma of",
            f"{statistics.stdev(offsets):.4g} uV, and the largest reads {max(offsets, key=abs):.4g} uV. You can compare",
            "it with the chopped offset in the datasheet to see what chopping removes.",
            "",
            "| seed | " + " | ".join(str(seed) for seed in sorted(seeds)) + " |",
            "|---|" + "---|" * len(seeds),
            "| offset (uV) | " + " | ".join(cell(seeds[seed]) for seed in sorted(seeds)) + " |",
        ]
    else:
        failed.append(f"clockstop seeds: {len(seeds)} of {SEEDS} seeds gave a figure (exit code {code})")
        lines.append(f"Only {len(seeds)} of {SEEDS} seeds gave a figure.")

    # Record the cost of each run
    lines += [
        "",
        "## Simulation cost",
        "",
        "CPU seconds of each run, one ngspice thread each.",
        "",
        "| bench | " + " | ".join(CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]
    for bench in BENCHES:
        lines.append(f"| {bench} | " + " | ".join(f"{results[(bench, corner)][1]:.0f}" for corner in CORNERS) + " |")
    lines.append(f"| clockstop, {SEEDS} seeds | {seed_seconds:.0f} | | |")

    if failed:
        lines += ["", "## Failed runs", ""] + [f"- {entry}" for entry in failed]
    arguments.record.write_text("\n".join(lines) + "\n")

    # Copy the figure table into the datasheet between its markers
    table = lines[lines.index("| figure | condition | " + " | ".join(CORNERS) + " |"):]
    table = table[:table.index("")]
    datasheet = arguments.datasheet.read_text()
    if DATASHEET_BEGIN not in datasheet or DATASHEET_END not in datasheet:
        print(f"characterize: {arguments.datasheet} has no characterization markers", flush=True)
        return 1
    head, rest = datasheet.split(DATASHEET_BEGIN, 1)
    _, tail = rest.split(DATASHEET_END, 1)
    note = (f"Transistors, chop_core extracted, from `make characterize` of "
            f"{datetime.date.today().isoformat()} (doc/characterization.md).")
    arguments.datasheet.write_text(
        head + DATASHEET_BEGIN + "\n\n" + note + "\n\n" + "\n".join(table) + "\n\n" + DATASHEET_END + tail)
    print(f"characterize: table copied into {arguments.datasheet}", flush=True)
    for entry in failed:
        print(f"characterize: failed: {entry}", flush=True)
    print(f"characterize: {len(jobs)} runs, {len(failed)} failures; record in {arguments.record}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
