"""One-second output spectrum from the model."""

import argparse
import datetime
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import CHOP_PERIOD, MeasurementError, chop_edges
from .waveform import WaveformError, read_waveform

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/crisp_chop.toml"
GAIN = 100
TONE = 100e-6
TONE_HZ = 31.0
SEED = 1
FLOOR_BAND = (100.0, 300.0)
HARMONICS = 5


class SpectrumError(ValueError):
    """A record does not support the spectrum."""


@dataclass(frozen=True)
class Spectrum:
    frequency: np.ndarray
    amplitude: np.ndarray
    density: np.ndarray
    resolution: float


def spectrum(time, values):
    """Hann-windowed amplitude (V peak) and density (V/rtHz) of a uniformly sampled record."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 16:
        raise SpectrumError("a record needs at least 16 samples of time and value")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("the record holds a value that is not finite")
    steps = np.diff(time)
    step = np.median(steps)
    if not step > 0 or np.max(np.abs(steps / step - 1)) > 1e-3:
        raise SpectrumError("the record is not sampled uniformly")

    window = np.hanning(time.size)
    transform = np.fft.rfft((values - values.mean()) * window)
    frequency = np.fft.rfftfreq(time.size, step)
    amplitude = 2 * np.abs(transform) / window.sum()
    density = np.sqrt(2 * np.abs(transform) ** 2 * step / np.sum(window ** 2))
    return Spectrum(frequency, amplitude, density, 1 / (time.size * step))


def tone(result, frequency):
    """Peak amplitude of a tone, the largest bin within two bins of its frequency."""
    if not result.frequency[1] <= frequency <= result.frequency[-3]:
        raise SpectrumError(f"{frequency:g} Hz lies outside the spectrum")
    index = int(round(frequency / result.resolution))
    return float(result.amplitude[index - 2:index + 3].max())


def floor(result, band):
    """Root-mean-square density over a band that holds no tone."""
    inside = (result.frequency >= band[0]) & (result.frequency <= band[1])
    if np.count_nonzero(inside) < 10:
        raise SpectrumError(f"fewer than 10 bins from {band[0]:g} to {band[1]:g} Hz")
    return float(np.sqrt(np.mean(result.density[inside] ** 2)))


def lock_in(time, values, frequency, start, stop):
    """Peak amplitude of one frequency over whole cycles from start to stop."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    cycles = int(np.floor((stop - start) * frequency + 1e-9))
    if cycles < 1:
        raise SpectrumError("the window holds no whole cycle")
    if start < time[0] or start + cycles / frequency > time[-1] * (1 + 1e-12):
        raise SpectrumError("the window lies outside the record")

    # Integrate on a fine uniform grid over whole cycles
    grid = np.linspace(start, start + cycles / frequency, 64 * cycles + 1)
    trace = np.interp(grid, time, values)
    phase = 2 * np.pi * frequency * grid
    in_phase = np.trapezoid(trace * np.cos(phase), grid)
    quadrature = np.trapezoid(trace * np.sin(phase), grid)
    span = grid[-1] - grid[0]
    return float(2 * np.hypot(in_phase, quadrature) / span)


