"""Chop-period measurements."""

from dataclasses import dataclass

import numpy as np

from .waveform import PiecewiseLinear

CHOP_PERIOD = 50e-6
MEDIAN_TOLERANCE = 0.01
PERIOD_TOLERANCE = 0.05
MIN_CLOCK_SWING = 0.5
SETTLING_BAND = 1e-3
PERIODS_BEFORE_STEP = 2
PERIODS_AFTER_STEP = 4


class MeasurementError(ValueError):
    """A waveform does not support the measurement."""


@dataclass(frozen=True)
class Offset:
    mean: float
    drift: float
    start: float
    stop: float
    periods: int


@dataclass(frozen=True)
class Step:
    time: float
    period: float
    input_before: float
    input_after: float
    output_before: float
    output_after: float
    before: tuple
    after: tuple

    @property
    def input_step(self):
        return self.input_after - self.input_before

    @property
    def output_step(self):
        return self.output_after - self.output_before

    def gain_error(self, gain):
        """Signed relative error of the step gain against the nominal gain."""
        return self.output_step / self.input_step / gain - 1


@dataclass(frozen=True)
class Settling:
    step: Step
    time: float
    exit_time: object
    band: float


@dataclass(frozen=True)
class GainError:
    error: float
    gain: float
    step: Step


def _us(seconds):
    return f"{seconds * 1e6:.3f} us"


def _time_weighted_levels(time, values, fractions):
    weights = np.zeros_like(time)
    halves = np.diff(time) / 2
    weights[:-1] += halves
    weights[1:] += halves
    order = np.argsort(values, kind="stable")
    cumulative = np.cumsum(weights[order])
    cumulative /= cumulative[-1]
    index = np.minimum(np.searchsorted(cumulative, fractions), values.size - 1)
    return values[order][index]


def _check_periods(edges, period):
    lengths = np.diff(edges)
    median = np.median(lengths)
    if abs(median / period - 1) > MEDIAN_TOLERANCE:
        raise MeasurementError(
            f"median chop period {_us(median)} is {(median / period - 1) * 100:+.1f} % "
            f"off the nominal {_us(period)}"
        )
    deviation = lengths / period - 1
    worst = int(np.argmax(np.abs(deviation)))
    if abs(deviation[worst]) > PERIOD_TOLERANCE:
        raise MeasurementError(
            f"chop period from {_us(edges[worst])} lasts {_us(lengths[worst])}, "
            f"{deviation[worst] * 100:+.1f} % off the nominal {_us(period)}"
        )


def chop_edges(time, clock, period=CHOP_PERIOD):
    """Rising clock edges at mid-swing, checked against the nominal period."""
    trace = PiecewiseLinear(time, clock)
    low, high = _time_weighted_levels(trace.time, trace.values, [0.1, 0.9])
    if high - low < MIN_CLOCK_SWING:
        raise MeasurementError(f"clock swings only {high - low:.3g} V, not rail to rail")
    middle = (low + high) / 2
    margin = (high - low) / 4

    # Arm below the low threshold and fire above the high one, so ringing counts once
    state = np.zeros(trace.time.size, dtype=int)
    state[trace.values < middle - margin] = -1
    state[trace.values > middle + margin] = 1
    settled = np.flatnonzero(state)
    levels = state[settled]
    rises = np.flatnonzero((levels[:-1] == -1) & (levels[1:] == 1))

    # Interpolate the last mid-swing crossing of each rise
    edges = []
    for rise in rises:
        first, last = settled[rise], settled[rise + 1]
        values = trace.values[first:last + 1]
        index = first + np.flatnonzero((values[:-1] < middle) & (values[1:] >= middle))[-1]
        left, right = trace.values[index], trace.values[index + 1]
        step = trace.time[index + 1] - trace.time[index]
        edges.append(trace.time[index] + (middle - left) / (right - left) * step)
    edges = np.array(edges)

    if edges.size < 3:
        raise MeasurementError(f"only {edges.size} rising clock edges, at least 3 needed")
    _check_periods(edges, period)
    return edges


