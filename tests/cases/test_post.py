"""Post command run end to end."""

import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT


def post(*arguments, signoff_dir=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run(
        [sys.executable, "-m", "crisp_chop.post", *arguments],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )


def figures(run):
    pairs = [line.split(" = ") for line in run.stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


def test_offset_prints_figures(expected):
    run = post("offset", "--file", str(CASES / "offset_negative.txt"))
    assert run.returncode == 0, run.stderr
    answer = expected["offset_negative"]
    printed = figures(run)
    assert list(printed) == ["offset_uv", "offset_signed_uv", "offset_drift_uv", "ripple_mvpp"]
    assert printed["offset_uv"] == pytest.approx(-answer["offset_uv"], abs=1e-3)
    assert printed["offset_signed_uv"] == pytest.approx(answer["offset_uv"], abs=1e-3)
    assert printed["ripple_mvpp"] == pytest.approx(answer["ripple_mvpp"], abs=1e-3)
    assert "offset: averaging 4 periods from" in run.stderr


def test_settle_prints_figures(expected):
    answer = expected["settle"]
    stop = f"{answer['stop_us']}e-6"
    run = post("settle", "--stop", stop, "--file", str(CASES / "settle.txt"))
    assert run.returncode == 0, run.stderr
    printed = figures(run)
    assert printed["settle_us"] == pytest.approx(answer["settle_us"], abs=0.05)
    assert printed["gain_error_pct"] == pytest.approx(-answer["gain_error_signed_pct"], abs=1e-4)


def test_gain100_reads_signoff_dir(expected):
    run = post("gain100", signoff_dir=CASES)
    assert run.returncode == 0, run.stderr
    printed = figures(run)
    answer = expected["gain100"]["gain_error_signed_pct"]
    assert printed["gain_error_signed_pct"] == pytest.approx(answer, abs=1e-4)
    assert printed["gain_error_pct"] == pytest.approx(abs(answer), abs=1e-4)


def test_gain100_reports_an_inverted_step_as_gain_error():
    run = post("gain100", "--gain", "10", "--periods", "2", "--file", str(CASES / "inverted_step.txt"))
    assert run.returncode == 0, run.stderr
    printed = figures(run)
    assert printed["gain_error_signed_pct"] == pytest.approx(-199.98, abs=0.01)
    assert printed["gain_error_pct"] == pytest.approx(199.98, abs=0.01)


@pytest.mark.parametrize(
    "bench, name, extra, message",
    [
        ("offset", "halved_period", [], "median chop period 25.000 us is -50.0 %"),
        ("offset", "uneven_late", [], "chop period from 50.005 us lasts 44.000 us"),
        ("settle", "inverted_step", [], "inverted step: vin steps by +50 mV"),
        ("settle", "truncated_row", [], "truncated_row.txt:649: 2 fields"),
        ("offset", "garbled", [], "garbled.txt:189: out field '8.995O319593e-01'"),
        ("settle", "settle_unsettled", [], "not settled"),
        ("settle", "settle_unsettled", ["--stop", "718.5e-6"], "(truncated run)"),
        ("settle", "offset_positive", [], "no column vin"),
        ("offset", "missing", [], "missing.txt: no such file"),
        ("offset", "offset_positive", ["--periods", "20"], "only 10 whole chop periods"),
    ],
)
def test_failure_prints_message_and_no_figure(bench, name, extra, message):
    run = post(bench, *extra, "--file", str(CASES / f"{name}.txt"))
    assert run.returncode == 1
    assert run.stdout == ""
    assert f"crisp_chop.post: {bench}: " in run.stderr
    assert message in run.stderr
    assert "Traceback" not in run.stderr


def test_bad_option_fails():
    run = post("offset", "--gain", "10", "--file", str(CASES / "offset_positive.txt"))
    assert run.returncode == 2
    assert run.stdout == ""
    assert "--gain does not apply to offset" in run.stderr