def _run_transistors(folder, corner, sample, reuse, report):
    """The offset bench at one mismatch sample, whose header the block runs then share."""
    runs = folder / "offset"
    run = runs / "spec" / "offset" / f"{corner}_sample_{sample}"
    if not reuse:
        # signoff draws at least two samples
        command = ["signoff", "sim", CONFIG, "offset", "--corner", corner,
                   "--samples", str(max(sample, 2)), "--out", str(runs), "-j", "3"]
        report(f"spectrum: {' '.join(command)}")
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (folder / "offset.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise SpectrumError(f"the offset run failed; see {folder / 'offset.log'}")
    for name in ("run.sp", "cells.spice", "offset.txt"):
        if not (run / name).is_file():
            raise SpectrumError(f"{run / name}: missing")
    return run


def _printed(run, name):
    found = None
    for path in (run / "run.log", run / "post.log"):
        if path.is_file():
            for line in path.read_text().splitlines():
                match = re.match(rf"^\s*{name}\s*=\s*(\S+)\s*$", line)
                if match:
                    found = float(match.group(1))
    if found is None:
        raise SpectrumError(f"{run}: no {name} printed")
    return found


def _header(run, folder):
    lines = []
    for line in (run / "run.sp").read_text().splitlines():
        if line.strip().lower() == ".include cells.spice":
            break
        lines.append(line)
    else:
        raise SpectrumError(f"{run / 'run.sp'}: no .include cells.spice line")
    header = folder / "header.spice"
    header.write_text("\n".join(lines[1:]) + "\n")
    return header


def _plot(result, figures, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    shown = result.frequency > 0
    axis.loglog(result.frequency[shown], result.amplitude[shown] / GAIN, linewidth=0.4)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred amplitude (V peak)")
    axis.set_title(f"Model output / {GAIN}, tt, 1 s, seed {figures['seed']} "
                   f"({figures['tone_uv']:.0f} uV tone at {TONE_HZ:g} Hz)", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_xlim(1, result.frequency[-1])
    for harmonic in range(1, HARMONICS + 1, 2):
        axis.annotate(f"{harmonic}f", (harmonic / CHOP_PERIOD, tone(result, harmonic / CHOP_PERIOD) / GAIN),
                      fontsize=7, xytext=(3, 3), textcoords="offset points")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def _record(path, figures, command):
    today = datetime.date.today().isoformat()
    lines = [
        "# One-second output spectrum",
        "",
        f"Written by `crisp_chop/spectrum.py` on {today} (`{command}`); do not edit.",
        "",
        f"The model ran at tt in gain {GAIN} for 1 s with a {TONE * 1e6:g} uV tone at {TONE_HZ:g} Hz, "
        f"its noise seed {SEED}, and its parameters taken from the block runs at mismatch sample "
        f"{figures['sample']} with chop_core extracted. The transistor figures come from the "
        f"offset bench at the same sample (2 ms, gain 100, chop_core extracted).",
        "",
        "| figure | model | transistors | unit |",
        "|---|---|---|---|",
        f"| input offset | {figures['model_offset_uv']:.3g} | {figures['transistor_offset_uv']:.3g} | uV |",
        f"| ripple at 20 kHz, output peak | {figures['model_ripple_mv']:.4g} | "
        f"{figures['transistor_ripple_mv']:.4g} | mV |",
        f"| ripple, output peak to peak | | {figures['transistor_ripple_mvpp']:.4g} | mV |",
        f"| tone at {TONE_HZ:g} Hz, referred to the input | {figures['tone_uv']:.4g} | | uV |",
        f"| noise floor {FLOOR_BAND[0]:g} to {FLOOR_BAND[1]:g} Hz, referred to the input | "
        f"{figures['floor_nv']:.4g} | | nV/rtHz |",
        "",
        "Harmonics of the chop frequency at the output, model:",
        "",
        "| harmonic | frequency (kHz) | amplitude (mV peak) |",
        "|---|---|---|",
    ]
    for harmonic in range(1, HARMONICS + 1):
        lines.append(f"| {harmonic} | {harmonic * 20:g} | {figures[f'harmonic_{harmonic}_mv']:.4g} |")
    lines += [
        "",
        "The model's noise sources are white and sized from .noise with the choppers static, "
        "so the floor is an estimate. The transistors are silent in a transient, so the "
        "transistor column has no noise figure. The kit draws a sample's mismatch over every "
        "device that a deck holds, so the block decks' draw at this sample, which gives the "
        "model its gm-stage offset and so its ripple, need not equal the offset bench's draw.",
        "",
    ]
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crisp_chop.spectrum", description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--sample", type=int, default=1, help="mismatch sample of the block runs")
    parser.add_argument("--seconds", type=float, default=1.0)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "spectrum")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in --folder")
    arguments = parser.parse_args(argv)
    from . import extract, model

    folder = arguments.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    def report(message):
        print(message, file=sys.stderr, flush=True)

    try:
        # Run the transistors at one mismatch sample
        run = _run_transistors(folder, arguments.corner, arguments.sample, arguments.reuse, report)
        wave = read_waveform(run / "offset.txt", ("time", "clock", "vid", "out"))
        edges = chop_edges(wave.time, wave["clock"])
        transistor_ripple = lock_in(wave.time, wave["out"], 1 / CHOP_PERIOD, edges[-5], edges[-1])

        # Derive the model's parameters from the blocks at the same sample
        blocks = folder / "blocks"
        parameter_file = folder / "model_parameters.txt"
        if arguments.reuse and parameter_file.is_file():
            parameters = extract.Parameters.read(parameter_file)
        else:
            environment = dict(os.environ)
            header_text = (run / "run.sp").read_text()
            environment["SIGNOFF_VDD"] = re.search(r"^\.param vdd=(\S+)", header_text, re.M).group(1)
            environment["SIGNOFF_TEMP"] = re.search(r"^\.temp (\S+)", header_text, re.M).group(1)
            environment["SIGNOFF_CORNER"] = arguments.corner
            parameters = extract.extract_all(_header(run, folder), run / "cells.spice", blocks, environment)
            parameters.write(parameter_file)

        # Render the record
        record = folder / "model_record.txt"
        if not (arguments.reuse and record.is_file()):
            text = model.overrides(parameters, GAIN, noise=True, seed=SEED, network=parameters.network)
            model.run(model.RECORD_BENCH, folder, text, {
                "VDD": parameters.vdd, "TONE": TONE, "TONE_HZ": TONE_HZ,
                "STOP_NS": arguments.seconds * 1e9, "WAVEFORM": '"model_record.txt"',
            }, report)
        data = read_waveform(record, ("time", "out"))
        result = spectrum(data.time, data["out"])
    except (extract.ExtractError, model.ModelError, SpectrumError,
            MeasurementError, WaveformError) as error:
        print(f"crisp_chop.spectrum: {error}", file=sys.stderr)
        return 1

    figures = {
        "sample": arguments.sample,
        "seed": SEED,
        "model_offset_uv": (data["out"].mean() - parameters.vdd / 2) / GAIN * 1e6,
        "transistor_offset_uv": _printed(run, "offset_signed_uv"),
        "model_ripple_mv": tone(result, 1 / CHOP_PERIOD) * 1e3,
        "transistor_ripple_mv": transistor_ripple * 1e3,
        "transistor_ripple_mvpp": _printed(run, "ripple_mvpp"),
        "tone_uv": tone(result, TONE_HZ) / GAIN * 1e6,
        "floor_nv": floor(result, FLOOR_BAND) / GAIN * 1e9,
    }
    for harmonic in range(1, HARMONICS + 1):
        figures[f"harmonic_{harmonic}_mv"] = tone(result, harmonic / CHOP_PERIOD) * 1e3

    _plot(result, figures, arguments.doc / "spectrum.png")
    command = "make spectrum" + (" (reused runs)" if arguments.reuse else "")
    _record(arguments.doc / "spectrum.md", figures, command)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