def last_exit(excess, grid, length):
    """Index of the last grid point outside the band and the bisected time of the exit after it."""
    outside = np.flatnonzero(excess(grid) > 0)
    if outside.size == 0:
        return None
    last = int(outside[-1])
    leave = grid[last]
    if last + 1 < grid.size:
        inside = grid[last + 1]
        while inside - leave > 1e-9 * length:
            middle = (leave + inside) / 2
            if excess(middle) > 0:
                leave = middle
            else:
                inside = middle
        leave = inside
    return last, leave


def period_means(time, values, edges):
    """Exact mean over each whole period between consecutive edges."""
    edges = np.asarray(edges, dtype=float)
    return PiecewiseLinear(time, values).mean(edges[:-1], edges[1:])


def moving_period_average(time, values, period, at=None):
    """Exact causal mean over one period ending at each time; returns (at, averages)."""
    trace = PiecewiseLinear(time, values)
    if at is None:
        at = trace.time[trace.time >= trace.start + period]
    at = np.asarray(at, dtype=float)
    if at.size and at.min() - period < trace.start - 1e-12 * period:
        raise MeasurementError("the average needs one whole period of data before each time")
    return at, trace.mean(at - period, at)


def _last_periods(edges, count):
    if count < 1:
        raise ValueError("at least one period is needed")
    available = edges.size - 1
    if available < count:
        raise MeasurementError(f"only {available} whole chop periods, {count} needed")
    return edges[-count - 1:]


def offset(time, clock, vid, period=CHOP_PERIOD, periods=4):
    """Mean of vid over the last whole periods, and its drift from the first half to the second."""
    if periods < 2:
        raise ValueError("the offset needs at least 2 periods")
    edges = chop_edges(time, clock, period)
    window = _last_periods(edges, periods)
    trace = PiecewiseLinear(time, vid)

    # Compare halves of whole periods, skipping the middle one when the count is odd
    half = periods // 2
    first = trace.mean(window[0], window[half])
    second = trace.mean(window[-half - 1], window[-1])

    return Offset(
        mean=float(trace.mean(window[0], window[-1])),
        drift=float(second - first),
        start=float(window[0]),
        stop=float(window[-1]),
        periods=periods,
    )


def ripple(time, clock, out, period=CHOP_PERIOD, periods=4):
    """Peak-to-peak of out over the last whole periods, less the line through their means."""
    if periods < 2:
        raise ValueError("the ripple needs at least 2 periods")
    edges = chop_edges(time, clock, period)
    window = _last_periods(edges, periods)
    trace = PiecewiseLinear(time, out)

    # Fit the drift line
    means = trace.mean(window[:-1], window[1:])
    centres = (window[:-1] + window[1:]) / 2
    origin = centres.mean()
    slope, intercept = np.polyfit(centres - origin, means, 1)

    sample_time, sample_values = trace.segment(window[0], window[-1])
    residual = sample_values - (intercept + slope * (sample_time - origin))
    return float(residual.max() - residual.min())


def _nearest_crossing(source, level, direction, near):
    crossings = source.crossings(level, direction)
    if crossings.size == 0:
        raise MeasurementError("vin never crosses halfway between its levels")
    return float(crossings[np.argmin(np.abs(crossings - near))])


def _step_windows(edges, instant, before, after):
    last = int(np.searchsorted(edges, instant, side="right")) - 1
    first_after = int(np.searchsorted(edges, instant, side="left"))
    count_before = max(last, 0)
    count_after = edges.size - 1 - first_after
    need_before = max(PERIODS_BEFORE_STEP, before)
    need_after = max(PERIODS_AFTER_STEP, after)
    if count_before < need_before:
        raise MeasurementError(
            f"only {count_before} whole chop periods before the step at {_us(instant)}, "
            f"{need_before} needed"
        )
    if count_after < need_after:
        raise MeasurementError(
            f"only {count_after} whole chop periods after the step at {_us(instant)}, "
            f"{need_after} needed"
        )
    return (edges[last - before], edges[last]), (edges[-after - 1], edges[-1])


