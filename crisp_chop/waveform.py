"""Bench waveform files."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

MIN_ROWS = 5


class WaveformError(ValueError):
    """A waveform file is missing, malformed or incomplete."""


class PiecewiseLinear:
    """A sampled signal taken as straight lines between its samples."""

    def __init__(self, time, values):
        self.time = np.asarray(time, dtype=float)
        self.values = np.asarray(values, dtype=float)
        if self.time.ndim != 1 or self.time.shape != self.values.shape:
            raise ValueError("time and values must be 1-D arrays of one length")
        if self.time.size < 2:
            raise ValueError("at least 2 samples are needed")
        if np.any(np.diff(self.time) <= 0):
            raise ValueError("time must increase strictly")

        # Integrate from a reference level to keep the running sum small
        self._reference = self.values[0]
        shifted = self.values - self._reference
        areas = np.diff(self.time) * (shifted[1:] + shifted[:-1]) / 2
        self._cumulative = np.concatenate(([0.0], np.cumsum(areas)))

    @property
    def start(self):
        return self.time[0]

    @property
    def stop(self):
        return self.time[-1]

    def _locate(self, at):
        at = np.asarray(at, dtype=float)
        slack = 1e-12 * (self.stop - self.start)
        if np.any(at < self.start - slack) or np.any(at > self.stop + slack):
            raise ValueError(
                f"time outside the data ({self.start:.6e} s to {self.stop:.6e} s)"
            )
        at = np.clip(at, self.start, self.stop)
        index = np.searchsorted(self.time, at, side="right") - 1
        index = np.clip(index, 0, self.time.size - 2)
        return at, index

    def __call__(self, at):
        at, index = self._locate(at)
        fraction = (at - self.time[index]) / (self.time[index + 1] - self.time[index])
        return self.values[index] + fraction * (self.values[index + 1] - self.values[index])

    def integral(self, at):
        """Exact integral from the first sample to each time in at."""
        at, index = self._locate(at)
        fraction = (at - self.time[index]) / (self.time[index + 1] - self.time[index])
        left = self.values[index] - self._reference
        right = self.values[index + 1] - self._reference
        inside = left + fraction * (right - left)
        partial = (at - self.time[index]) * (left + inside) / 2
        return self._cumulative[index] + partial + self._reference * (at - self.start)

    def mean(self, start, stop):
        """Exact mean over each window from start to stop."""
        start = np.asarray(start, dtype=float)
        stop = np.asarray(stop, dtype=float)
        if np.any(stop <= start):
            raise ValueError("a window must end after it starts")
        area = self.integral(stop) - self.integral(start)
        return area / (stop - start)

    def segment(self, start, stop):
        """Samples inside a window, with interpolated points at its ends."""
        inside = (self.time > start) & (self.time < stop)
        time = np.concatenate(([start], self.time[inside], [stop]))
        values = np.concatenate(([self(start)], self.values[inside], [self(stop)]))
        return time, values

    def crossings(self, level, direction=1):
        """Times at which the signal crosses a level upward (1) or downward (-1)."""
        below = self.values[:-1] < level if direction > 0 else self.values[:-1] > level
        beyond = self.values[1:] >= level if direction > 0 else self.values[1:] <= level
        index = np.flatnonzero(below & beyond)
        left = self.values[index]
        right = self.values[index + 1]
        step = self.time[index + 1] - self.time[index]
        return self.time[index] + (level - left) / (right - left) * step


@dataclass
class Waveform:
    """Columns of one wrdata file."""

    path: Path
    names: tuple
    columns: dict

    @property
    def time(self):
        return self.columns["time"]

    def __getitem__(self, name):
        return self.columns[name]

    def __contains__(self, name):
        return name in self.columns

    def __len__(self):
        return self.time.size

    def trace(self, name):
        return PiecewiseLinear(self.time, self.columns[name])


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_waveform(path, columns=()):
    """Read a file written by ngspice's wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: not a text file") from None
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error.strerror})") from None
    lines = text.splitlines()

    # Skip the leading comments
    first = 0
    while first < len(lines) and lines[first].lstrip().startswith("#"):
        first += 1
    if first == len(lines):
        raise WaveformError(f"{path}: no header row")

    # Check the header
    header_line = first + 1
    names = tuple(lines[first].split())
    if not names:
        raise WaveformError(f"{path}:{header_line}: empty line where the header belongs")
    if any(_is_number(name) for name in names):
        raise WaveformError(
            f"{path}:{header_line}: no header of vector names (set wr_vecnames before wrdata)"
        )
    if names[0] != "time":
        raise WaveformError(
            f"{path}:{header_line}: first column is '{names[0]}', not time "
            "(set wr_singlescale before wrdata)"
        )
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise WaveformError(f"{path}:{header_line}: repeated column {', '.join(repeated)}")
    missing = [name for name in columns if name not in names]
    if missing:
        raise WaveformError(
            f"{path}:{header_line}: no column {', '.join(missing)} "
            f"(the header has {' '.join(names)})"
        )

    # Split the rows
    # Reject a last row without a line end. ngspice ends every row with one, and a row
    # cut while being written can still hold a full count of shortened numbers.
    rows = []
    for number, line in enumerate(lines[first + 1:], start=header_line + 1):
        fields = line.split()
        if len(fields) == len(names):
            if number == len(lines) and not text.endswith(("\n", "\r")):
                raise WaveformError(
                    f"{path}:{number}: last row has no line end (truncated file)"
                )
            rows.append(fields)
            continue
        if not fields:
            reason = "empty line"
        elif fields[0].startswith("#"):
            reason = "comment after the header"
        else:
            reason = (
                f"{len(fields)} fields where the header has {len(names)} "
                "(truncated or garbled row)"
            )
        raise WaveformError(f"{path}:{number}: {reason}")
    if len(rows) < MIN_ROWS:
        raise WaveformError(f"{path}: only {len(rows)} data rows, at least {MIN_ROWS} needed")

    # Convert, locating the first bad field on failure
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        for row, fields in enumerate(rows):
            for column, field in enumerate(fields):
                if not _is_number(field):
                    raise WaveformError(
                        f"{path}:{header_line + 1 + row}: {names[column]} field "
                        f"'{field}' is not a number"
                    ) from None
        raise

    # Reject nan and inf
    finite = np.isfinite(data)
    if not finite.all():
        row, column = np.argwhere(~finite)[0]
        raise WaveformError(
            f"{path}:{header_line + 1 + row}: {names[column]} is {rows[row][column]}"
        )

    # Require strictly increasing time
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise WaveformError(
            f"{path}:{header_line + 1 + row}: time {data[row, 0]:.10e} does not increase "
            f"from {data[row - 1, 0]:.10e}"
        )

    return Waveform(
        path=path,
        names=names,
        columns={name: data[:, index].copy() for index, name in enumerate(names)},
    )


def check_stop(waveform, stop, tolerance):
    """Fail when the data ends more than tolerance short of the intended stop time."""
    end = waveform.time[-1]
    if end < stop - tolerance:
        raise WaveformError(
            f"{waveform.path}: data ends at {end * 1e6:.3f} us, "
            f"{(stop - end) * 1e6:.3f} us short of the stop time {stop * 1e6:.3f} us "
            "(truncated run)"
        )
