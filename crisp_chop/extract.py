"""Model parameters from the block decks."""

import argparse
import math
import os
import sys
import time
from dataclasses import dataclass, fields
from pathlib import Path

from . import deck
from .noise import CHOPPED_PATH, NoiseError, chopped_path_noise, read_summary

MODEL_DECKS = deck.ROOT / "benches" / "model"
NOISE_DECK = deck.ROOT / "benches" / "noise.sp"

FCHOP = 20e3
GAP = 100e-9
RS = 10e3
CLOAD = 20e-12

LEVELS = ("inp_v", "inn_v", "n1_v", "out_v", "integrator_v", "intp_v", "intn_v")
WIDEBAND = (
    "gm1", "i1_sink", "i1_source", "vos1", "g1", "c1", "cin",
    "gm2", "g2", "i2_max", "c2", "cc", "rnull",
)
CHOPPED = (
    "gm3", "i3_max", "vos3", "r3_stage",
    "gmi", "gi", "rz", "cint", "cmatch", "c_int_in", "c_int_out",
)
SWAP = ("cp",)
SIGNED = ("temp", "vos1", "vos3")

# The held decks start from the closed-loop levels, so every inner hold carries next to nothing
HELD_CURRENT = 1e-9

# The gm stage of the swap deck must be biased like the amplifier's own
COPY_TOLERANCE = 0.1

RZ_BODY = ".xdut.xint.xrz."


class ExtractError(ValueError):
    """The decks' figures do not give a complete, valid set of parameters."""


@dataclass(frozen=True)
class Parameters:
    # Bench and corner
    # network is the gain networks' resistance at this corner over its nominal value.
    vdd: float
    temp: float
    fchop: float
    gap: float
    rs: float
    cload: float
    network: float

    # Wideband path
    # gm1 is the current drawn out of n1 per volt of inp - inn, and i1 = gm1 (vid + vos1).
    # i1_sink is the most that the input stage draws out of n1, i1_source the most that it
    # drives into n1. g1 and c1 leave out Rz and the Miller branch, cc holds the driver's
    # gate-drain capacitance, and c2 holds the output wire but not the load.
    gm1: float
    i1_sink: float
    i1_source: float
    vos1: float
    g1: float
    c1: float
    cin: float
    gm2: float
    g2: float
    i2_max: float
    c2: float
    cc: float
    rnull: float

    # Chopped path in phase 1
    # gm3 and i3_max are each output's current, gm3 (vid + vos3) into the integrator's minus
    # input and as much out of its plus input, and r3_stage is the resistance between the
    # two outputs, so gm3 r3_stage is the stage's differential voltage gain.
    gm3: float
    i3_max: float
    vos3: float
    r3_stage: float
    cp: float

    # Integrator
    # c_int_in holds the gm stage's side of chop_out, which is closed in phase 1.
    gmi: float
    gi: float
    rz: float
    cint: float
    cmatch: float
    c_int_in: float
    c_int_out: float

    # Input-referred white noise at 20 kHz
    en1: float
    en3: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ExtractError(f"{field.name} is not a number: {value!r}")
            if not math.isfinite(value):
                raise ExtractError(f"{field.name} is {value}")
            if field.name not in SIGNED and not value > 0:
                raise ExtractError(f"{field.name} must be positive, not {value:.6g}")

    def figures(self):
        """Predicted loop figures and the main parameters, as a bench prints them."""
        loop = predicted(self)
        return [
            ("predicted_ugf_khz", loop["ugf_hz"] / 1e3),
            ("predicted_ugf_loaded_khz", loop["ugf_loaded_hz"] / 1e3),
            ("predicted_fz_hz", loop["fz_hz"]),
            ("predicted_gain_ratio", loop["gain_ratio"]),
            ("predicted_gain_ratio_frozen", loop["gain_ratio_frozen"]),
            ("gm1_us", self.gm1 * 1e6),
            ("gm3_us", self.gm3 * 1e6),
            ("cc_pf", self.cc * 1e12),
            ("rz_mohm", self.rz / 1e6),
            ("cint_pf", self.cint * 1e12),
            ("cp_ff", self.cp * 1e15),
            ("en1_nv", self.en1 * 1e9),
            ("en3_nv", self.en3 * 1e9),
        ]

    def write(self, path):
        """Write one 'name value' line a parameter, in SI units."""
        lines = [f"{field.name} {getattr(self, field.name)!r}" for field in fields(self)]
        Path(path).write_text("\n".join(lines) + "\n")

    @classmethod
    def read(cls, path):
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise ExtractError(f"{path}: cannot read: {error.strerror}") from None

        # Parse every line, refusing anything but 'name value'
        known = {field.name for field in fields(cls)}
        values = {}
        for number, line in enumerate(text.splitlines(), start=1):
            if not line.strip():
                continue
            words = line.split()
            if len(words) != 2:
                raise ExtractError(f"{path}:{number}: not a 'name value' line: {line.strip()!r}")
            name, field = words
            if name not in known:
                raise ExtractError(f"{path}:{number}: unknown parameter {name}")
            if name in values:
                raise ExtractError(f"{path}:{number}: {name} appears twice")
            try:
                values[name] = float(field)
            except ValueError:
                raise ExtractError(f"{path}:{number}: {name} has no number: {field!r}") from None

        missing = [name for name in known if name not in values]
        if missing:
            raise ExtractError(f"{path}: missing {', '.join(sorted(missing))}")
        return cls(**values)


