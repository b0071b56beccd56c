"""Characterization figures on synthetic data."""

import ast
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from crisp_chop import MeasurementError, read_waveform
from crisp_chop.characterize import (
    common_mode_range,
    excursions,
    lock_in,
    output_swing,
    overload_recovery,
    powerup,
    ramp_common_mode,
    ramp_end,
    ramp_parts,
    ramp_swing,
    rejection,
)


def answers(name):
    found = {}
    for line in (CASES / f"char_{name}.txt").read_text().splitlines():
        if line.startswith("# expect "):
            key, _, value = line[len("# expect "):].partition(" = ")
            found[key] = ast.literal_eval(value)
    return found


def wave(name):
    return read_waveform(CASES / f"char_{name}.txt")


def run(*arguments):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run(
        [sys.executable, "-m", "crisp_chop.characterize", *arguments],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120,
    )


def printed(result):
    pairs = [line.split(" = ") for line in result.stdout.splitlines() if " = " in line]
    return {name: float(value) for name, value in pairs}


# Output swing

def test_swing_reads_each_edge_on_its_own_ramp():
    data, expected = wave("swing"), answers("swing")
    result = ramp_swing(data["vin"], data["out"], 0.9)
    assert result.low == pytest.approx(expected["out_low_v"], abs=1e-6)
    assert result.high == pytest.approx(expected["out_high_v"], abs=1e-6)
    assert result.reference == pytest.approx(10.0, rel=1e-6)


def test_swing_edges_of_a_monotonic_sweep_in_either_direction():
    data = wave("swing")
    (vin, out), = [part for part in ramp_parts(data["vin"], data["out"])[1:]]
    for order in (slice(None), slice(None, None, -1)):
        result = output_swing(vin[order], out[order], 0.9)
        assert result.low == pytest.approx(answers("swing")["out_low_v"], abs=1e-6)
        assert result.high == pytest.approx(answers("swing")["out_high_v"] + 0.8e-3, abs=1e-6)


@pytest.mark.parametrize("scale, gain", [(2, "20"), (-1, "-10")])
def test_swing_refuses_doubled_or_inverted_gain(scale, gain):
    data = wave("swing")
    out = 0.9 + scale * (data["out"] - 0.9)
    with pytest.raises(MeasurementError, match=f"incremental gain {gain} at 0.9 V is not near the nominal 10"):
        ramp_swing(data["vin"], out, 0.9)


def test_swing_that_never_limits_fails():
    data = wave("swing")
    kept = (data["out"] > 0.3) & (data["out"] < 1.5)
    with pytest.raises(MeasurementError, match="the limits hold to the lower end of the sweep at 0.3004 V"):
        ramp_swing(data["vin"][kept], data["out"][kept], 0.9)


def test_ramp_parts_keep_the_end_of_a_pause():
    vin = np.array([0.3, 0.3, 0.3, 0.31, 0.32, 0.31, 0.29])
    out = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    (rise_in, rise_out), (fall_in, fall_out) = ramp_parts(vin, out)
    assert list(rise_in) == [0.3, 0.31, 0.32] and list(rise_out) == [2.0, 3.0, 4.0]
    assert list(fall_in) == [0.29, 0.31, 0.32] and list(fall_out) == [6.0, 5.0, 4.0]
    with pytest.raises(MeasurementError, match="does not rise steadily"):
        ramp_parts(np.array([0.3, 0.32, 0.31, 0.33, 0.2]), out[:5])


# Common-mode range

def test_common_mode_edges_from_three_passes():
    data, expected = wave("cmrange"), answers("cmrange")
    result = ramp_common_mode(data["common"], data["vid"], data["out"], data["trim"])
    assert result.low == pytest.approx(expected["cm_low_v"], abs=1e-9)
    assert result.high == pytest.approx(expected["cm_high_v"], abs=1e-9)
    assert (result.low_check, result.high_check) == ("offset", "gain")
    assert result.reference * 1e6 == pytest.approx(3.2, abs=1e-6)


def test_common_mode_passes_in_any_order():
    data, expected = wave("cmrange"), answers("cmrange")
    size = data["trim"].size // 3
    order = np.concatenate((np.arange(2 * size, 3 * size), np.arange(size), np.arange(size, 2 * size)))
    columns = [data[name][order] for name in ("common", "vid", "out", "trim")]
    result = ramp_common_mode(*columns)
    assert result.high == pytest.approx(expected["cm_high_v"], abs=1e-9)


def test_common_mode_with_swapped_trim_fails():
    data = wave("cmrange")
    with pytest.raises(MeasurementError, match="out is not higher"):
        ramp_common_mode(data["common"], data["vid"], data["out"], -data["trim"])
    with pytest.raises(MeasurementError, match="more than one pass with out centre"):
        ramp_common_mode(data["common"], data["vid"], data["out"], np.minimum(data["trim"], 0))


