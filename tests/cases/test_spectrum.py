"""Spectrum measurements on synthetic records."""

import numpy as np
import pytest

from crisp_chop.spectrum import SpectrumError, floor, lock_in, spectrum, tone

RATE = 400e3
SECONDS = 0.1


def record(*tones, density=0.0, offset=0.0, seed=1, rate=RATE):
    time = np.arange(int(rate * SECONDS)) / rate
    values = np.full(time.size, offset)
    for amplitude, frequency in tones:
        values = values + amplitude * np.sin(2 * np.pi * frequency * time + 0.3)
    if density:
        generator = np.random.default_rng(seed)
        values = values + density * np.sqrt(rate / 2) * generator.standard_normal(time.size)
    return time, values


def test_tone_amplitude_is_its_peak():
    result = spectrum(*record((2e-3, 20e3), (0.5e-3, 40e3)))
    assert tone(result, 20e3) == pytest.approx(2e-3, rel=0.02)
    assert tone(result, 40e3) == pytest.approx(0.5e-3, rel=0.02)


def test_tones_in_both_orders_keep_their_sizes():
    result = spectrum(*record((0.5e-3, 20e3), (2e-3, 40e3)))
    assert tone(result, 20e3) == pytest.approx(0.5e-3, rel=0.02)
    assert tone(result, 40e3) == pytest.approx(2e-3, rel=0.02)


def test_white_floor_reads_its_density():
    result = spectrum(*record(density=100e-9))
    assert floor(result, (1e3, 10e3)) == pytest.approx(100e-9, rel=0.1)


def test_floor_tells_a_factor_of_two():
    low = floor(spectrum(*record(density=50e-9)), (1e3, 10e3))
    high = floor(spectrum(*record(density=100e-9)), (1e3, 10e3))
    assert high / low == pytest.approx(2, rel=0.1)


def test_offset_is_left_out_of_the_spectrum():
    result = spectrum(*record((1e-3, 1e3), offset=0.9))
    assert result.amplitude[0] < 1e-9
    assert tone(result, 1e3) == pytest.approx(1e-3, rel=0.02)


def test_lock_in_reads_one_frequency():
    time, values = record((3e-3, 20e3), (1e-3, 40e3), offset=0.5, rate=20e6)
    assert lock_in(time, values, 20e3, 10e-3, 10.2e-3) == pytest.approx(3e-3, rel=1e-3)
    assert lock_in(time, values, 40e3, 10e-3, 10.2e-3) == pytest.approx(1e-3, rel=1e-3)


def test_lock_in_needs_a_whole_cycle():
    time, values = record((3e-3, 20e3))
    with pytest.raises(SpectrumError):
        lock_in(time, values, 20e3, 10e-3, 10.04e-3)


def test_lock_in_refuses_a_window_outside_the_record():
    time, values = record((3e-3, 20e3))
    with pytest.raises(SpectrumError):
        lock_in(time, values, 20e3, SECONDS - 50e-6, SECONDS + 50e-6)


def test_uneven_sampling_fails():
    time, values = record((1e-3, 1e3))
    time = time.copy()
    time[100] += 0.5 / RATE
    with pytest.raises(SpectrumError):
        spectrum(time, values)


def test_garbled_value_fails():
    time, values = record((1e-3, 1e3))
    values = values.copy()
    values[50] = np.nan
    with pytest.raises(SpectrumError):
        spectrum(time, values)


def test_short_record_fails():
    with pytest.raises(SpectrumError):
        spectrum(np.arange(8.0), np.zeros(8))
