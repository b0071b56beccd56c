"""Results tables from the sign-off run."""

import argparse
import csv
import json
import math
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("signoff/crisp_chop.toml")
VALUES = Path("build/signoff/crisp_chop/spec/values.csv")
REPORT = Path("build/signoff/crisp_chop/report.json")
TARGETS = (Path("README.md"), Path("doc/datasheet.md"))
COLUMNS = ("row", "where", "value", "unit", "netlist")
START = ("<!-- results table: written by crisp_chop/tables.py from "
         "build/signoff/crisp_chop/spec/values.csv; do not edit -->")
END = "<!-- end of results table -->"
VIEWS = {"schematic": "schematic", "layout": "extracted", "configured": "as configured"}
NOT_MEASURED = "not measured"
NOT_REQUIRED = "not required"


class TablesError(Exception):
    pass


@dataclass
class Row:
    name: str
    minimum: float | None = None
    maximum: float | None = None
    unit: str = ""
    stretch: bool = False
    corners: list = field(default_factory=list)
    own: bool = False

    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}"
        if self.maximum is not None:
            return f"at most {self.maximum:g}"
        return f"at least {self.minimum:g}"

    def within(self, value):
        if self.maximum is not None and value > self.maximum:
            return False
        return self.minimum is None or value >= self.minimum

    def margin(self, value):
        margins = []
        if self.maximum is not None:
            margins.append(self.maximum - value)
        if self.minimum is not None:
            margins.append(value - self.minimum)
        return min(margins)


@dataclass
class Value:
    corner: str
    where: str
    value: float
    netlist: str


