"""Model parameters from printed deck figures."""

import math

import pytest

from crisp_chop import extract
from crisp_chop.noise import NoiseError, NoiseSummary

WIDEBAND = {
    "gm1": 20e-6, "i1_sink": 2.9e-6, "i1_source": 0.47e-6, "vos1": -4.5e-4, "g1": 0.25e-6, "c1": 0.35e-12,
    "cin": 2.8e-12, "gm2": 85e-6, "g2": 0.65e-6, "i2_max": 4.3e-6, "c2": 0.13e-12,
    "cc": 1.2732395447e-11, "rnull": 20e3,
}
CHOPPED = {
    "gm3": 6e-6, "i3_max": 0.23e-6, "vos3": -1.25e-3, "r3_stage": 1.5e9,
    "gmi": 45e-6, "gi": 0.25e-6, "rz": 2e6, "cint": 40e-12, "cmatch": 40e-12,
    "c_int_in": 1.1e-12, "c_int_out": 80e-15,
}

# ngspice's own lines around the figures, as a run prints them
CHATTER = """Note: Compatibility modes selected: hs a
Circuit: crisp-chop model
option SCALE: Scale is set to 1e-06 for instance and model parameters
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
No. of Data Rows : 5
"""


def log(figures, **extra):
    lines = [f"{name} = {value:.10e}" for name, value in {**figures, **extra}.items()]
    return CHATTER + "\n".join(lines) + "\nNote: Simulation executed from .control section\n"


def wideband_log(**changes):
    return log({**WIDEBAND, **changes}, held_current=-1.1e-16)


def chopped_log(**changes):
    return log({**CHOPPED, **changes}, held_current=7e-14)


def swap_log(cp=50e-15, r3_copy=1.52e9):
    return log({"cp": cp, "r3_copy": r3_copy})


def parameters(**changes):
    values = {**WIDEBAND, **CHOPPED, "cp": 50e-15, "en1": 65e-9, "en3": 124e-9, **changes}
    return extract.Parameters(
        vdd=1.8, temp=27.0, fchop=20e3, gap=100e-9, rs=10e3, cload=20e-12, network=1.02, **values
    )


def test_figures_come_back_exactly():
    assert extract.wideband(wideband_log()) == pytest.approx(WIDEBAND, rel=1e-10)
    assert extract.chopped(chopped_log()) == pytest.approx(CHOPPED, rel=1e-10)
    assert extract.swap(swap_log(), 1.5e9) == {"cp": pytest.approx(50e-15, rel=1e-10)}


def test_levels_and_network_are_read():
    text = log({"inp_v": 0.3, "inn_v": 0.2999999, "n1_v": 0.5348, "out_v": 0.9,
                "integrator_v": 0.5128, "intp_v": 0.5726, "intn_v": 0.5741, "network": 0.97})
    held = extract.levels(text)
    assert list(held) == list(extract.LEVELS)
    assert held["n1_v"] == pytest.approx(0.5348)
    assert extract.network(text) == pytest.approx(0.97)
    with pytest.raises(extract.ExtractError, match="no figure for network"):
        extract.network(text.replace("network", "net"))


def test_predicted_loop_figures():
    loop = extract.predicted(parameters())
    print({name: f"{value:.6g}" for name, value in loop.items()})
    assert loop["ugf_hz"] == pytest.approx(250e3, rel=1e-6)
    assert loop["fz_hz"] == pytest.approx(1188.887, rel=1e-5)
    assert loop["r3"] == pytest.approx(375e6, rel=1e-9)
    assert loop["gain_ratio"] == pytest.approx(3375, rel=1e-9)
    assert loop["gain_ratio_frozen"] == pytest.approx(13500, rel=1e-9)
    assert loop["gm3_r3_frozen"] == pytest.approx(9000, rel=1e-9)


def test_bench_figures_carry_their_units():
    printed = dict(parameters().figures())
    assert printed["predicted_ugf_khz"] == pytest.approx(250, rel=1e-6)
    assert printed["predicted_fz_hz"] == pytest.approx(1188.887, rel=1e-5)
    assert printed["gm3_us"] == pytest.approx(6)
    assert printed["cp_ff"] == pytest.approx(50)
    assert printed["en1_nv"] == pytest.approx(65)


def test_loaded_unity_gain_approaches_the_ideal():
    # Make the output node fast and the zero cancel its pole
    fast = parameters(gm2=1e-2, c2=1e-15, rnull=100.0)
    loop = extract.predicted(fast)
    assert loop["ugf_loaded_hz"] == pytest.approx(loop["ugf_hz"], rel=0.01)

    # The 20 pF load alone pulls it down
    loaded = extract.predicted(parameters())
    assert 0.85 < loaded["ugf_loaded_hz"] / loaded["ugf_hz"] < 0.99


@pytest.mark.parametrize("name", ["gm3", "gm1", "cint", "rz"])
def test_factor_of_two_moves_the_prediction(name):
    base = extract.predicted(parameters())
    doubled = extract.predicted(parameters(**{name: 2 * getattr(parameters(), name)}))
    assert doubled["fz_hz"] / base["fz_hz"] == pytest.approx(2 if name == "gm3" else 0.5, rel=1e-9)


@pytest.mark.parametrize("name", ["gm3", "gm1", "gmi", "r3_stage", "cc", "rz"])
def test_swapped_sign_fails(name):
    deck_log = wideband_log if name in WIDEBAND else chopped_log
    value = {**WIDEBAND, **CHOPPED}[name]
    text = deck_log(**{name: -value})
    reader = extract.wideband if name in WIDEBAND else extract.chopped
    with pytest.raises(extract.ExtractError, match=f"{name} must be positive"):
        parameters(**reader(text))


