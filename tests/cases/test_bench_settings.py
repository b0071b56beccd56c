"""The scripts' bench settings against the defaults that the decks declare."""

import re
import sys

from conftest import ROOT

sys.path.insert(0, str(ROOT / "corners"))
import bench_settings  # noqa: E402

PARAM = re.compile(r"(\w+)=(\S+)")


def declared(deck):
    """Every parameter that a deck's .param lines set, with its value."""
    found = {}
    for line in (ROOT / "benches" / deck).read_text().splitlines():
        if line.startswith(".param "):
            found.update(PARAM.findall(line))
    return found


def test_input_defaults_are_those_of_common_sp():
    common = declared("common.sp")
    for name, value in bench_settings.INPUT.items():
        assert float(common[name]) == float(value)


def test_clock_defaults_are_those_of_clocks_sp():
    clocks = declared("clocks.sp")
    for name, value in bench_settings.CLOCKS.items():
        assert float(clocks[name]) == float(value)


def test_each_chopping_bench_includes_the_decks_it_takes_settings_from():
    for bench, names in bench_settings.DEFAULTS.items():
        text = (ROOT / "benches" / f"{bench}.sp").read_text()
        assert ".include common.sp" in text
        if "skew" in names:
            assert ".include clocks.sp" in text


def test_given_settings_replace_the_defaults():
    assert bench_settings.settings("offset", common=0) == {"common": "0", "below_vdd": "-1", "skew": "0"}
    assert bench_settings.settings("loop", phase=1) == {"common": "0.3", "below_vdd": "-1", "phase": "1"}
    assert bench_settings.settings("cmfb") == {}


def test_model_bench_steps_by_the_settle_decks_default():
    from crisp_chop import model_bench

    step = declared("settle.sp")["input_step"]
    assert step == "50m"
    assert model_bench.STEP == 50e-3