def without_upper_limits(data):
    common, out = data["common"], data["out"]
    return (data["vid"] + 0.002 * np.maximum(common - 1.5, 0.0)
            - (out - 0.9) * 0.002 * np.maximum(common - 1.2, 0.0))


def test_common_mode_edge_beyond_the_sweep(tmp_path):
    data, expected = wave("cmrange"), answers("cmrange")
    columns = (data["common"], without_upper_limits(data), data["out"], data["trim"])
    result = ramp_common_mode(*columns, require=False)
    assert result.low == pytest.approx(expected["cm_low_v"], abs=1e-9)
    assert result.high is None and result.high_check == "1.6 V"
    with pytest.raises(MeasurementError, match="the limits hold to the upper end of the sweep at 1.6 V"):
        ramp_common_mode(*columns)

    # Print the lower edge and an error line in place of the upper one
    path = tmp_path / "cmrange.txt"
    np.savetxt(path, np.column_stack((data.time, *columns)), header="time common vid out trim", comments="")
    result = run("cmrange", "--file", str(path))
    assert result.returncode == 1
    assert printed(result) == pytest.approx({"cm_low_v": expected["cm_low_v"]}, abs=1e-5)
    assert "error: cmrange: cm_high_v: the limits hold to the upper end of the sweep at 1.6 V" in result.stdout


def fall_of_first_pass(data):
    first = data["trim"] == 0
    return ramp_parts(data["common"][first], data["vid"][first])[1]


def test_common_mode_offset_edges_hold_either_sign():
    expected = answers("cmrange")
    common, vid = fall_of_first_pass(wave("cmrange"))
    for sign in (1, -1):
        result = common_mode_range(common, sign * vid)
        assert result.low == pytest.approx(expected["cm_low_v"], abs=1e-9)
        assert result.high == pytest.approx(expected["offset_high_v"], abs=1e-9)
        assert result.reference * 1e6 == pytest.approx(sign * -2.8, abs=1e-6)
        assert (result.low_check, result.high_check) == ("offset", "offset")


def test_common_mode_centre_outside_fails():
    common, vid = fall_of_first_pass(wave("cmrange"))
    with pytest.raises(MeasurementError, match="outside the sweep"):
        common_mode_range(common, vid, centre=2.5)


# Power-up

def test_powerup_from_the_end_of_the_ramp():
    data = wave("powerup")
    assert ramp_end(data.time, data["supply"]) * 1e6 == pytest.approx(55.0, abs=1e-3)
    result = powerup(data.time, data["clock"], data["supply"], data["out"])
    assert result.time * 1e6 == pytest.approx(answers("powerup")["powerup_us"], abs=0.05)


def test_powerup_band_is_relative_to_the_final_level():
    data = wave("powerup")
    tight = powerup(data.time, data["clock"], data["supply"], data["out"], band=0.5e-3)
    loose = powerup(data.time, data["clock"], data["supply"], data["out"], band=2e-3)
    assert tight.band == pytest.approx(loose.band / 4)
    assert tight.time > loose.time + 30e-6


def test_powerup_unsettled_fails():
    data = wave("powerup")
    kept = data.time <= 420e-6
    with pytest.raises(MeasurementError, match="not settled"):
        powerup(data.time[kept], data["clock"][kept], data["supply"][kept], data["out"][kept])


# Overload

def test_overload_recoveries_at_each_rail():
    data, expected = wave("overload"), answers("overload")
    found = excursions(data.time, data["vin"])
    assert [event.direction for event in found] == [1, -1]
    assert [event.release * 1e6 for event in found] == pytest.approx([210.0, 910.0], abs=1e-3)
    assert found[0].stop == pytest.approx(found[1].start)
    times = [overload_recovery(data.time, data["clock"], data["out"], event).time * 1e6 for event in found]
    assert times == pytest.approx([expected["overload_us"], expected["overload_low_us"]], abs=0.05)


def test_overload_toward_the_wrong_rail_fails():
    data = wave("overload")
    event = excursions(data.time, data["vin"])[0]
    with pytest.raises(MeasurementError, match="toward the top rail"):
        overload_recovery(data.time, data["clock"], 1.8 - data["out"], event)


def test_overload_without_return_fails():
    data = wave("overload")
    kept = data.time <= 850e-6
    with pytest.raises(MeasurementError, match="does not return"):
        excursions(data.time[kept], data["vin"][kept])


# Rejection

def rejection_of(columns, **changes):
    expected = answers("rejection")
    settings = dict(
        events=tuple(expected["events"]), frequency=expected["frequency"],
        cycles=expected["cycles"], periods=expected["periods"],
    )
    settings.update(changes)
    return rejection(columns.time, columns["clock"], columns["supply"], columns["common"],
                     columns["out"], **settings)


