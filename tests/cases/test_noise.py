"""Chopped-path noise estimate."""

import pytest

from conftest import CASES
from crisp_chop import NoiseError, chopped_path_noise, read_summary
from test_post import post, figures


def test_chopped_path_is_referred_to_the_input(expected):
    answer = expected["noise_summary"]
    summary = read_summary(CASES / "noise_summary.txt")
    estimate = chopped_path_noise(summary, answer["temp"])
    print(f"chopped {estimate.chopped * 1e9:.3f} nV/rtHz, added {estimate.added * 1e9:.3f} nV/rtHz")
    assert estimate.chopped * 1e9 == pytest.approx(answer["chopped_nv"], rel=1e-6)
    assert estimate.added * 1e9 == pytest.approx(answer["added_nv"], rel=1e-6)
    assert estimate.total * 1e9 == pytest.approx(answer["input_nv"], rel=1e-6)


def test_added_noise_follows_temperature(expected):
    summary = read_summary(CASES / "noise_summary.txt")
    cold = chopped_path_noise(summary, -40.0)
    hot = chopped_path_noise(summary, 85.0)
    assert (hot.added / cold.added) ** 2 == pytest.approx((85 + 273.15) / (-40 + 273.15))
    assert hot.chopped == cold.chopped


def test_post_prints_noise_figures(expected):
    answer = expected["noise_summary"]
    run = post("noise", "--temp", "27", "--file", str(CASES / "noise_summary.txt"))
    assert run.returncode == 0, run.stderr
    printed = figures(run)
    assert printed["input_nv"] == pytest.approx(answer["input_nv"], rel=1e-5)
    assert printed["chopped_nv"] == pytest.approx(answer["chopped_nv"], rel=1e-5)


@pytest.mark.parametrize(
    "name, message",
    [
        ("noise_missing_device", "add to"),
        ("noise_garbled", ":7:"),
        ("noise_noisy_body", "count it twice"),
        ("noise_noisy_extracted_body", "count it twice"),
        ("no_such_summary", "cannot read"),
    ],
)
def test_bad_summaries_fail(name, message):
    run = post("noise", "--temp", "27", "--file", str(CASES / f"{name}.txt"))
    assert run.returncode == 1
    assert message in run.stderr
    assert run.stdout == ""


def test_noise_needs_a_temperature():
    run = post("noise", "--file", str(CASES / "noise_summary.txt"))
    assert run.returncode == 2
    assert "SIGNOFF_TEMP" in run.stderr


def test_noise_refuses_waveform_options():
    run = post("noise", "--temp", "27", "--stop", "1e-3", "--file", str(CASES / "noise_summary.txt"))
    assert run.returncode == 2
    assert "--stop does not apply to noise" in run.stderr
