"""Datasheet plots from a sign-off run's waveforms."""

import argparse
import sys
from pathlib import Path

import numpy as np

from .measure import CHOP_PERIOD, moving_period_average
from .waveform import read_waveform

RUN = "build/signoff/crisp_chop/spec"


def _open_loop(run, output):
    import matplotlib.pyplot as plt

    found = sorted((run / "loop").glob("tt_phase_1*/loop.txt"))
    if not found:
        raise FileNotFoundError(f"{run}/loop: no tt phase 1 run with loop.txt")
    data = np.loadtxt(found[0], skiprows=1)
    frequency, gain, phase = data[:, 0], data[:, 1], data[:, 2]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.semilogx(frequency, gain)
    top.set_ylabel("gain (dB)")
    top.axhline(0, color="grey", linewidth=0.5)
    bottom.semilogx(frequency, phase)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title("Open loop into 20 pF, tt, choppers held in phase 1 (chop_core extracted)")
    for axis in (top, bottom):
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output / "open_loop.png", dpi=80)
    plt.close(figure)


def _settling(run, output):
    import matplotlib.pyplot as plt

    # The model bench keeps both steps of one corner in its run folder
    folder = run / "model" / "tt"
    columns = ("time", "clock", "vin", "out")
    transistors = read_waveform(folder / "settle.txt", columns)
    model = read_waveform(folder / "model_settle.txt", columns)
    final = np.mean(transistors["out"][transistors.time > transistors.time[-1] - 4 * CHOP_PERIOD])

    figure, (whole, tail) = plt.subplots(2, 1, figsize=(6, 5))
    whole.plot(transistors.time * 1e6, transistors["out"], linewidth=0.4, color="lightgrey",
               label="out, transistors")
    for wave, label in ((transistors, "transistors (chop_core extracted)"), (model, "model")):
        at, average = moving_period_average(wave.time, wave["out"], CHOP_PERIOD)
        whole.plot(at * 1e6, average, label=f"chop-period average, {label}")
        tail.plot(at * 1e6, (average - final) / 0.5 * 100, label=label)
    whole.set_ylabel("out (V)")
    whole.set_title("50 mV rising step in gain 10, tt, chopping")
    whole.legend(loc="lower right", fontsize=7)
    tail.axhspan(-0.1, 0.1, color="lightgreen", alpha=0.4, label="0.1 % band")
    tail.set_ylim(-1, 1)
    tail.set_xlabel("time (us)")
    tail.set_ylabel("error of the average (% of step)")
    tail.legend(loc="upper right", fontsize=7)
    for axis in (whole, tail):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output / "settling.png", dpi=80)
    plt.close(figure)


def _noise(run, output):
    import matplotlib.pyplot as plt

    from .noise import CHOPPED_PATH, _in_path, read_summary

    summary = read_summary(run / "noise" / "tt" / "noise.txt")
    chopped = {name: value for name, value in summary.devices.items() if _in_path(name, CHOPPED_PATH)}
    shares = sorted(chopped.items(), key=lambda item: item[1], reverse=True)[:12]
    # Label each device by its drain and gate nets and size, because extraction renumbers them
    cells = {}
    for line in (run / "noise" / "tt" / "cells.spice").read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[0].lower().startswith("x") and "fet" in words[5]:
            sizes = dict(word.split("=") for word in words[6:] if "=" in word)
            cells[words[0].lower()] = f"{words[1]}/{words[2]} {sizes.get('w', '?')}/{sizes.get('l', '?')}"
    names = []
    for name, _ in shares:
        device = name.split("xdut.")[-1].split(".msky130")[0]
        local = device.split(".")[-1].lower()
        label = cells.get(local) if device.startswith("xcore.") else None
        names.append(f"{device} ({label})" if label else device)
    values = [value / summary.gain * 1e9 for _, value in shares]
    figure, axis = plt.subplots(figsize=(6, 4))
    axis.barh(names[::-1], values[::-1])
    axis.set_xlabel("input-referred density at 20 kHz (nV/rtHz)")
    axis.set_title("Chopped path's noise sources, tt, 20 kHz (estimate)", fontsize=9)
    axis.tick_params(axis="y", labelsize=6)
    axis.grid(True, axis="x", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output / "noise.png", dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crisp_chop.plots", description=__doc__)
    parser.add_argument("--run", type=Path, default=Path(RUN), help="spec folder of a sign-off run")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for the PNG files")
    arguments = parser.parse_args(argv)

    # Draw each plot from the run's own waveform files
    for name, draw in (("open_loop", _open_loop), ("settling", _settling), ("noise", _noise)):
        print(f"plots: {name}", file=sys.stderr, flush=True)
        draw(arguments.run, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
