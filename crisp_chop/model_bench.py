"""Model bench: block runs, the model's step and the transistors' step."""

import math
import os
import sys
from pathlib import Path

from . import deck, extract, model
from .measure import MeasurementError, settling
from .waveform import WaveformError, check_stop, read_waveform

ROOT = Path(__file__).resolve().parents[1]
SETTLE_DECK = ROOT / "benches" / "settle.sp"
STOP = 2e-3
STOP_TOLERANCE = 0.5e-6

# Input step of both runs, the settle deck's own input_step unless a row sets it
STEP = 50e-3


def report(message):
    print(message, file=sys.stderr, flush=True)


def _environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise extract.ExtractError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def _input_step():
    text = os.environ.get("SIGNOFF_INPUT_STEP")
    if text is None:
        return STEP
    try:
        step = float(text)
    except ValueError:
        raise extract.ExtractError(f"$SIGNOFF_INPUT_STEP is not a number: {text!r}") from None
    if not (math.isfinite(step) and step != 0):
        raise extract.ExtractError(f"$SIGNOFF_INPUT_STEP must be a finite, nonzero step, not {text!r}")
    return step


def _settle_time(path):
    wave = read_waveform(path, ("time", "clock", "vin", "out"))
    check_stop(wave, STOP, STOP_TOLERANCE)
    return settling(wave.time, wave["clock"], wave["vin"], wave["out"])


def main():
    try:
        environment = _environment()
        folder = Path(environment["SIGNOFF_DIR"])
        header = environment["SIGNOFF_HEADER"]
        netlist = environment["SIGNOFF_NETLIST"]
        step = _input_step()
        report(f"model: corner {environment['SIGNOFF_CORNER']}, seed {os.environ.get('SIGNOFF_SEED') or 'nominal'}, "
               f"input step {step * 1e3:+.4g} mV")

        # Derive the model's parameters from the blocks at this corner
        parameters = extract.extract_all(header, netlist, folder / "blocks", os.environ)
        parameters.write(folder / "model_parameters.txt")

        # Run the model's gain-10 step
        text = model.overrides(parameters, 10, network=parameters.network)
        model.run(model.STEP_BENCH, folder, text,
                  {"VDD": parameters.vdd, "STEP": step, "WAVEFORM": '"model_settle.txt"'}, report)
        model_result = _settle_time(folder / "model_settle.txt")
        report(f"model: settles in {model_result.time * 1e6:.1f} us")

        # Run the transistors' gain-10 step
        report("model: running the transistor settling deck")
        deck.run(deck.build(header, netlist, SETTLE_DECK, {"input_step": step}), folder, "settle")
        transistor_result = _settle_time(folder / "settle.txt")
        report(f"model: transistors settle in {transistor_result.time * 1e6:.1f} us")
    except (deck.DeckError, extract.ExtractError, model.ModelError,
            MeasurementError, WaveformError) as error:
        print(f"crisp_chop.model_bench: {error}", file=sys.stderr)
        return 1

    error = (model_result.time - transistor_result.time) / transistor_result.time
    figures = [
        ("input_step_mv", step * 1e3),
        ("model_settle_us", model_result.time * 1e6),
        ("transistor_settle_us", transistor_result.time * 1e6),
        ("settle_error_pct", abs(error) * 100),
        ("settle_error_signed_pct", error * 100),
        ("model_gain_error_pct", abs(model_result.step.gain_error(10)) * 100),
    ]
    figures += parameters.figures()
    for name, value in figures:
        print(f"{name} = {value + 0.0:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
