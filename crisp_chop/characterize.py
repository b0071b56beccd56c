"""Characterization figures."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import CHOP_PERIOD, MeasurementError, chop_edges, last_exit
from .waveform import PiecewiseLinear, WaveformError, check_stop, read_waveform

SWING_TOLERANCE = 0.01
SWING_GAIN = 10.0
SWING_STEP = 0.5e-3
GAIN_TOLERANCE = 0.1
CM_BAND = 100e-6
CM_NOMINAL = 0.3
CM_SLOPE = 1e-5
CM_STEP = 5e-3
RECOVERY_BAND = 1e-3
FINAL_PERIODS = 2
REJECTION_GAIN = 100.0
REJECTION_FREQUENCY = 1e3
REJECTION_PERIODS = 10
REJECTION_CYCLES = 1

# Keep in step with the schedule in benches/rejection.sp
REJECTION_EVENTS = (1.5e-3, 3e-3, 4.5e-3, 6e-3, 7.5e-3)
MIN_STIMULUS = 1e-3
CROSSTALK = 0.01
SERIES_LIMIT = 1e-2
STOP_TOLERANCE = 0.01


@dataclass(frozen=True)
class Range:
    low: float
    high: float
    centre: float
    reference: float


@dataclass(frozen=True)
class CommonModeRange(Range):
    low_check: str
    high_check: str


@dataclass(frozen=True)
class Recovery:
    time: float
    release: float
    final: float
    band: float
    exit_time: object


@dataclass(frozen=True)
class Excursion:
    direction: int
    start: float
    release: float
    stop: float


@dataclass(frozen=True)
class Rejection:
    supply_step: float
    supply_shift: float
    common_step: float
    common_shift: float
    supply_amplitude: float
    supply_output: float
    common_amplitude: float
    common_output: float
    gain: float
    drift: float

    @staticmethod
    def _db(stimulus, response):
        if response == 0:
            return math.inf
        return 20 * math.log10(abs(stimulus / response))

    @property
    def psrr_dc_db(self):
        return self._db(self.supply_step, self.supply_shift)

    @property
    def cmrr_dc_db(self):
        return self._db(self.common_step, self.common_shift)

    @property
    def psrr_1k_db(self):
        return self._db(self.supply_amplitude, self.supply_output / self.gain)

    @property
    def cmrr_1k_db(self):
        return self._db(self.common_amplitude, self.common_output / self.gain)


def _us(seconds):
    return f"{seconds * 1e6:.3f} us"


def _edge(x, deviation, limit, start, step):
    index = start
    while 0 <= index + step < x.size:
        if deviation[index + step] > limit:
            inside, outside = deviation[index], deviation[index + step]
            fraction = (limit - inside) / (outside - inside)
            return float(x[index] + fraction * (x[index + step] - x[index]))
        index += step
    return None


def _band_edges(x, values, centre, limit):
    x = np.asarray(x, dtype=float)
    values = np.asarray(values, dtype=float)
    if x.ndim != 1 or x.shape != values.shape or x.size < 2:
        raise ValueError("x and values must be 1-D arrays of one length, at least 2")
    if not np.all(np.diff(x) > 0):
        raise ValueError("x must increase strictly")
    if not x[0] <= centre <= x[-1]:
        raise MeasurementError(f"the centre {centre:.6g} lies outside the sweep")
    reference = float(np.interp(centre, x, values))
    deviation = np.abs(values - reference)

    # Walk out from the samples either side of the centre
    below = int(np.searchsorted(x, centre, side="right")) - 1
    above = min(below + 1, x.size - 1)
    if deviation[below] > limit or deviation[above] > limit:
        raise MeasurementError(f"out of the limit next to the centre {centre:.6g}")
    return _edge(x, deviation, limit, below, -1), _edge(x, deviation, limit, above, 1), reference


def _require(low, high, first, last):
    for edge, side, end in ((low, "lower", first), (high, "upper", last)):
        if edge is None:
            raise MeasurementError(f"the limits hold to the {side} end of the sweep at {end:.4g} V")


def _swing_edges(vin, out, centre, gain, tolerance):
    # Place the incremental gain between samples
    middle = (vin[:-1] + vin[1:]) / 2
    slope = np.diff(out) / np.diff(vin)

    # Find the input that puts the output at the centre
    crossing = np.flatnonzero((out[:-1] - centre) * (out[1:] - centre) <= 0)
    if crossing.size == 0:
        raise MeasurementError(f"the output never passes {centre:.6g} V")
    pair = slice(int(crossing[0]), int(crossing[0]) + 2)
    order = np.argsort(out[pair])
    at = float(np.clip(np.interp(centre, out[pair][order], vin[pair][order]), middle[0], middle[-1]))

    reference = float(np.interp(at, middle, slope))
    if abs(reference / gain - 1) > GAIN_TOLERANCE:
        raise MeasurementError(
            f"incremental gain {reference:.6g} at {centre:.6g} V is not near the nominal {gain:g}"
        )
    low, high, _ = _band_edges(middle, slope / reference, at, tolerance)
    levels = [None if edge is None else float(np.interp(edge, vin, out)) for edge in (low, high)]
    return levels[0], levels[1], reference


def output_swing(vin, out, centre, gain=SWING_GAIN, tolerance=SWING_TOLERANCE):
    """Output levels at which the incremental gain leaves tolerance of its value at centre."""
    vin = np.asarray(vin, dtype=float)
    out = np.asarray(out, dtype=float)
    if vin[0] > vin[-1]:
        vin, out = vin[::-1], out[::-1]
    if not np.all(np.diff(vin) > 0):
        raise MeasurementError("the input sweep does not move one way")
    low, high, reference = _swing_edges(vin, out, centre, gain, tolerance)
    _require(low, high, float(np.min(out)), float(np.max(out)))
    return Range(low=low, high=high, centre=float(centre), reference=reference)


def ramp_parts(x, *columns):
    """The rise from the start to the peak of x and the fall from there to its minimum.

    Each part is returned in increasing x, as (x, *columns), with every level of x kept once and
    taken from the last sample that holds it, so that a pause counts by its end.
    """
    # Round to 1 nV, below which a simulated source wanders
    x = np.round(np.asarray(x, dtype=float), 9)
    columns = [np.asarray(column, dtype=float) for column in columns]
    peak = int(np.argmax(x))
    trough = peak + int(np.argmin(x[peak:]))
    parts = []
    for first, last, name in ((0, peak, "rise"), (peak, trough, "fall")):
        selected = slice(first, last + 1)
        values = x[selected]
        steps = np.diff(values)
        if name == "rise" and np.any(steps < 0) or name == "fall" and np.any(steps > 0):
            raise MeasurementError(f"the ramp does not {name} steadily to its turning point")

        # Keep the last sample of each level
        reversed_values = values[::-1]
        levels, index = np.unique(reversed_values, return_index=True)
        if levels.size < 2:
            raise MeasurementError(f"the ramp has no {name}")
        parts.append((levels, *[column[selected][::-1][index] for column in columns]))
    return parts


def ramp_swing(vin, out, centre, gain=SWING_GAIN, tolerance=SWING_TOLERANCE, step=SWING_STEP):
    """Output swing from a ramp of vin up from mid-supply and then down past the lower limit.

    The upper edge is read on the rise and the lower edge on the fall, each against the gain
    where its own ramp passes the centre, so that recovery from one rail does not reach the other.
    """
    edges = []
    for levels, response in ramp_parts(vin, out):
        count = int(math.floor((levels[-1] - levels[0]) / step + 1e-9)) + 1
        grid = levels[0] + step * np.arange(count)
        edges.append(_swing_edges(grid, np.interp(grid, levels, response), centre, gain, tolerance))
    (_, high, reference), (low, _, _) = edges
    _require(low, high, float(np.min(out)), float(np.max(out)))
    return Range(low=low, high=high, centre=float(centre), reference=reference)


def _common_mode_edges(common, checks, centre):
    edges = {name: _band_edges(common, values, centre, limit) for name, (values, limit) in checks.items()}
    lows = [(low, name) for name, (low, _, _) in edges.items() if low is not None]
    highs = [(high, name) for name, (_, high, _) in edges.items() if high is not None]
    low, low_check = max(lows) if lows else (None, None)
    high, high_check = min(highs) if highs else (None, None)
    return low, low_check, high, high_check, edges["offset"][2]


def common_mode_range(common, vid, slope=None, centre=CM_NOMINAL, band=CM_BAND,
                      slope_limit=CM_SLOPE):
    """Common-mode levels at which the input error moves band from its value at centre.

    With slope, the input error per volt of output (the inverse of the open-loop gain), the
    range also ends where that moves slope_limit from its value at centre.
    """
    common = np.asarray(common, dtype=float)
    checks = {"offset": (np.asarray(vid, dtype=float), band)}
    if slope is not None:
        checks["gain"] = (np.asarray(slope, dtype=float), slope_limit)
    if common[0] > common[-1]:
        common = common[::-1]
        checks = {name: (values[::-1], limit) for name, (values, limit) in checks.items()}
    if not np.all(np.diff(common) > 0):
        raise MeasurementError("the common-mode sweep does not move one way")
    low, low_check, high, high_check, reference = _common_mode_edges(common, checks, centre)
    _require(low, high, common[0], common[-1])
    return CommonModeRange(low=low, high=high, centre=float(centre), reference=reference,
                           low_check=low_check, high_check=high_check)


def _passes(trim):
    """Index ranges of the runs of constant trim, named by the way each moves out."""
    trim = np.asarray(trim, dtype=float)
    largest = float(np.max(np.abs(trim)))
    if largest == 0:
        raise MeasurementError("trim never moves out from mid-supply")
    level = np.round(trim / largest).astype(int)
    changes = np.flatnonzero(np.diff(level) != 0) + 1
    bounds = np.concatenate(([0], changes, [trim.size]))
    names = {0: "centre", -1: "up", 1: "down"}
    runs = {}
    for first, stop in zip(bounds[:-1], bounds[1:]):
        # Skip the samples on a trim edge
        if stop - first < 3:
            continue
        name = names[int(level[first])]
        if name in runs:
            raise MeasurementError(f"more than one pass with out {name}")
        runs[name] = slice(first, stop)
    if sorted(runs) != ["centre", "down", "up"]:
        raise MeasurementError(f"passes found: {', '.join(runs) or 'none'}, three needed")
    return runs


def ramp_common_mode(common, vid, out, trim, centre=CM_NOMINAL, band=CM_BAND,
                     slope_limit=CM_SLOPE, step=CM_STEP, require=True):
    """Common-mode range from three passes of the same ramp, out at mid-supply, above and below.

    The upper edge is read on the rises and the lower edge on the falls, each against the values
    where the same ramp passes centre, which cancels the error that the ramp itself causes.
    Without require, an edge beyond the sweep is returned as None with the sweep's end as its check.
    """
    runs = _passes(trim)
    parts = {name: ramp_parts(common[run], vid[run], out[run]) for name, run in runs.items()}
    found, ends = [], []
    for side in (0, 1):
        pieces = {name: part[side] for name, part in parts.items()}
        start = max(piece[0][0] for piece in pieces.values())
        stop = min(piece[0][-1] for piece in pieces.values())
        if not start <= centre <= stop:
            raise MeasurementError(f"a pass does not cover {centre:g} V")
        # Resample every pass on one grid through the centre
        below = np.arange(centre, start - 1e-12, -step)[::-1]
        grid = np.concatenate((below, np.arange(centre + step, stop + 1e-12, step)))
        resampled = {name: (np.interp(grid, levels, error), np.interp(grid, levels, response))
                     for name, (levels, error, response) in pieces.items()}
        swing = resampled["up"][1] - resampled["down"][1]
        if np.any(swing <= 0):
            raise MeasurementError("out is not higher in the pass above mid-supply than in the one below")
        checks = {
            "offset": (resampled["centre"][0], band),
            "gain": ((resampled["up"][0] - resampled["down"][0]) / swing, slope_limit),
        }
        found.append(_common_mode_edges(grid, checks, centre))
        ends.append((grid[0], grid[-1]))
    (_, _, high, high_check, reference), (low, low_check, _, _, _) = found
    if require:
        _require(low, high, ends[1][0], ends[0][1])
    low_check = low_check or f"{ends[1][0]:.4g} V"
    high_check = high_check or f"{ends[0][1]:.4g} V"
    return CommonModeRange(low=low, high=high, centre=float(centre), reference=reference,
                           low_check=low_check, high_check=high_check)


def _window_before(edges, instant, count):
    last = int(np.searchsorted(edges, instant, side="right")) - 1
    if last - count < 0:
        raise MeasurementError(
            f"only {max(last, 0)} whole chop periods before {_us(instant)}, {count} needed"
        )
    return float(edges[last - count]), float(edges[last])


def recovery(time, clock, out, release, stop, period=CHOP_PERIOD, band=RECOVERY_BAND):
    """Time from release until the chop-period average of out stays within band of its final level.

    The final level is the mean over the last whole periods before stop, and band is relative to it.
    """
    edges = chop_edges(time, clock, period)
    response = PiecewiseLinear(time, out)
    if release - period < response.start:
        raise MeasurementError(f"no whole period of data before the release at {_us(release)}")
    final_window = _window_before(edges, stop, FINAL_PERIODS)
    if final_window[0] <= release:
        raise MeasurementError(
            f"the final {FINAL_PERIODS} periods before {_us(stop)} start before the release "
            f"at {_us(release)}"
        )
    final = float(response.mean(*final_window))
    length = float((edges[-1] - edges[0]) / (edges.size - 1))
    half_width = band * abs(final)

    def excess(at):
        return np.abs(response.mean(at - length, at) - final) - half_width

    # Evaluate the average at every breakpoint from the release to the end of the final window
    grid = np.union1d(response.time, response.time + length)
    grid = grid[(grid >= release) & (grid <= final_window[1])]
    grid = np.union1d(grid, [release])
    found = last_exit(excess, grid, length)
    if found is None:
        return Recovery(time=0.0, release=release, final=final, band=half_width, exit_time=None)
    last, leave = found
    if leave >= final_window[0]:
        raise MeasurementError(
            f"not settled: the chop-period average of out is still "
            f"{(excess(grid[last]) + half_width) * 1e3:.4g} mV from its final level at "
            f"{_us(grid[last])}, within the last {FINAL_PERIODS} periods before {_us(stop)} "
            f"(band {half_width * 1e3:.4g} mV)"
        )
    return Recovery(
        time=float(leave - release), release=release, final=final, band=half_width,
        exit_time=float(leave),
    )


def ramp_end(time, supply, fraction=1e-6):
    """First time the supply comes within fraction of its final value."""
    supply = np.asarray(supply, dtype=float)
    final = supply[-1]
    if final <= 0:
        raise MeasurementError(f"the supply ends at {final:.4g} V")
    if supply[0] > (1 - fraction) * final:
        raise MeasurementError("the supply starts at its final value, with no ramp")
    crossings = PiecewiseLinear(time, supply).crossings((1 - fraction) * final, 1)
    return float(crossings[0])


def powerup(time, clock, supply, out, period=CHOP_PERIOD, band=RECOVERY_BAND):
    """Recovery of out from the end of the supply ramp to the end of the data."""
    end = ramp_end(time, supply)
    return recovery(time, clock, out, end, float(time[-1]), period, band)


def excursions(time, vin):
    """Each drive of vin away from its starting level, up to the next one or the end of the data."""
    vin = np.asarray(vin, dtype=float)
    deviation = vin - vin[0]
    largest = float(np.max(np.abs(deviation)))
    if largest == 0:
        raise MeasurementError("vin never leaves its starting level")
    if abs(deviation[-1]) > largest / 2:
        raise MeasurementError("vin does not return to its starting level by the end")

    # Split the data where vin passes half the largest excursion
    away = np.abs(deviation) > largest / 2
    firsts = np.flatnonzero(~away[:-1] & away[1:]) + 1
    lasts = np.flatnonzero(away[:-1] & ~away[1:]) + 1
    source = PiecewiseLinear(time, vin)

    def crossing(level, direction, near):
        found = source.crossings(level, direction)
        return float(found[np.argmin(np.abs(found - near))])

    found = []
    for first, last in zip(firsts, lasts):
        direction = 1 if deviation[first] > 0 else -1
        level = vin[0] + direction * largest / 2
        found.append((direction, crossing(level, direction, source.time[first]),
                      crossing(level, -direction, source.time[last])))
    stops = [start for _, start, _ in found[1:]] + [float(source.stop)]
    return [Excursion(direction=direction, start=start, release=release, stop=stop)
            for (direction, start, release), stop in zip(found, stops)]


def overload_recovery(time, clock, out, excursion, period=CHOP_PERIOD, band=RECOVERY_BAND):
    """Recovery after one excursion, refused when out did not go toward the driven rail."""
    result = recovery(time, clock, out, excursion.release, excursion.stop, period, band)
    response = PiecewiseLinear(time, out)
    driven = float(response.mean(max(excursion.release - period, excursion.start),
                                 excursion.release))
    if excursion.direction * (driven - result.final) <= 0:
        side = "top" if excursion.direction > 0 else "bottom"
        raise MeasurementError(
            f"vin drives toward the {side} rail from {_us(excursion.start)}, but out sits at "
            f"{driven:.4g} V before the release against its final {result.final:.4g} V"
        )
    return result


def _phi(z, order):
    """(e^z - 1)/z for order 1 and (e^z - 1 - z)/z^2 for order 2, by series near 0."""
    z = np.asarray(z, dtype=complex)
    small = np.abs(z) < SERIES_LIMIT
    safe = np.where(small, 1.0, z)
    if order == 1:
        series = 1 + z / 2 + z**2 / 6 + z**3 / 24 + z**4 / 120
        direct = (np.exp(safe) - 1) / safe
    else:
        series = 0.5 + z / 6 + z**2 / 24 + z**3 / 120 + z**4 / 720
        direct = (np.exp(safe) - 1 - safe) / safe**2
    return np.where(small, series, direct)


def lock_in(time, values, frequency, start, cycles):
    """Peak phasor of values at frequency over whole cycles from start, exact for straight segments."""
    if cycles < 1:
        raise ValueError("at least one cycle is needed")
    stop = start + cycles / frequency
    trace = PiecewiseLinear(time, values)
    if start < trace.start or stop > trace.stop * (1 + 1e-12):
        raise MeasurementError(
            f"the {cycles} cycles from {_us(start)} run outside the data "
            f"({_us(trace.start)} to {_us(trace.stop)})"
        )
    segment_time, segment_values = trace.segment(start, stop)
    omega = 2 * np.pi * frequency
    width = np.diff(segment_time)
    left, right = segment_values[:-1], segment_values[1:]
    z = -1j * omega * width
    rotation = np.exp(-1j * omega * (segment_time[:-1] - start))
    total = np.sum(width * rotation * (left * _phi(z, 1) + (right - left) * _phi(z, 2)))
    return complex(2 * total / (stop - start))


def rejection(time, clock, supply, common, out, events=REJECTION_EVENTS,
              gain=REJECTION_GAIN, frequency=REJECTION_FREQUENCY,
              periods=REJECTION_PERIODS, cycles=REJECTION_CYCLES, period=CHOP_PERIOD):
    """Supply and common-mode rejection from the windows that end at each event.

    The events are the supply step, the common-mode step, the start of the supply sine, the
    start of the common-mode sine and the end of the data.
    """
    supply_step, common_step, supply_sine, common_sine, stop = events
    edges = chop_edges(time, clock, period)
    traces = {name: PiecewiseLinear(time, values)
              for name, values in (("supply", supply), ("common", common), ("out", out))}

    def means(instant):
        window = _window_before(edges, instant, periods)
        return {name: float(trace.mean(*window)) for name, trace in traces.items()}

    def drift(instant):
        first, last = _window_before(edges, instant, periods)
        middle = (first + last) / 2
        return float(traces["out"].mean(middle, last) - traces["out"].mean(first, middle))

    # Take the DC levels before each step
    base, supplied, shifted = means(supply_step), means(common_step), means(supply_sine)
    largest_drift = max(abs(drift(instant)) for instant in (supply_step, common_step, supply_sine))
    steps = {
        "supply": (supplied["supply"] - base["supply"], supplied["common"] - base["common"]),
        "common": (shifted["common"] - supplied["common"], shifted["supply"] - supplied["supply"]),
    }
    for name, (wanted, other) in steps.items():
        if abs(wanted) < MIN_STIMULUS:
            raise MeasurementError(f"the {name} step is only {wanted * 1e3:.4g} mV")
        if abs(other) > CROSSTALK * abs(wanted):
            raise MeasurementError(
                f"the {name} step of {wanted * 1e3:.4g} mV comes with "
                f"{other * 1e3:.4g} mV on the other input"
            )

    # Lock in on the last whole cycles before each sine ends
    def phasors(instant):
        start = instant - cycles / frequency
        return {name: abs(lock_in(trace.time, trace.values, frequency, start, cycles))
                for name, trace in traces.items()}

    supply_phasors, common_phasors = phasors(common_sine), phasors(stop)
    for name, wanted, other in (
        ("supply", supply_phasors["supply"], supply_phasors["common"]),
        ("common", common_phasors["common"], common_phasors["supply"]),
    ):
        if wanted < MIN_STIMULUS:
            raise MeasurementError(f"the {name} sine is only {wanted * 1e3:.4g} mV")
        if other > CROSSTALK * wanted:
            raise MeasurementError(
                f"the {name} sine of {wanted * 1e3:.4g} mV comes with "
                f"{other * 1e3:.4g} mV on the other input"
            )

    return Rejection(
        supply_step=steps["supply"][0],
        supply_shift=(supplied["out"] - base["out"]) / gain,
        common_step=steps["common"][0],
        common_shift=(shifted["out"] - supplied["out"]) / gain,
        supply_amplitude=supply_phasors["supply"],
        supply_output=supply_phasors["out"],
        common_amplitude=common_phasors["common"],
        common_output=common_phasors["out"],
        gain=gain,
        drift=largest_drift / gain,
    )


# Command line

COLUMNS = {
    "swing": ("vin", "out", "supply"),
    "cmrange": ("common", "vid", "out", "trim"),
    "rejection": ("clock", "supply", "common", "out"),
    "powerup": ("clock", "supply", "out"),
    "overload": ("clock", "vin", "out"),
}


def _swing(data, arguments, report):
    centre = float(np.median(data["supply"])) / 2
    result = ramp_swing(data["vin"], data["out"], centre)
    report(f"incremental gain {result.reference:.6g} at {centre:.4g} V, limit "
           f"{SWING_TOLERANCE * 100:g} % of it")
    return [("out_low_v", result.low), ("out_high_v", result.high)]


def _cmrange(data, arguments, report):
    result = ramp_common_mode(data["common"], data["vid"], data["out"], data["trim"], require=False)
    report(f"input error {result.reference * 1e6:.4g} uV at {result.centre:g} V, band "
           f"{CM_BAND * 1e6:g} uV, open-loop gain at least {-20 * math.log10(CM_SLOPE):.0f} dB")
    figures = []
    for name, edge, check, side in (("cm_low_v", result.low, result.low_check, "lower"),
                                    ("cm_high_v", result.high, result.high_check, "upper")):
        if edge is None:
            figures.append((name, MeasurementError(f"the limits hold to the {side} end of the sweep at {check}")))
        else:
            report(f"the {check} limit sets the {side} edge")
            figures.append((name, edge))
    return figures


def _powerup(data, arguments, report):
    result = powerup(data.time, data["clock"], data["supply"], data["out"])
    report(f"ramp ends at {_us(result.release)}, final level {result.final:.6g} V, band "
           f"{result.band * 1e3:.4g} mV")
    return [("powerup_us", result.time * 1e6)]


def _overload(data, arguments, report):
    names = {1: "overload_us", -1: "overload_low_us"}
    found = excursions(data.time, data["vin"])
    if sorted(event.direction for event in found) != [-1, 1]:
        raise MeasurementError(f"expected one overload toward each rail, found {len(found)} in all")
    figures = []
    for event in sorted(found, key=lambda event: -event.direction):
        side = "top" if event.direction > 0 else "bottom"
        try:
            result = overload_recovery(data.time, data["clock"], data["out"], event)
        except MeasurementError as error:
            figures.append((names[event.direction], error))
            continue
        report(f"{side} rail from {_us(event.start)}, released at {_us(event.release)}, "
               f"final level {result.final:.6g} V, band {result.band * 1e3:.4g} mV")
        figures.append((names[event.direction], result.time * 1e6))
    return figures


def _rejection(data, arguments, report):
    result = rejection(data.time, data["clock"], data["supply"], data["common"], data["out"])
    report(f"supply step {result.supply_step * 1e3:.4g} mV moves the input error "
           f"{result.supply_shift * 1e6:+.4g} uV")
    report(f"common-mode step {result.common_step * 1e3:.4g} mV moves the input error "
           f"{result.common_shift * 1e6:+.4g} uV")
    report(f"the input error drifts by up to {result.drift * 1e6:.4g} uV from the first to the second "
           f"half of a DC window")
    report(f"1 kHz: supply {result.supply_amplitude * 1e3:.4g} mV gives out "
           f"{result.supply_output * 1e6:.4g} uV, common mode {result.common_amplitude * 1e3:.4g} mV "
           f"gives out {result.common_output * 1e6:.4g} uV")
    return [
        ("psrr_dc_db", result.psrr_dc_db),
        ("psrr_1k_db", result.psrr_1k_db),
        ("cmrr_dc_db", result.cmrr_dc_db),
        ("cmrr_1k_db", result.cmrr_1k_db),
    ]


MEASUREMENTS = {
    "swing": _swing,
    "cmrange": _cmrange,
    "rejection": _rejection,
    "powerup": _powerup,
    "overload": _overload,
}


def _parse(argv):
    parser = argparse.ArgumentParser(
        prog="crisp_chop.characterize",
        description="Print a characterization bench's figures from the file that its deck wrote.",
    )
    parser.add_argument("bench", choices=sorted(MEASUREMENTS))
    parser.add_argument("--stop", type=float, help="intended stop time of the transient in seconds")
    parser.add_argument("--file", type=Path, help="data file (default $SIGNOFF_DIR/BENCH.txt)")
    arguments = parser.parse_args(argv)
    if arguments.stop is not None and not arguments.stop > 0:
        parser.error("--stop must be positive")
    if arguments.file is None:
        arguments.file = Path(os.environ.get("SIGNOFF_DIR") or ".") / f"{arguments.bench}.txt"
    return arguments


def main(argv=None):
    arguments = _parse(argv)
    bench = arguments.bench

    def report(message):
        print(f"{bench}: {message}", file=sys.stderr, flush=True)

    try:
        report(f"reading {arguments.file}")
        data = read_waveform(arguments.file, ("time",) + COLUMNS[bench])
        if arguments.stop is not None:
            check_stop(data, arguments.stop, STOP_TOLERANCE * CHOP_PERIOD)
        report(f"{len(data)} rows to {_us(data.time[-1])}")
        figures = MEASUREMENTS[bench](data, arguments, report)
    except (WaveformError, MeasurementError) as error:
        print(f"error: {bench}: {error}", flush=True)
        return 1

    # Print an error line in place of any figure that could not be measured
    failed = 0
    for name, value in figures:
        if isinstance(value, Exception):
            print(f"error: {bench}: {name}: {value}", flush=True)
            failed += 1
        else:
            print(f"{name} = {value + 0.0:.6g}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
