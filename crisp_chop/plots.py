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

    wave = read_waveform(run / "settle" / "tt" / "settle.txt", ("time", "clock", "vin", "out"))
    at, average = moving_period_average(wave.time, wave["out"], CHOP_PERIOD)
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.plot(wave.time * 1e6, wave["out"], linewidth=0.4, color="lightgrey", label="out")
    axis.plot(at * 1e6, average, label="chop-period average")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("out (V)")
    axis.set_title("50 mV step in gain 10, tt, chopping (chop_core extracted)")
    axis.legend(loc="lower right")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output / "settling.png", dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crisp_chop.plots", description=__doc__)
    parser.add_argument("--run", type=Path, default=Path(RUN), help="spec folder of a sign-off run")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for the PNG files")
    arguments = parser.parse_args(argv)

    # Draw each plot from the run's own waveform files
    for name, draw in (("open_loop", _open_loop), ("settling", _settling)):
        print(f"plots: {name}", file=sys.stderr, flush=True)
        draw(arguments.run, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
