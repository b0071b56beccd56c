"""Chop-period measurements on synthetic waveforms."""

import numpy as np
import pytest

from crisp_chop import (
    CHOP_PERIOD,
    MeasurementError,
    chop_edges,
    gain_error,
    moving_period_average,
    offset,
    period_means,
    ripple,
    settling,
)


def settle_of(wave):
    return settling(wave.time, wave["clock"], wave["vin"], wave["out"])


def test_edges_are_rising_clock_edges(expected, case):
    for name in ("offset_positive", "offset_negative"):
        wave = case(name)
        edges = chop_edges(wave.time, wave["clock"])
        answer = expected[name]
        assert edges.size == answer["edges"]
        assert edges[0] * 1e6 == pytest.approx(answer["first_edge_us"], abs=1e-4)
        assert edges[-1] * 1e6 == pytest.approx(answer["last_edge_us"], abs=1e-4)


@pytest.mark.parametrize("name", ["offset_positive", "offset_negative"])
def test_offset_and_drift_keep_their_sign(expected, case, name):
    wave = case(name)
    result = offset(wave.time, wave["clock"], wave["vid"])
    assert result.mean * 1e6 == pytest.approx(expected[name]["offset_uv"], abs=1e-3)
    assert result.drift * 1e6 == pytest.approx(expected[name]["offset_drift_uv"], abs=1e-3)
    assert result.periods == 4


@pytest.mark.parametrize(
    "name", ["offset_positive", "offset_negative", "ripple_max_early", "ripple_max_late"]
)
def test_ripple_spans_worst_peak_and_trough(expected, case, name):
    wave = case(name)
    peak_to_peak = ripple(wave.time, wave["clock"], wave["out"])
    assert peak_to_peak * 1e3 == pytest.approx(expected[name]["ripple_mvpp"], abs=1e-4)


def test_period_averages_cancel_chopping(expected, case):
    wave = case("offset_positive")
    edges = chop_edges(wave.time, wave["clock"])
    means = period_means(wave.time, wave["vid"], edges)
    assert means.size == expected["offset_positive"]["edges"] - 1
    assert np.allclose(means * 1e6, 12.5, atol=1e-3)
    _, averages = moving_period_average(wave.time, wave["vid"], CHOP_PERIOD, [120e-6, 333e-6])
    assert np.allclose(averages * 1e6, 12.5, atol=1e-2)
    with pytest.raises(MeasurementError, match="one whole period of data"):
        moving_period_average(wave.time, wave["vid"], CHOP_PERIOD, [40e-6])


def test_ripple_matches_construction(expected, case):
    wave = case("offset_negative")
    peak_to_peak = ripple(wave.time, wave["clock"], wave["out"])
    construction = expected["offset_negative"]["ripple_construction_mvpp"]
    assert peak_to_peak * 1e3 == pytest.approx(construction, abs=1e-3)


@pytest.mark.parametrize("name", ["uneven_early", "uneven_late"])
def test_uneven_period_names_the_worst(expected, case, name):
    wave = case(name)
    answer = expected[name]
    with pytest.raises(MeasurementError) as error:
        chop_edges(wave.time, wave["clock"])
    assert (
        f"chop period from {answer['worst_start_us']:.3f} us lasts "
        f"{CHOP_PERIOD * 1e6 * (1 + answer['worst_deviation_pct'] / 100):.3f} us, "
        f"{answer['worst_deviation_pct']:+.1f} % off"
    ) in str(error.value)


def test_halved_period_fails(case):
    wave = case("halved_period")
    with pytest.raises(MeasurementError) as error:
        offset(wave.time, wave["clock"], wave["vid"])
    assert "median chop period 25.000 us is -50.0 % off the nominal 50.000 us" in str(
        error.value
    )
    result = offset(wave.time, wave["clock"], wave["vid"], period=CHOP_PERIOD / 2)
    assert result.mean * 1e6 == pytest.approx(10.0, abs=1e-3)


@pytest.mark.parametrize("name", ["settle", "settle_large_first", "settle_small_first"])
def test_settling_time_and_gain(expected, case, name):
    answer = expected[name]
    result = settle_of(case(name))
    assert result.step.time * 1e6 == pytest.approx(answer["step_us"], abs=1e-3)
    assert result.time * 1e6 == pytest.approx(answer["settle_us"], abs=0.05)
    assert result.step.gain_error(10.0) * 100 == pytest.approx(
        answer["gain_error_signed_pct"], abs=1e-4
    )


def test_fast_step_settles_after_one_period():
    # Build an ideal gain of 10 with chopper ripple, slowed only by the averaging
    time = np.linspace(0.0, 800e-6, 80001)
    clock = 1.8 * ((time % CHOP_PERIOD) < CHOP_PERIOD / 2)
    vin = np.where(time < 200e-6, 0.88, 0.93)
    out = 10 * vin + 1e-3 * (2 * (clock > 0.9) - 1)
    result = settling(time, clock, vin, out)
    assert result.time * 1e6 == pytest.approx(49.95, abs=0.02)


def test_gain100_downward_step(expected, case):
    wave = case("gain100")
    result = gain_error(wave.time, wave["clock"], wave["vin"], wave["out"], 100.0)
    assert result.step.input_step < 0
    assert result.step.time * 1e6 == pytest.approx(expected["gain100"]["step_us"], abs=1e-3)
    assert result.error * 100 == pytest.approx(
        expected["gain100"]["gain_error_signed_pct"], abs=1e-4
    )


def test_inverted_step_fails(case):
    with pytest.raises(MeasurementError) as error:
        settle_of(case("inverted_step"))
    assert "inverted step: vin steps by +50 mV but out by -499.9 mV" in str(error.value)


def test_unsettled_run_fails(case):
    with pytest.raises(MeasurementError) as error:
        settle_of(case("settle_unsettled"))
    assert "not settled: the chop-period average of out is still" in str(error.value)
    assert "within the last 2 periods" in str(error.value)
