"""Real-number model runs in Icarus."""

import dataclasses
import math

import pytest

from crisp_chop import model
from crisp_chop.extract import ExtractError, Parameters
from crisp_chop.measure import settling
from crisp_chop.waveform import read_waveform

# Rounded block figures at tt, typed in for the tests
TT = dict(
    vdd=1.8, temp=27.0, fchop=20e3, gap=100e-9, rs=10e3, cload=20e-12, network=1.0,
    gm1=27.6e-6, i1_sink=2.85e-6, i1_source=0.47e-6, vos1=-0.02e-3, g1=7.5e-9, c1=0.273e-12, cin=3.21e-12,
    gm2=85.3e-6, g2=0.648e-6, i2_max=4.30e-6, c2=0.131e-12, cc=14.85e-12, rnull=20.8e3,
    gm3=5.96e-6, i3_max=0.232e-6, vos3=0.0, r3_stage=1.55e9, cp=40.9e-15,
    gmi=44.1e-6, gi=0.290e-6, rz=1.94e6, cint=39.85e-12, cmatch=39.84e-12,
    c_int_in=1.08e-12, c_int_out=82e-15, en1=65e-9, en3=124e-9,
)


def step(tmp_path, input_step=50e-3, **changes):
    parameters = Parameters(**{**TT, **changes})
    text = model.overrides(parameters, 10, network=parameters.network)
    model.run(model.STEP_BENCH, tmp_path, text,
              {"VDD": parameters.vdd, "STEP": input_step, "WAVEFORM": '"model_settle.txt"'},
              report=lambda _: None)
    wave = read_waveform(tmp_path / "model_settle.txt", ("time", "clock", "vin", "out"))
    return settling(wave.time, wave["clock"], wave["vin"], wave["out"])


def test_step_has_the_closed_loop_gain(tmp_path):
    result = step(tmp_path)
    assert result.step.input_step == pytest.approx(50e-3, rel=1e-3)
    assert abs(result.step.gain_error(10)) < 1e-3
    assert 300e-6 < result.time < 900e-6


def test_doubled_rz_slows_the_tail(tmp_path):
    nominal = step(tmp_path / "nominal")
    doubled = step(tmp_path / "doubled", rz=2 * TT["rz"])
    assert doubled.time > 1.3 * nominal.time


def test_falling_step_slews_on_the_source_limit(tmp_path):
    rising = step(tmp_path / "rising")
    falling = step(tmp_path / "falling", input_step=-50e-3)
    even = step(tmp_path / "even", input_step=-50e-3, i1_source=TT["i1_sink"])
    print(f"rising {rising.time * 1e6:.1f} us, falling {falling.time * 1e6:.1f} us, "
          f"falling with the sink limit both ways {even.time * 1e6:.1f} us")
    assert falling.step.input_step == pytest.approx(-50e-3, rel=1e-3)
    assert falling.step.output_step == pytest.approx(-0.5, rel=1e-2)
    assert falling.time > 1.1 * rising.time
    assert even.time == pytest.approx(rising.time, rel=0.03)


def test_inverted_chopped_path_is_refused_as_a_parameter():
    with pytest.raises(ExtractError):
        Parameters(**{**TT, "gm3": -TT["gm3"]})


def test_overrides_refuse_a_value_that_is_not_finite():
    parameters = Parameters(**TT)
    broken = dataclasses.replace(parameters)
    object.__setattr__(broken, "cint", math.nan)
    with pytest.raises(model.ModelError):
        model.overrides(broken, 10)


def test_overrides_carry_the_gain_network():
    text = model.overrides(Parameters(**TT), 100, network=1.1)
    assert f".RF({990e3 * 1.1!r})" in text
    assert f".RG({10e3 * 1.1!r})" in text
