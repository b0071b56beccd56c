"""Chopped-path input noise from an ngspice noise summary."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

BOLTZMANN = 1.380649e-23
CHOPPED_PATH = ("xdut.xcore.", "xdut.xchop.")
DEGENERATION = ("xdut.xcore.xstage.xdegp", "xdut.xcore.xstage.xdegn")
SUM_TOLERANCE = 0.01
LINE = re.compile(r"^\s*([A-Za-z_][\w.#]*)\s*=\s*(\S+)\s*$")


class NoiseError(ValueError):
    """A noise summary is missing, malformed or inconsistent."""


@dataclass(frozen=True)
class NoiseSummary:
    frequency: float
    output: float
    input: float
    devices: dict
    values: dict

    @property
    def gain(self):
        """Transfer from the input source to the noise output."""
        return self.output / self.input


@dataclass(frozen=True)
class NoiseEstimate:
    chopped: float
    added: float
    added_ohm: float
    share: float

    @property
    def total(self):
        return math.hypot(self.chopped, self.added)


def read_summary(path):
    """Read the name = value lines that the noise deck prints."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NoiseError(f"{path}: cannot read: {error.strerror}") from None

    # Parse every line, refusing any that is not a figure
    named = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = LINE.match(line)
        if match is None:
            raise NoiseError(f"{path}:{number}: not a 'name = value' line: {line.strip()!r}")
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise NoiseError(f"{path}:{number}: {name} has no number: {field!r}") from None
        if not math.isfinite(value):
            raise NoiseError(f"{path}:{number}: {name} is {field}")
        if name in named:
            raise NoiseError(f"{path}:{number}: {name} appears twice")
        named[name] = value

    # Pick the spectra and the per-device totals
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in named:
            raise NoiseError(f"{path}: {name} is missing")
    if not named["onoise_spectrum"] > 0 or not named["inoise_spectrum"] > 0:
        raise NoiseError(f"{path}: the noise spectra must be positive")
    entries = {
        name: value for name, value in named.items()
        if name.startswith("onoise") and name != "onoise_spectrum"
    }
    devices = {name: value for name, value in entries.items() if not _is_part(name, entries)}
    if not devices:
        raise NoiseError(f"{path}: no device contributions; run noise with a summary count")
    others = {
        name: value for name, value in named.items()
        if not name.startswith(("onoise", "inoise")) and name != "frequency"
    }
    summary = NoiseSummary(
        named["frequency"], named["onoise_spectrum"], named["inoise_spectrum"], devices, others
    )

    # Check that the device totals add up to the output noise
    power = sum(value * value for value in devices.values())
    if abs(math.sqrt(power) / summary.output - 1) > SUM_TOLERANCE:
        raise NoiseError(
            f"{path}: device contributions add to {math.sqrt(power):.4e} V/rtHz, "
            f"not the output's {summary.output:.4e} V/rtHz"
        )
    return summary


def _is_part(name, entries):
    """True for a sub-entry, such as a device's flicker or thermal share."""
    return any(
        name != other and name.startswith(other) and name[len(other)] in "._"
        for other in entries
    )


def _in_path(name, prefixes):
    return any(f".{prefix}" in name for prefix in prefixes)


def chopped_path_noise(summary, temperature, prefixes=CHOPPED_PATH, bodies=DEGENERATION):
    """Input-referred density of the chopped path, with the degeneration bodies' 4kTR added."""
    if "degeneration_ohm" not in summary.values:
        raise NoiseError("degeneration_ohm is missing")
    resistance = summary.values["degeneration_ohm"]
    if not resistance > 0:
        raise NoiseError("degeneration_ohm must be positive")
    kelvin = temperature + 273.15
    if not kelvin > 0:
        raise NoiseError(f"temperature {temperature} C is below absolute zero")

    # Refuse to count a body twice once the simulator models it
    # An extracted core renames the resistors, so a res_xhigh_po body is also known by its end
    # resistors rend1 and rend2, which res_high_po does not have.
    for name, value in summary.devices.items():
        if not name.endswith(".rbody") or not value > 0:
            continue
        parent = name[: -len(".rbody")]
        if any(parent.endswith(f".{body}") for body in bodies) or f"{parent}.rend1" in summary.devices:
            raise NoiseError(f"{name} is already noisy; the added 4kTR would count it twice")

    # Refer the chopped path's devices to the input
    selected = [value for name, value in summary.devices.items() if _in_path(name, prefixes)]
    if not selected:
        raise NoiseError(f"no device under {', '.join(prefixes)}")
    power = sum(value * value for value in selected)
    chopped = math.sqrt(power) / summary.gain
    added_ohm = len(bodies) * resistance
    added = math.sqrt(4 * BOLTZMANN * kelvin * added_ohm)
    share = power / summary.output**2
    return NoiseEstimate(chopped, added, added_ohm, share)