def test_swapped_sign_of_cp_fails():
    with pytest.raises(extract.ExtractError, match="cp must be positive"):
        parameters(**extract.swap(swap_log(cp=-50e-15), 1.5e9))
    with pytest.raises(extract.ExtractError, match="is not the amplifier's"):
        extract.swap(swap_log(r3_copy=-1.52e9), 1.5e9)


def test_offsets_keep_their_sign():
    figures = extract.chopped(chopped_log(vos3=2e-4))
    assert figures["vos3"] == pytest.approx(2e-4)
    assert parameters(**figures).vos3 > 0
    assert parameters().vos1 < 0


@pytest.mark.parametrize("reader, text, message", [
    (extract.wideband, wideband_log().replace("cc = ", "c_c = "), "no figure for cc"),
    (extract.chopped, chopped_log().replace("rz = 2.0000000000e+06", "rz = 2.0e+0 6"), "rz has no number"),
    (extract.chopped, chopped_log().replace("gmi = ", "gmi = 4.5e-05,0.0e+00 #"), "gmi has no number"),
    (extract.wideband, wideband_log(g1=float("nan")), "g1 is nan"),
    (extract.wideband, wideband_log() + "gm2 = 1.0e-04\n", "gm2 is printed twice"),
    (extract.chopped, "", "no figure for gm3"),
])
def test_missing_or_garbled_figures_fail(reader, text, message):
    with pytest.raises(extract.ExtractError, match=message):
        reader(text)


def test_held_levels_must_match_the_closed_loop():
    text = log(WIDEBAND, held_current=25e-9)
    with pytest.raises(extract.ExtractError, match="not the closed loop's"):
        extract.wideband(text)


def test_transient_fallback_fails():
    fallback = "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n"
    with pytest.raises(extract.ExtractError, match="transient solve"):
        extract.chopped(fallback + chopped_log())
    with pytest.raises(extract.ExtractError, match="transient solve"):
        extract.swap(fallback + swap_log(), 1.5e9)


def test_swap_stage_must_match_the_amplifier():
    with pytest.raises(extract.ExtractError, match="is not the amplifier's"):
        extract.swap(swap_log(r3_copy=3e9), 1.5e9)
    with pytest.raises(extract.ExtractError, match="no figure for r3_copy"):
        extract.swap(log({"cp": 50e-15}), 1.5e9)


def test_file_round_trip(tmp_path):
    path = tmp_path / "model_parameters.txt"
    original = parameters()
    original.write(path)
    lines = path.read_text().splitlines()
    assert lines[0] == "vdd 1.8"
    assert lines[6] == "network 1.02"
    assert lines[7].startswith("gm1 ")
    assert len(lines) == 34
    assert extract.Parameters.read(path) == original


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("rnull 20000.0\n", ""), "missing rnull"),
    (lambda text: text.replace("gi 2.5e-07", "gi 2.5e-07 S"), "not a 'name value' line"),
    (lambda text: text.replace("cp 5e-14", "cp 5e-14f"), "cp has no number"),
    (lambda text: text + "gm1 2e-05\n", "gm1 appears twice"),
    (lambda text: text + "gm4 1e-05\n", "unknown parameter gm4"),
    (lambda text: text.replace("gm3 6e-06", "gm3 -6e-06"), "gm3 must be positive"),
    (lambda text: text.replace("en3 1.24e-07", "en3 inf"), "en3 is inf"),
])
def test_bad_parameter_files_fail(tmp_path, change, message):
    path = tmp_path / "model_parameters.txt"
    parameters().write(path)
    path.write_text(change(path.read_text()))
    with pytest.raises(extract.ExtractError, match=message):
        extract.Parameters.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(extract.ExtractError, match="cannot read"):
        extract.Parameters.read(tmp_path / "none.txt")


def noise_summary(devices):
    output = math.sqrt(sum(value * value for value in devices.values()))
    return NoiseSummary(20e3, output, output / 12.5, devices, {})


def test_wideband_noise_leaves_out_the_chopped_path():
    summary = noise_summary({
        "onoise.m.xdut.xinput.xmirror.msky130_fd_pr__nfet_01v8": 3e-7,
        "onoise_r.xdut.xint.xrz.rbody": 4e-7,
        "onoise.m.xdut.xcore.x47.msky130_fd_pr__nfet_01v8": 9e-6,
        "onoise.m.xdut.xchop.xn1p.msky130_fd_pr__nfet_01v8": 9e-6,
    })
    assert extract.wideband_noise(summary) == pytest.approx(5e-7 / 12.5, rel=1e-12)


def test_wideband_noise_needs_noisy_rz():
    summary = noise_summary({
        "onoise.m.xdut.xinput.xmirror.msky130_fd_pr__nfet_01v8": 3e-7,
        "onoise_r.xdut.xint.xrz.rbody": 0.0,
    })
    with pytest.raises(NoiseError, match="Rz makes no thermal noise"):
        extract.wideband_noise(summary)


@pytest.mark.parametrize("environment, message", [
    ({"SIGNOFF_TEMP": "27"}, r"\$SIGNOFF_VDD is not set"),
    ({"SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "warm"}, "not a number"),
])
def test_corner_must_be_given(tmp_path, environment, message):
    with pytest.raises(extract.ExtractError, match=message):
        extract.extract_all(tmp_path / "h", tmp_path / "n", tmp_path, environment)
