"""Deck building and runs."""

import tomllib

import pytest

from conftest import ROOT
from crisp_chop import deck


@pytest.fixture
def corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells\n.subckt bias vdd vss pbias vcm vcn vcp vsw\n.ends bias\n")
    return header, netlist


def test_loop_deck_is_flattened(corner):
    header, netlist = corner
    text = deck.build(*corner, ROOT / "benches" / "loop.sp")
    lines = text.splitlines()
    assert lines[0].startswith("crisp-chop open loop")
    assert lines[1] == f".include {header.resolve()}"
    assert lines[2] == f".include {netlist.resolve()}"

    # Only the header and the netlist stay included; the leaf cells come from the netlist
    assert [line for line in lines if line.lower().startswith(".include")] == lines[1:3]
    for cell in deck.LEAF_CELLS:
        assert f".subckt {cell} " not in text

    # The top level keeps its body and its wire loads, the bench its clocks and network
    assert ".subckt crisp_chop inp inn out" in text
    assert "cwire_n1 n1 vss 50f" in text
    assert "vclk1 clk1 0 {phase == 1 ? vdd : 0}" in text
    assert ".subckt gain100 out tap ref vss" in text
    assert text.rstrip().endswith(".end")


def test_control_includes_are_inlined(corner):
    text = deck.build(*corner, ROOT / "benches" / "model" / "wideband.sp")
    assert text.count('echo "error: the gm stage operating point lies outside the rails') == 4
    assert "vhold_n1 xdut.n1 0 dc {n1_v} ac 0" in text


def test_parameters_replace_or_follow_the_header(corner):
    text = deck.build(*corner, ROOT / "benches" / "noise.sp", {"phase": 2, "n1_v": 0.5348})
    lines = text.splitlines()
    assert ".param phase=2.0" in lines
    assert ".param phase=1" not in lines
    assert lines[3] == ".param n1_v=0.5348"
    assert sum(line.startswith(".param") and "phase" in line for line in lines) == 1


def test_clock_parameters_are_replaced_one_by_one(tmp_path, corner):
    bench = tmp_path / "bench.sp"
    bench.write_text("title\n.param period=50u gap=100n edge=10n\n.end\n")
    text = deck.build(*corner, bench, {"gap": "200n"})
    assert ".param period=50u gap=200n edge=10n" in text.splitlines()


@pytest.mark.parametrize("body, message", [
    (".include missing.sp\n", "cannot read"),
    (".include bench.sp\n", "includes itself"),
])
def test_bad_includes_fail(tmp_path, corner, body, message):
    bench = tmp_path / "bench.sp"
    bench.write_text("title\n" + body + ".end\n")
    with pytest.raises(deck.DeckError, match=message):
        deck.build(*corner, bench)


def test_missing_header_fails(tmp_path, corner):
    with pytest.raises(deck.DeckError, match="no such file"):
        deck.build(tmp_path / "none.spice", corner[1], ROOT / "benches" / "loop.sp")


def test_bad_parameter_names_and_values_fail(corner):
    with pytest.raises(deck.DeckError, match="not a plain identifier"):
        deck.build(*corner, ROOT / "benches" / "loop.sp", {"n1 v": 0.5})
    with pytest.raises(deck.DeckError, match="not finite"):
        deck.build(*corner, ROOT / "benches" / "loop.sp", {"n1_v": float("nan")})


def test_printed_figures():
    text = (
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        "No. of Data Rows : 1\n"
        "gm1 = 2.4724277780e-05\n"
        "fz_hz               =  9.783732e+02\n"
        "ugf_khz = 244.043\n"
    )
    assert deck.printed(text) == {"gm1": 2.472427778e-05, "fz_hz": 978.3732, "ugf_khz": 244.043}


@pytest.mark.parametrize("line, message", [
    ("gm1 = 2.47e-05,0.00e+00", "gm1 has no number"),
    ("cp_ff = ", "cp_ff has no number"),
    ("g1 = inf", "g1 is inf"),
    ("gm1 = 1e-05\ngm1 = 2e-05", "gm1 is printed twice"),
])
def test_garbled_figures_fail(line, message):
    with pytest.raises(deck.DeckError, match=message):
        deck.printed("No. of Data Rows : 1\n" + line + "\n")


def test_error_lines_and_missing_figures_fail():
    with pytest.raises(deck.DeckError, match="line 2: Error: measure  fz_hz"):
        deck.check_log("gm1 = 1e-05\nError: measure  fz_hz  when(WHEN) : out of interval\n")
    with pytest.raises(deck.DeckError, match="error: the gm stage"):
        deck.check_log('error: the gm stage operating point lies outside the rails\n')
    with pytest.raises(deck.DeckError, match="no figure for gm2"):
        deck.check_log("gm1 = 1e-05\n", ("gm1", "gm2"))


def test_spiceinit_matches_the_configuration():
    with open(ROOT / "signoff" / "crisp_chop.toml", "rb") as file:
        init = tomllib.load(file).get("spice", {}).get("init", [])
    for line in init:
        assert line in deck.SPICEINIT
    assert "set ngbehavior=hsa" in deck.SPICEINIT
    assert "set num_threads=1" in deck.SPICEINIT


DIVIDER = """divider
vin in 0 1
r1 in mid 3k
r2 mid 0 1k
.control
op
let ratio = v(mid)/v(in)
print ratio
{extra}
.endc
.end
"""


def test_run_prints_figures(tmp_path):
    figures = deck.run(DIVIDER.format(extra=""), tmp_path, "divider", ("ratio",))
    assert figures == {"ratio": pytest.approx(0.25, rel=1e-9)}
    assert (tmp_path / "divider.sp").is_file()
    assert "ratio = 2.5" in (tmp_path / "divider.log").read_text()
    assert "set ngbehavior=hsa" in (tmp_path / ".spiceinit").read_text()


@pytest.mark.parametrize("extra, message", [
    ("let broken = v(nowhere)", "Error"),
    ('echo "error: the gm stage operating point lies outside the rails"', "error: the gm stage"),
    ("", "no figure for gain"),
])
def test_failed_runs_raise(tmp_path, extra, message):
    with pytest.raises(deck.DeckError, match=message):
        deck.run(DIVIDER.format(extra=extra), tmp_path, "divider", ("ratio", "gain"))
