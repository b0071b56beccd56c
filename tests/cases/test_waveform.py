"""Waveform file reader."""

import numpy as np
import pytest

from conftest import CASES
from crisp_chop import PiecewiseLinear, WaveformError, check_stop, read_waveform


def test_reads_columns_after_banner():
    wave = read_waveform(CASES / "offset_positive.txt", ("time", "clock", "vid", "out"))
    assert wave.names == ("time", "clock", "vid", "out")
    assert len(wave) == 604
    assert wave.time[0] == 0.0 and wave.time[-1] == pytest.approx(520e-6, abs=1e-15)
    assert wave["clock"].max() == pytest.approx(1.8)


def test_garbled_field_names_line_and_text(expected):
    garbled = expected["garbled"]
    with pytest.raises(WaveformError) as error:
        read_waveform(CASES / "garbled.txt")
    message = f":{garbled['line']}: out field '{garbled['field']}' is not a number"
    assert message in str(error.value)


def test_truncated_row_names_line(expected):
    line = expected["truncated_row"]["line"]
    with pytest.raises(WaveformError) as error:
        read_waveform(CASES / "truncated_row.txt")
    message = f":{line}: 2 fields where the header has 4 (truncated or garbled row)"
    assert message in str(error.value)


def test_row_cut_inside_last_number_fails(tmp_path):
    # Cut the last number short so the row keeps its field count
    text = (CASES / "settle.txt").read_text()
    path = tmp_path / "settle.txt"
    path.write_text(text[:-8])
    rows = text.count("\n")
    with pytest.raises(WaveformError) as error:
        read_waveform(path)
    assert f":{rows}: last row has no line end (truncated file)" in str(error.value)


def test_missing_column_and_file(tmp_path):
    with pytest.raises(WaveformError) as error:
        read_waveform(CASES / "settle.txt", ("vid",))
    assert "no column vid (the header has time clock vin out)" in str(error.value)
    with pytest.raises(WaveformError) as error:
        read_waveform(tmp_path / "offset.txt")
    assert "offset.txt: no such file" in str(error.value)


def test_headerless_and_nan_files(tmp_path):
    path = tmp_path / "bare.txt"
    path.write_text("0 0 1\n1 1 2\n")
    with pytest.raises(WaveformError) as error:
        read_waveform(path)
    assert "no header of vector names (set wr_vecnames" in str(error.value)

    rows = "".join(f"{index} 0 {'nan' if index == 3 else 1}\n" for index in range(6))
    path.write_text("time clock out\n" + rows)
    with pytest.raises(WaveformError) as error:
        read_waveform(path)
    assert "bare.txt:5: out is nan" in str(error.value)


def test_stop_check_flags_short_run(expected, case):
    short = expected["settle_unsettled"]
    wave = case("settle_unsettled")
    check_stop(wave, short["end_us"] * 1e-6, 0.5e-6)
    with pytest.raises(WaveformError) as error:
        check_stop(wave, short["stop_us"] * 1e-6, 0.5e-6)
    shortfall = short["stop_us"] - short["end_us"]
    assert f"{shortfall:.3f} us short of the stop time" in str(error.value)
    assert "(truncated run)" in str(error.value)


def test_piecewise_mean_and_crossings_are_exact():
    trace = PiecewiseLinear([0.0, 1.0, 3.0], [0.0, 2.0, -2.0])
    assert trace.mean(0.0, 1.0) == pytest.approx(1.0)
    assert trace.mean(0.5, 2.0) == pytest.approx(1.75 / 1.5)
    assert trace.mean(0.0, 3.0) == pytest.approx(1.0 / 3.0)
    assert np.allclose(trace.crossings(0.5, 1), [0.25])
    assert np.allclose(trace.crossings(0.5, -1), [1.75])
