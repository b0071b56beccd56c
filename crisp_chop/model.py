"""Real-number model runs in Icarus."""

import math
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "crisp_chop.sv"
CLOCKS = ROOT / "model" / "chop_clocks.sv"
STEP_BENCH = ROOT / "model" / "tb_step.sv"
RECORD_BENCH = ROOT / "model" / "tb_record.sv"

# Model parameters taken from the block runs, by their names in crisp_chop.extract
FROM_BLOCKS = (
    "vdd", "temp", "rs", "cload",
    "gm1", "i1_sink", "i1_source", "vos1", "g1", "c1", "cin",
    "gm2", "g2", "i2_max", "c2", "cc", "rnull",
    "gm3", "i3_max", "vos3", "r3_stage", "cp", "fchop",
    "gmi", "gi", "rz", "cint", "cmatch", "c_int_in", "c_int_out",
    "en1", "en3",
)

# Feedback networks of the benches: RF from out to the tap, RG from the tap to the reference
NETWORKS = {10: (900e3, 100e3), 100: (990e3, 10e3)}

STEP_NS = 100.0


class ModelError(RuntimeError):
    """The model could not be built or run."""


def overrides(parameters, gain, noise=False, seed=1, network=None):
    """Parameter overrides of crisp_chop_model, one per line of its instance."""
    values = {}
    for name in FROM_BLOCKS:
        value = getattr(parameters, name)
        if not math.isfinite(value):
            raise ModelError(f"{name} is {value}")
        values[name.upper()] = repr(float(value))

    # Scale the bench network to the resistance drawn at this corner
    top, bottom = NETWORKS[gain]
    if network is not None:
        top, bottom = top * network, bottom * network
    values["RF"] = repr(top)
    values["RG"] = repr(bottom)
    values["DT_NS"] = repr(STEP_NS)
    values["NOISE"] = "1" if noise else "0"
    values["SEED"] = str(int(seed))
    return ",\n".join(f"        .{name}({value})" for name, value in values.items()) + "\n"


def _iverilog():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")


def run(bench, folder, parameter_text, defines, report=print):
    """Compile one model testbench with the given overrides and run it in FOLDER."""
    _iverilog()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_parameters.svh").write_text(parameter_text)
    top = bench.stem
    binary = folder / f"{top}.vvp"

    # Compile
    command = ["iverilog", "-g2012", "-I", str(folder), "-s", top, "-o", str(binary)]
    command += [f"-P{top}.{name}={value}" for name, value in defines.items()]
    command += [str(MODEL), str(CLOCKS), str(bench)]
    report(f"model: compiling {bench.name}")
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed on {bench.name}:\n{result.stderr.strip()}")

    # Run
    report(f"model: running {bench.name}")
    result = subprocess.run(["vvp", "-n", binary.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{top}.log").write_text(log)
    if result.returncode != 0 or "error" in log.lower():
        raise ModelError(f"vvp failed on {bench.name}:\n{log.strip()[-2000:]}")
    return log