def test_rejection_figures():
    expected = answers("rejection")
    result = rejection_of(wave("rejection"))
    assert result.psrr_dc_db == pytest.approx(expected["psrr_dc_db"], abs=1e-4)
    assert result.cmrr_dc_db == pytest.approx(expected["cmrr_dc_db"], abs=1e-4)
    assert result.psrr_1k_db == pytest.approx(expected["psrr_1k_db"], abs=0.01)
    assert result.cmrr_1k_db == pytest.approx(expected["cmrr_1k_db"], abs=0.01)
    assert result.supply_shift < 0 < result.common_shift


def test_rejection_uses_the_measured_stimulus():
    data = wave("rejection")
    data.columns["supply"] = 1.8 + 2 * (data["supply"] - 1.8)
    result = rejection_of(data)
    assert result.psrr_dc_db == pytest.approx(answers("rejection")["psrr_dc_db"] + 20 * np.log10(2), abs=1e-4)
    assert result.psrr_1k_db == pytest.approx(answers("rejection")["psrr_1k_db"] + 20 * np.log10(2), abs=0.01)


def test_rejection_with_the_wrong_schedule_fails():
    data = wave("rejection")
    events = answers("rejection")["events"]
    with pytest.raises(MeasurementError, match="supply step is only"):
        rejection_of(data, events=(events[1], events[1] + 150e-6, *events[2:]))
    with pytest.raises(MeasurementError, match="comes with"):
        rejection_of(data, events=(events[0], events[2], events[1], *events[3:]))


def test_lock_in_reads_peak_amplitude_and_phase():
    rng = np.random.default_rng(3)
    time = np.sort(np.concatenate(([0.0, 3e-3], rng.uniform(0, 3e-3, 60000))))
    square = 1e-3 * np.sign(np.sin(2 * np.pi * 20e3 * time))
    values = 0.7 + 2e-3 * np.sin(2 * np.pi * 1e3 * time + 0.4) + square
    phasor = lock_in(time, values, 1e3, 0.6e-3, 2)
    assert abs(phasor) == pytest.approx(2e-3, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(0.4 - np.pi / 2 + 2 * np.pi * 1e3 * 0.6e-3, abs=1e-3)
    with pytest.raises(MeasurementError, match="outside the data"):
        lock_in(time, values, 1e3, 1.5e-3, 2)
    with pytest.raises(ValueError):
        lock_in(time, values, 1e3, 0.0, 0)


# Command line

@pytest.mark.parametrize(
    "bench, names",
    [
        ("swing", ["out_low_v", "out_high_v"]),
        ("cmrange", ["cm_low_v", "cm_high_v"]),
        ("powerup", ["powerup_us"]),
        ("overload", ["overload_us", "overload_low_us"]),
    ],
)
def test_command_prints_figures(bench, names):
    result = run(bench, "--file", str(CASES / f"char_{bench}.txt"))
    assert result.returncode == 0, result.stdout + result.stderr
    figures = printed(result)
    assert list(figures) == names
    expected = answers(bench)
    for name in names:
        assert figures[name] == pytest.approx(expected[name], rel=1e-5, abs=0.05)
    assert f"{bench}: reading" in result.stderr


def test_command_prints_error_in_place_of_one_figure(tmp_path):
    lines = (CASES / "char_overload.txt").read_text().splitlines()
    kept = [line for line in lines if line.startswith("#") or not line.split()[0][0].isdigit()
            or float(line.split()[0]) <= 1.2e-3]
    path = tmp_path / "overload.txt"
    path.write_text("\n".join(kept) + "\n")
    result = run("overload", "--file", str(path))
    assert result.returncode == 1
    assert list(printed(result)) == ["overload_us"]
    assert "error: overload: overload_low_us: not settled" in result.stdout


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["powerup", "--file", "tests/cases/missing.txt"], "error: powerup: tests/cases/missing.txt: no such file"),
        (["powerup", "--stop", "1e-3", "--file", "tests/cases/char_powerup.txt"], "(truncated run)"),
        (["swing", "--file", "tests/cases/char_cmrange.txt"], "error: swing: "),
        (["rejection", "--file", "tests/cases/char_rejection.txt"], "error: rejection: "),
    ],
)
def test_command_failure_prints_no_figure(arguments, message):
    result = run(*arguments)
    assert result.returncode == 1
    assert printed(result) == {}
    assert message in result.stdout
    assert "Traceback" not in result.stdout + result.stderr


def test_command_refuses_garbled_data(tmp_path):
    lines = (CASES / "char_cmrange.txt").read_text().splitlines()
    lines[300] = lines[300].replace("e-", "x-", 1)
    path = tmp_path / "cmrange.txt"
    path.write_text("\n".join(lines) + "\n")
    result = run("cmrange", "--file", str(path))
    assert result.returncode == 1
    assert printed(result) == {}
    assert "cmrange.txt:301: " in result.stdout and "is not a number" in result.stdout


def test_command_refuses_a_negative_stop():
    result = run("swing", "--stop=-1e-3", "--file", str(CASES / "char_swing.txt"))
    assert result.returncode == 2
    assert "--stop must be positive" in result.stderr
