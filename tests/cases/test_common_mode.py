"""Common-mode range from offsets at each input common mode."""

import importlib.util
import sys

import pytest

from conftest import ROOT

# The scripts in corners/ import their shared module from beside them
sys.path.insert(0, str(ROOT / "corners"))

spec = importlib.util.spec_from_file_location("common_mode", ROOT / "corners" / "common_mode.py")
common_mode = importlib.util.module_from_spec(spec)
spec.loader.exec_module(common_mode)


def test_whole_span_holds():
    offsets = {0.0: 4.0, 0.1: 1.0, 0.3: 0.5, 0.9: 2.0, 1.8: 6.0}
    assert common_mode.common_mode_range(offsets) == (0.0, 1.8)


def test_span_stops_at_the_first_miss_on_each_side():
    offsets = {0.0: 95.0, 0.1: 12.0, 0.3: 0.5, 0.9: 31.0, 1.2: 2.0}
    assert common_mode.common_mode_range(offsets) == (0.1, 0.3)


def test_negative_offsets_count_by_magnitude():
    offsets = {0.0: -31.0, 0.3: -0.5, 0.6: -29.0}
    assert common_mode.common_mode_range(offsets) == (0.3, 0.6)


def test_a_point_without_figure_ends_the_span():
    offsets = {0.0: 1.0, 0.1: None, 0.3: 1.0, 0.6: 1.0}
    assert common_mode.common_mode_range(offsets) == (0.3, 0.6)


def test_failed_start_gives_no_span():
    assert common_mode.common_mode_range({0.0: 1.0, 0.3: 45.0}) is None


def test_missing_start_or_empty_input_fails():
    with pytest.raises(ValueError):
        common_mode.common_mode_range({0.0: 1.0})
    with pytest.raises(ValueError):
        common_mode.common_mode_range({})


def test_points_stop_short_of_vdd():
    assert common_mode.points(1.62)[-1] == pytest.approx(1.5)
    assert common_mode.points(1.98)[-1] == pytest.approx(1.9)
    assert common_mode.points(1.8)[0] == 0.0


def test_printed_lines_are_read_by_common_mode():
    text = "\n".join([
        "offset tt below_vdd=-1.0 common=0.1 skew=0.0: offset_uv=1.5, offset_signed_uv=-1.5, ibias_pa=-12",
        "offset tt below_vdd=0.0 common=0.3 skew=0.0: offset_uv=0.6, offset_signed_uv=0.6",
        "offset tt below_vdd=-1.0 common=0.2 skew=0.0: ngspice: error: the gm stage operating point lies outside the rails",
        "loop tt common=0.1 phase=1.0: ugf_khz=250",
    ])
    results = common_mode.parse(text, "offset")
    assert results[0.1]["offset_signed_uv"] == -1.5
    assert results["vdd"]["offset_uv"] == 0.6
    assert "error" in results[0.2]
    assert common_mode.parse(text, "loop") == {0.1: {"ugf_khz": 250.0}}


def test_supplies_come_from_the_corners_of_the_configuration():
    assert common_mode.supplies() == {"tt": 1.8, "slow_cold": 1.62, "fast_hot": 1.98}