def _figures(text, names, deck_name):
    try:
        figures = deck.printed(text)
    except deck.DeckError as error:
        raise ExtractError(f"{deck_name}: {error}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise ExtractError(f"{deck_name}: no figure for {', '.join(missing)}")
    return figures


def levels(text):
    """Closed-loop node voltages that the amplifier deck printed."""
    figures = _figures(text, LEVELS, "amplifier")
    return {name: figures[name] for name in LEVELS}


def network(text):
    """Gain network's resistance over its nominal value, from the amplifier deck."""
    return _figures(text, ("network",), "amplifier")["network"]


def _check_solved(text, deck_name):
    # A held deck's operating point from the transient fallback is not a DC solution
    if "transient op started" in text.lower():
        raise ExtractError(
            f"{deck_name}: an operating point fell back to the transient solve, "
            f"so its figures cannot be trusted"
        )


def _check_held(figures, deck_name):
    current = figures["held_current"]
    if abs(current) > HELD_CURRENT:
        raise ExtractError(
            f"{deck_name}: the holds carry {current:.3g} A at the operating point, "
            f"so the levels are not the closed loop's"
        )


def wideband(text):
    figures = _figures(text, WIDEBAND + ("held_current",), "wideband")
    _check_solved(text, "wideband")
    _check_held(figures, "wideband")
    return {name: figures[name] for name in WIDEBAND}


def chopped(text):
    figures = _figures(text, CHOPPED + ("held_current",), "chopped")
    _check_solved(text, "chopped")
    _check_held(figures, "chopped")
    return {name: figures[name] for name in CHOPPED}


def swap(text, r3_stage):
    """Cp from the swap deck, whose own stage must match the amplifier's."""
    figures = _figures(text, SWAP + ("r3_copy",), "swap")
    _check_solved(text, "swap")
    if abs(figures["r3_copy"] / r3_stage - 1) > COPY_TOLERANCE:
        raise ExtractError(
            f"swap: the stage's output resistance {figures['r3_copy']:.4g} ohm is not the "
            f"amplifier's {r3_stage:.4g} ohm, so its Cp is not the amplifier's"
        )
    return {name: figures[name] for name in SWAP}


def wideband_noise(summary):
    """Input-referred density of every device outside the chopped path."""
    rz_noise = [value for name, value in summary.devices.items() if RZ_BODY in name]
    if not any(value > 0 for value in rz_noise):
        raise NoiseError("Rz makes no thermal noise in this run, so the figure would read low")
    chopped_power = sum(
        value * value for name, value in summary.devices.items()
        if any(f".{prefix}" in name for prefix in CHOPPED_PATH)
    )
    power = sum(value * value for value in summary.devices.values()) - chopped_power
    if not power > 0:
        raise NoiseError("no device outside the chopped path makes noise")
    return math.sqrt(power) / summary.gain


def collect(figures, en1, en3, vdd, temp):
    """Parameters from the decks' figures, the noise densities and the corner."""
    return Parameters(
        vdd=vdd, temp=temp, fchop=FCHOP, gap=GAP, rs=RS, cload=CLOAD, **figures, en1=en1, en3=en3,
    )


def predicted(parameters):
    """Loop figures that the parameters imply, for a check against the loop bench."""
    p = parameters

    # chop_out conducts outside the two non-overlap gaps of each period
    duty = 1 - 2 * p.gap * p.fchop

    # The integrator takes the difference of the two outputs' currents, twice gm3 per volt
    fz = 2 * p.gm3 * duty / (2 * math.pi * p.gm1 * p.rz * p.cint)

    # R3 between the stage outputs: the stage's own in parallel with Cp swapped twice a period
    r3 = 1 / (1 / p.r3_stage + 2 * p.fchop * p.cp)

    # Current into a held n1 per volt across the integrator inputs
    gmi_effective = p.gmi / (1 + p.gi * p.rz)

    return {
        "ugf_hz": p.gm1 / (2 * math.pi * p.cc),
        "ugf_loaded_hz": _loaded_unity(p),
        "fz_hz": fz,
        "r3": r3,
        "gain_ratio": p.gm3 * r3 * gmi_effective / p.gm1,
        "gain_ratio_frozen": p.gm3 * p.r3_stage * gmi_effective / p.gm1,
        "gm3_r3_frozen": p.gm3 * p.r3_stage,
    }


def _open_loop(p, frequency):
    """Output per volt of input from the two wideband nodes, with the load and the Miller branch."""
    s = 2j * math.pi * frequency
    miller = 1 / (p.rnull + 1 / (s * p.cc))
    n1_n1 = p.g1 + 1 / p.rz + s * p.c1 + miller
    out_n1 = p.gm2 - miller
    out_out = p.g2 + s * (p.c2 + p.cload) + miller
    return abs(out_n1 * p.gm1 / (n1_n1 * out_out + miller * out_n1))


def _loaded_unity(p):
    """Unity-gain frequency of the wideband path, found by bisection on a log scale."""
    low = p.gm1 / (2 * math.pi * p.cc) / 100
    high = low * 1e4
    if not _open_loop(p, low) > 1 > _open_loop(p, high):
        raise ExtractError("the wideband path does not cross unity gain near gm1 / (2 pi Cc)")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if _open_loop(p, middle) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def _corner(corner_env, name):
    value = corner_env.get(name)
    if value is None:
        raise ExtractError(f"${name} is not set")
    try:
        return float(value)
    except ValueError:
        raise ExtractError(f"${name} is not a number: {value!r}") from None


def extract_all(header, netlist, folder, corner_env):
    """Run the block decks at the corner in force and return the model's parameters."""
    folder = Path(folder)
    vdd = _corner(corner_env, "SIGNOFF_VDD")
    temp = _corner(corner_env, "SIGNOFF_TEMP")

    def report(message):
        print(f"model: {message}", file=sys.stderr, flush=True)

    def run(name, path, expected, params=None):
        report(f"running {name} deck")
        start = time.monotonic()
        deck.run(deck.build(header, netlist, path, params), folder, name, expected)
        report(f"{name} deck done in {time.monotonic() - start:.1f} s")
        return (folder / f"{name}.log").read_text()

    try:
        # Closed loop: levels for the holds, the network and the wideband noise
        text = run("amplifier", MODEL_DECKS / "amplifier.sp", LEVELS + ("network",))
        held = levels(text)
        figures = {"network": network(text)}
        en1 = wideband_noise(read_summary(folder / "amplifier_noise.txt"))
        report(f"n1 at {held['n1_v']:.4f} V, output at {held['out_v']:.4f} V, "
               f"en1 {en1 * 1e9:.3g} nV/rtHz")

        # Blocks with their nodes held
        figures.update(wideband(run("wideband", MODEL_DECKS / "wideband.sp", WIDEBAND, held)))
        figures.update(chopped(run("chopped", MODEL_DECKS / "chopped.sp", CHOPPED, held)))
        text = run("swap", MODEL_DECKS / "swap.sp", SWAP, held)
        figures.update(swap(text, figures["r3_stage"]))

        # Chopped-path noise as the noise bench gives it
        run("noise", NOISE_DECK, ("frozen_nv",))
        en3 = chopped_path_noise(read_summary(folder / "noise.txt"), temp).total
        report(f"en3 {en3 * 1e9:.3g} nV/rtHz")
    except NoiseError as error:
        raise ExtractError(f"noise: {error}") from None

    parameters = collect(figures, en1, en3, vdd, temp)
    loop = predicted(parameters)
    report(
        f"ugf {loop['ugf_hz'] / 1e3:.4g} kHz, loaded {loop['ugf_loaded_hz'] / 1e3:.4g} kHz, "
        f"fz {loop['fz_hz']:.4g} Hz, gain ratio {loop['gain_ratio']:.4g} chopping "
        f"and {loop['gain_ratio_frozen']:.4g} frozen"
    )
    return parameters


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="crisp_chop.extract",
        description="Run the block decks under signoff's header and netlist and write the "
                    "model's parameters.",
    )
    parser.add_argument("--out", type=Path,
                        help="parameter file (default $SIGNOFF_DIR/model_parameters.txt)")
    arguments = parser.parse_args(argv)

    environment = os.environ
    try:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if not environment.get(name):
                raise ExtractError(f"${name} is not set")
        folder = Path(environment["SIGNOFF_DIR"])
        out = arguments.out or folder / "model_parameters.txt"
        parameters = extract_all(
            environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], folder, environment
        )
        parameters.write(out)
    except (ExtractError, deck.DeckError) as error:
        print(f"crisp_chop.extract: {error}", file=sys.stderr)
        return 1
    print(f"model: wrote {out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