def _step(time, clock, vin, out, period, before, after, inverted_ok=False):
    edges = chop_edges(time, clock, period)
    measured = (edges[-1] - edges[0]) / (edges.size - 1)
    source = PiecewiseLinear(time, vin)
    response = PiecewiseLinear(time, out)
    if edges.size - 1 < after + 1:
        raise MeasurementError(f"only {edges.size - 1} whole chop periods in the data")

    # Locate the step roughly where the period average of vin passes halfway
    initial = float(source.mean(edges[0], edges[1]))
    final = float(source.mean(edges[-after - 1], edges[-1]))
    if final == initial:
        raise MeasurementError("vin has no step")
    direction = 1 if final > initial else -1
    grid = source.time[source.time >= source.start + measured]
    averages = source.mean(grid - measured, grid)
    beyond = np.flatnonzero(direction * (averages - (initial + final) / 2) >= 0)
    if beyond.size == 0:
        raise MeasurementError("vin never crosses halfway between its levels")
    rough = grid[beyond[0]] - measured / 2
    instant = _nearest_crossing(source, (initial + final) / 2, direction, rough)

    # Refine the instant with the levels next to the step until its period stays put
    for _ in range(3):
        window_before, window_after = _step_windows(edges, instant, before, after)
        input_before = float(source.mean(*window_before))
        input_after = float(source.mean(*window_after))
        if input_after == input_before:
            raise MeasurementError("vin has no step")
        direction = 1 if input_after > input_before else -1
        refined = _nearest_crossing(source, (input_before + input_after) / 2, direction, instant)
        moved = np.searchsorted(edges, refined, side="right") != np.searchsorted(
            edges, instant, side="right"
        )
        instant = refined
        if not moved:
            break
    window_before, window_after = _step_windows(edges, instant, before, after)

    step = Step(
        time=instant,
        period=float(measured),
        input_before=float(source.mean(*window_before)),
        input_after=float(source.mean(*window_after)),
        output_before=float(response.mean(*window_before)),
        output_after=float(response.mean(*window_after)),
        before=tuple(float(edge) for edge in window_before),
        after=tuple(float(edge) for edge in window_after),
    )
    if not inverted_ok and np.sign(step.output_step) != np.sign(step.input_step):
        raise MeasurementError(
            f"inverted step: vin steps by {step.input_step * 1e3:+.4g} mV "
            f"but out by {step.output_step * 1e3:+.4g} mV"
        )
    return step, edges


def step_response(time, clock, vin, out, period=CHOP_PERIOD, before=1, after=2):
    """Levels of vin and out over whole periods before and after the single step of vin."""
    step, _ = _step(time, clock, vin, out, period, before, after)
    return step


def settling(time, clock, vin, out, period=CHOP_PERIOD, band=SETTLING_BAND):
    """Time from the step until the chop-period average of out stays within band of its step."""
    step, _ = _step(time, clock, vin, out, period, before=1, after=2)
    response = PiecewiseLinear(time, out)
    length = step.period
    half_width = band * abs(step.output_step)

    def excess(at):
        return np.abs(response.mean(at - length, at) - step.output_after) - half_width

    # Evaluate the average at every breakpoint after the step
    # Start at the step rather than one period later, where the window first holds no
    # old level. A response that settles within that first period would read 0 us.
    grid = np.union1d(response.time, response.time + length)
    grid = grid[(grid > step.time) & (grid <= response.stop)]
    found = last_exit(excess, grid, length)
    if found is None:
        return Settling(step=step, time=0.0, exit_time=None, band=half_width)
    last, leave = found

    if leave >= step.after[0]:
        raise MeasurementError(
            f"not settled: the chop-period average of out is still "
            f"{(excess(grid[last]) + half_width) * 1e3:.4g} mV from its final level at "
            f"{_us(grid[last])}, within the last 2 periods (band {half_width * 1e3:.4g} mV)"
        )
    return Settling(
        step=step, time=float(leave - step.time), exit_time=float(leave), band=half_width
    )


def gain_error(time, clock, vin, out, gain, period=CHOP_PERIOD, periods=4):
    """Step gain error from whole-period means before and after the step of vin.

    An inverted step is a gain error below -100 % rather than a refusal, because the
    gain is still defined and an amplifier with the wrong sign must fail its row.
    """
    step, _ = _step(time, clock, vin, out, period, before=periods, after=periods, inverted_ok=True)
    return GainError(error=float(step.gain_error(gain)), gain=gain, step=step)
