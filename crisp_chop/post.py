"""Bench figures from waveform files."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .measure import (
    CHOP_PERIOD,
    MeasurementError,
    chop_edges,
    gain_error,
    offset,
    ripple,
    settling,
)
from .noise import NoiseError, chopped_path_noise, read_summary
from .waveform import WaveformError, check_stop, read_waveform

COLUMNS = {
    "offset": ("clock", "vid", "out"),
    "settle": ("clock", "vin", "out"),
    "gain100": ("clock", "vin", "out"),
}
DEFAULT_GAIN = {"settle": 10.0, "gain100": 100.0}
DEFAULT_PERIODS = {"offset": 4, "gain100": 4}
MIN_PERIODS = {"offset": 2, "gain100": 1}
STOP_TOLERANCE = 0.01


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def _us(seconds):
    return f"{seconds * 1e6:.3f} us"


def _parse(argv):
    parser = _Parser(
        prog="crisp_chop.post",
        description="Print a bench's figures from the waveform that its deck wrote.",
    )
    parser.add_argument("bench", choices=sorted(COLUMNS) + ["noise"])
    parser.add_argument("--period", type=float, default=CHOP_PERIOD,
                        help="nominal chop period in seconds (default 50e-6)")
    parser.add_argument("--gain", type=float,
                        help="nominal closed-loop gain (settle 10, gain100 100)")
    parser.add_argument("--stop", type=float,
                        help="intended stop time of the transient in seconds")
    parser.add_argument("--periods", type=int,
                        help="whole chop periods to average (offset and gain100, default 4)")
    parser.add_argument("--temp", type=float,
                        help="noise: temperature in C (default $SIGNOFF_TEMP)")
    parser.add_argument("--file", type=Path,
                        help="waveform file (default $SIGNOFF_DIR/BENCH.txt)")
    arguments = parser.parse_args(argv)
    bench = arguments.bench

    # Fill and check the bench's own options
    if not arguments.period > 0:
        parser.error("--period must be positive")
    if arguments.stop is not None and not arguments.stop > 0:
        parser.error("--stop must be positive")
    if bench in DEFAULT_GAIN:
        arguments.gain = DEFAULT_GAIN[bench] if arguments.gain is None else arguments.gain
        if not arguments.gain > 0:
            parser.error("--gain must be positive")
    elif arguments.gain is not None:
        parser.error(f"--gain does not apply to {bench}")
    if bench in DEFAULT_PERIODS:
        if arguments.periods is None:
            arguments.periods = DEFAULT_PERIODS[bench]
        if arguments.periods < MIN_PERIODS[bench]:
            parser.error(f"--periods must be at least {MIN_PERIODS[bench]} for {bench}")
    elif arguments.periods is not None:
        parser.error(f"--periods does not apply to {bench}")
    if bench == "noise":
        if arguments.temp is None:
            temp = os.environ.get("SIGNOFF_TEMP")
            if temp is None:
                parser.error("noise needs --temp or $SIGNOFF_TEMP")
            try:
                arguments.temp = float(temp)
            except ValueError:
                parser.error(f"$SIGNOFF_TEMP is not a number: {temp!r}")
    elif arguments.temp is not None:
        parser.error(f"--temp does not apply to {bench}")
    if bench == "noise" and arguments.stop is not None:
        parser.error("--stop does not apply to noise")
    if arguments.file is None:
        arguments.file = Path(os.environ.get("SIGNOFF_DIR") or ".") / f"{bench}.txt"
    return arguments


def _offset(wave, arguments, report):
    time, clock = wave.time, wave["clock"]
    result = offset(time, clock, wave["vid"], arguments.period, arguments.periods)
    report(
        f"averaging {result.periods} periods from {_us(result.start)} to {_us(result.stop)}"
    )
    peak_to_peak = ripple(time, clock, wave["out"], arguments.period, arguments.periods)
    return [
        ("offset_uv", abs(result.mean) * 1e6),
        ("offset_signed_uv", result.mean * 1e6),
        ("offset_drift_uv", result.drift * 1e6),
        ("ripple_mvpp", peak_to_peak * 1e3),
    ]


def _report_step(step, report):
    report(
        f"step at {_us(step.time)}: vin {step.input_step * 1e3:+.6g} mV, "
        f"out {step.output_step * 1e3:+.6g} mV"
    )
    report(
        f"levels from {_us(step.before[0])} to {_us(step.before[1])} "
        f"and from {_us(step.after[0])} to {_us(step.after[1])}"
    )


def _settle(wave, arguments, report):
    result = settling(wave.time, wave["clock"], wave["vin"], wave["out"], arguments.period)
    _report_step(result.step, report)
    if result.exit_time is None:
        report("average stays in the band from the step on")
    else:
        report(
            f"average last leaves the {result.band * 1e3:.4g} mV band at "
            f"{_us(result.exit_time)}"
        )
    error = result.step.gain_error(arguments.gain)
    return [
        ("settle_us", result.time * 1e6),
        ("gain_error_pct", abs(error) * 100),
        ("gain_error_signed_pct", error * 100),
    ]


def _gain100(wave, arguments, report):
    result = gain_error(
        wave.time, wave["clock"], wave["vin"], wave["out"],
        arguments.gain, arguments.period, arguments.periods,
    )
    _report_step(result.step, report)
    return [
        ("gain_error_pct", abs(result.error) * 100),
        ("gain_error_signed_pct", result.error * 100),
    ]


MEASUREMENTS = {"offset": _offset, "settle": _settle, "gain100": _gain100}


def _noise(arguments, report):
    summary = read_summary(arguments.file)
    report(
        f"{len(summary.devices)} devices at {summary.frequency / 1e3:.6g} kHz, "
        f"gain {summary.gain:.6g} from the input"
    )
    estimate = chopped_path_noise(summary, arguments.temp)
    report(
        f"chopped path carries {estimate.share * 100:.3g} % of the output noise power, "
        f"{estimate.added_ohm / 1e3:.6g} kohm of degeneration added at {arguments.temp:g} C"
    )
    return [
        ("input_nv", estimate.total * 1e9),
        ("chopped_nv", estimate.chopped * 1e9),
        ("added_nv", estimate.added * 1e9),
    ]


def _waveform_figures(arguments, report):
    bench = arguments.bench

    # Read and check the waveform
    wave = read_waveform(arguments.file, ("time",) + COLUMNS[bench])
    if arguments.stop is not None:
        check_stop(wave, arguments.stop, STOP_TOLERANCE * arguments.period)
    edges = chop_edges(wave.time, wave["clock"], arguments.period)
    report(
        f"{len(wave)} rows to {_us(wave.time[-1])}, {edges.size - 1} whole chop periods "
        f"of {_us(np.median(np.diff(edges)))}"
    )
    return MEASUREMENTS[bench](wave, arguments, report)


def main(argv=None):
    arguments = _parse(argv)
    bench = arguments.bench
    path = arguments.file

    def report(message):
        print(f"{bench}: {message}", file=sys.stderr, flush=True)

    try:
        report(f"reading {path}")
        if bench == "noise":
            figures = _noise(arguments, report)
        else:
            figures = _waveform_figures(arguments, report)
    except NoiseError as error:
        print(f"crisp_chop.post: noise: {error}", file=sys.stderr)
        return 1
    except WaveformError as error:
        print(f"crisp_chop.post: {bench}: {error}", file=sys.stderr)
        return 1
    except MeasurementError as error:
        print(f"crisp_chop.post: {bench}: {path}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value + 0.0:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
