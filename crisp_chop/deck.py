"""Runnable bench decks."""

import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"
LEAF_CELLS = (
    "bias", "input_stage", "output_stage", "chop_core", "chop_out", "integrator",
    "chop_in", "gm_stage",
)

# The same start-up as signoff's run folders, whose [spice] init supplies the optran line
SPICEINIT = (
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
    "optran 1 0 1 100n 1m 0",
)

# ngspice bounds every solve by its own iteration counts, so a run is stopped only if it
# floods its log, which a runaway control loop does.
LOG_LINES = 20000

INCLUDE = re.compile(r"^\s*\.include\s+(\"[^\"]+\"|'[^']+'|\S+)\s*$", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")
NAME = re.compile(r"^[A-Za-z_]\w*$")


class DeckError(RuntimeError):
    """A deck cannot be built, or its run failed."""


def _leaf(path):
    return path.parent == SPICE and path.stem in LEAF_CELLS and path.suffix == ".sp"


def inline(path, _chain=()):
    """Lines of a deck file with its includes expanded, leaf cells dropped."""
    path = Path(path).resolve()
    if path in _chain:
        raise DeckError(f"{path}: includes itself through {' -> '.join(p.name for p in _chain)}")
    try:
        text = path.read_text()
    except OSError as error:
        raise DeckError(f"{path}: cannot read: {error.strerror}") from None

    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match is None:
            lines.append(line)
            continue
        target = (path.parent / match.group(1).strip("\"'")).resolve()
        if _leaf(target):
            continue
        lines.extend(inline(target, _chain + (path,)))
    return lines


def _format(value):
    if isinstance(value, str):
        return value
    if not math.isfinite(value):
        raise DeckError(f"parameter value {value} is not finite")
    return repr(float(value))


def _substitute(lines, params):
    """Replace the values of .param lines that define a given name; return the names left."""
    left = dict(params)
    for index, line in enumerate(lines):
        if not PARAM.match(line):
            continue
        for name in list(left):
            pattern = re.compile(rf"(?<![\w.])({re.escape(name)}\s*=\s*)(\{{[^}}]*\}}|[^\s{{]+)", re.IGNORECASE)
            line, count = pattern.subn(lambda match: match.group(1) + left[name], line)
            if count:
                del left[name]
        lines[index] = line
    return left


def build(header, netlist, deck, params=None):
    """Deck text that runs DECK on the cells of NETLIST under HEADER's models and corner."""
    header = Path(header).resolve()
    netlist = Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise DeckError(f"{path}: no such file")

    # Check the parameters
    values = {}
    for name, value in (params or {}).items():
        if not NAME.match(name):
            raise DeckError(f"parameter name {name!r} is not a plain identifier")
        values[name] = _format(value)

    # Expand the deck below its own title line
    lines = inline(deck)
    if not lines:
        raise DeckError(f"{deck}: empty deck")
    title, body = lines[0], lines[1:]
    left = _substitute(body, values)

    # Put the corner and the cells ahead of the deck's own lines
    head = [title, f".include {header}", f".include {netlist}"]
    head += [f".param {name}={value}" for name, value in left.items()]
    return "\n".join(head + body) + "\n"


def printed(text):
    """Figures that a run printed as 'name = number', refusing a garbled one."""
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE.match(line)
        if match is None:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise DeckError(f"line {number}: {name} has no number: {field!r}") from None
        if not math.isfinite(value):
            raise DeckError(f"line {number}: {name} is {field}")
        if name in figures:
            raise DeckError(f"line {number}: {name} is printed twice")
        figures[name] = value
    return figures


def check_log(text, expected=()):
    """Figures of a run's log, after refusing any error line or missing figure."""
    for number, line in enumerate(text.splitlines(), start=1):
        if "error" in line.lower():
            raise DeckError(f"line {number}: {line.strip()}")
    figures = printed(text)
    missing = [name for name in expected if name not in figures]
    if missing:
        raise DeckError(f"no figure for {', '.join(missing)}")
    return figures


def run(deck_text, folder, name, expected=()):
    """Run a deck with ngspice in FOLDER and return its printed figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    # Collect the log line by line, so that a flood stops the run
    lines = []
    with subprocess.Popen(
        ["ngspice", "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    ) as process:
        for line in process.stdout:
            lines.append(line)
            if len(lines) > LOG_LINES:
                process.kill()
                break
        code = process.wait()
    text = "".join(lines)
    log.write_text(text)

    if len(lines) > LOG_LINES:
        raise DeckError(f"{log}: stopped after {LOG_LINES} lines of output")
    if code != 0:
        raise DeckError(f"{log}: ngspice exited with {code}")
    try:
        return check_log(text, expected)
    except DeckError as error:
        raise DeckError(f"{log}: {error}") from None