def _load_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except FileNotFoundError:
        raise TablesError(f"{path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise TablesError(f"{path} is not valid TOML: {error}") from None


def load_rows(config, root=ROOT):
    """Rows and corner names of a configuration, the included limits first."""
    project = _load_toml(root / config)
    parts = []
    if "include" in project:
        parts.append((_load_toml(root / project["include"]), False))
    parts.append((project, True))

    corners = [corner["name"] for part, _ in parts for corner in part.get("corner", [])]
    if not corners:
        raise TablesError(f"{config} and its include name no corner")

    rows = []
    for part, own in parts:
        for entry in part.get("spec", []):
            if "min" not in entry and "max" not in entry:
                raise TablesError(f"row {entry.get('name')} has neither min nor max")
            rows.append(Row(
                name=entry["name"],
                minimum=entry.get("min"),
                maximum=entry.get("max"),
                unit=entry.get("unit", ""),
                stretch=entry.get("stretch", False),
                corners=entry.get("corners", corners),
                own=own,
            ))
    return rows, corners


def read_values(path):
    """Values of values.csv, grouped by row name."""
    try:
        with open(path, newline="") as file:
            reader = csv.DictReader(file)
            missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
            if missing:
                raise TablesError(f"{path} has no column {', '.join(missing)}")
            values = {}
            for line, record in enumerate(reader, start=2):
                text = (record["value"] or "").strip()
                try:
                    number = float(text)
                except ValueError:
                    number = math.nan
                if not math.isfinite(number):
                    raise TablesError(f"{path} line {line}: value {text!r} of row {record['row']} is not a number")
                where = (record["where"] or "").strip()
                if not where:
                    raise TablesError(f"{path} line {line}: row {record['row']} has no corner")
                values.setdefault(record["row"], []).append(
                    Value(where.split()[0], where, number, (record["netlist"] or "").strip()))
            return values
    except FileNotFoundError:
        raise TablesError(f"{path} does not exist; run the sign-off first") from None


def worst(row, values):
    """The value nearest the row's limit, or beyond it furthest."""
    return min(values, key=lambda one: row.margin(one.value))


def figure(value):
    if value == 0:
        return "0"
    exponent = math.floor(math.log10(abs(value)))
    if exponent >= 3:
        return f"{value:.0f}"
    if exponent >= -4:
        return f"{value:.{2 - exponent}f}"
    return f"{value:.2e}"


def summarize(row, values, corners, say=print):
    """Table cells of one row: limit, one per corner, unit, view and status."""
    kept = []
    for one in values:
        if one.corner not in corners:
            say(f"tables: {row.name}: left out {one.where}, a corner that the configuration does not name")
        elif one.corner not in row.corners:
            say(f"tables: {row.name}: left out {one.where}, a corner that the row does not require")
        else:
            kept.append(one)

    cells = []
    for corner in corners:
        here = [one for one in kept if one.corner == corner]
        if corner not in row.corners:
            cells.append(NOT_REQUIRED)
        elif here:
            cells.append(figure(worst(row, here).value))
        else:
            cells.append(NOT_MEASURED)

    views = sorted({VIEWS.get(one.netlist, one.netlist) for one in kept})
    view = " and ".join(views) if views else NOT_MEASURED

    absent = [corner for corner in corners if corner in row.corners and not any(one.corner == corner for one in kept)]
    if not kept:
        status = NOT_MEASURED
    elif not all(row.within(one.value) for one in kept):
        status = "stretch missed" if row.stretch else "missed"
    elif absent:
        status = f"not measured at {', '.join(absent)}"
    else:
        status = "met"

    name = row.name + " (stretch)" * row.stretch
    return [name, row.limit(), *cells, row.unit or "-", view, status]


def table(rows, values, corners, say=print):
    lines = [
        "| " + " | ".join(["Row", "Limit", *corners, "Unit", "View", "Status"]) + " |",
        "|" + "---|" * (len(corners) + 5),
    ]
    for row in rows:
        lines.append("| " + " | ".join(summarize(row, values.get(row.name, []), corners, say)) + " |")
    return lines


def run_line(values_path, report_path):
    date = datetime.fromtimestamp(values_path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d")
    try:
        verdict = json.loads(report_path.read_text()).get("verdict")
    except (FileNotFoundError, json.JSONDecodeError):
        verdict = None
    line = f"Sign-off run of {date}"
    line += f", verdict {verdict}." if verdict else ", verdict not recorded."
    return (line + " Each corner column gives the worst value over that corner's mismatch"
            " samples and bench settings, the one nearest the limit. In the View column, schematic"
            " means that at least one of the bench's blocks ran from its schematic, and as configured"
            " that each ran from its layout where it has one. Run `make tables` after `make signoff`"
            " to bring the table up to date.")


MODEL_FIGURES = (
    ("model_settle_us", "model settling time (us)"),
    ("transistor_settle_us", "transistors' settling time (us)"),
    ("settle_error_pct", "difference (%)"),
)
STEP_FIGURE = "input_step_mv"
DIRECTIONS = ("rising", "falling")


def _model_corner(folder, corners):
    """The corner whose run folder this is: its name, or its name followed by settings."""
    matches = [corner for corner in corners if folder.name == corner or folder.name.startswith(corner + "_")]
    return max(matches, key=len) if matches else None


def model_figures(spec_folder, corners):
    """The model bench's printed settling times, by figure, corner and step direction."""
    found = {}
    model = spec_folder / "model"
    folders = sorted(path for path in model.iterdir() if path.is_dir()) if model.is_dir() else []
    for folder in folders:
        corner = _model_corner(folder, corners)
        log = folder / "command.log"
        if corner is None or not log.is_file():
            continue
        printed = {}
        for line in log.read_text().splitlines():
            name, _, field = line.partition("=")
            name = name.strip()
            if (name in dict(MODEL_FIGURES) or name == STEP_FIGURE) and field.strip():
                try:
                    printed[name] = float(field)
                except ValueError:
                    raise TablesError(f"{log}: {name} has no number: {field.strip()!r}") from None
        if not printed:
            continue
        if STEP_FIGURE not in printed or printed[STEP_FIGURE] == 0:
            raise TablesError(f"{log}: no nonzero {STEP_FIGURE}, so the step's direction is unknown")
        direction = DIRECTIONS[printed.pop(STEP_FIGURE) < 0]
        for name, value in printed.items():
            if (name, corner, direction) in found:
                raise TablesError(f"{log}: a second {direction} step at {corner}")
            found[(name, corner, direction)] = value
    return found


def model_table(figures, corners):
    caption = (
        "The model against the transistors in gain 10, for a 50 mV rising step (the output from"
        " vdd/2 - 0.25 V to vdd/2 + 0.25 V, row model_settling) and a 50 mV falling step (from"
        " vdd/2 + 0.25 V to vdd/2 - 0.25 V, row model_settling_falling). Both come from the model"
        " bench of the same run, whose model parameters come from block runs at each corner with"
        " chop_core extracted:"
    )
    lines = [
        textwrap.fill(caption, 96, break_on_hyphens=False),
        "",
        "| Figure | " + " | ".join(corners) + " |",
        "|---|" + "---|" * len(corners),
    ]
    for direction in DIRECTIONS:
        for name, label in MODEL_FIGURES:
            cells = [figure(figures[(name, corner, direction)]) if (name, corner, direction) in figures
                     else "not measured" for corner in corners]
            lines.append(f"| {direction} step, {label} | " + " | ".join(cells) + " |")
    return lines


def render(rows, values, corners, heading, model=None):
    specified = [row for row in rows if not row.own]
    own = [row for row in rows if row.own]
    lines = [START, "", textwrap.fill(heading, 96), ""]
    lines += table(specified, values, corners)
    if model is not None:
        lines += [""] + model_table(model, corners)
    if own:
        lines += ["", "The project's own rows, which hold the budgets between the blocks:", ""]
        lines += table(own, values, corners)
    lines += ["", END]
    return "\n".join(lines)


def replace_block(text, block, path):
    lines = text.split("\n")
    starts = [number for number, line in enumerate(lines) if line.strip() == START]
    ends = [number for number, line in enumerate(lines) if line.strip() == END]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise TablesError(f"{path} needs one pair of results table markers, the start line before the end line")
    return "\n".join(lines[:starts[0]] + [block] + lines[ends[0] + 1:])


def _parse(argv):
    parser = argparse.ArgumentParser(
        prog="crisp_chop.tables",
        description="Write the results table of the last sign-off run into the documents.",
    )
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--values", type=Path, default=VALUES)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--root", type=Path, default=ROOT, help="project root (default this checkout)")
    parser.add_argument("--print", dest="show", action="store_true",
                        help="print the table instead of writing the documents")
    parser.add_argument("targets", type=Path, nargs="*", default=list(TARGETS))
    return parser.parse_args(argv)


def main(argv=None):
    arguments = _parse(argv)
    root = arguments.root
    try:
        rows, corners = load_rows(arguments.config, root)
        values_path = root / arguments.values
        values = read_values(values_path)
        print(f"tables: {sum(map(len, values.values()))} values of {len(values)} rows from {arguments.values}")

        # Name the rows that the configuration no longer holds
        for name in sorted(set(values) - {row.name for row in rows}):
            print(f"tables: {name} is not a row of {arguments.config}, left out")

        model = model_figures(values_path.parent, corners)
        block = render(rows, values, corners, run_line(values_path, root / arguments.report), model)
        if arguments.show:
            print(block)
            return 0

        # Check every document before writing any
        texts = {}
        for target in arguments.targets:
            path = root / target
            if not path.exists():
                raise TablesError(f"{target} does not exist")
            texts[target] = replace_block(path.read_text(), block, target)
        for target, text in texts.items():
            (root / target).write_text(text)
            print(f"tables: wrote {len(rows)} rows into {target}")
    except TablesError as error:
        print(f"tables: error: {error}", file=sys.stderr)
        return 1

    unmeasured = [row.name for row in rows if row.name not in values]
    if unmeasured:
        print(f"tables: not measured: {', '.join(unmeasured)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
