"""The model built from the taps and tia block runs, at trim code 16: its full scale and tap weights."""

import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from fir import TAPS, notch_db, tap_error_pct  # noqa: E402
from model_bench import ROOT, SimulationError, cpu_seconds, output_parameters, write_block_decks, write_spiceinit  # noqa: E402
from model_compare import parameter_lines  # noqa: E402
from waveforms import MeasurementError, read_table, sample, signoff_dir  # noqa: E402

PERIOD = 50e-9
FIRST_EDGE = 100e-9
CODE = 16
REPLAY_SECONDS = 120

# bits at the falling edges: all zeros, a lone one, all zeros, all ones
ZEROS = 8
BITS = [0] * ZEROS + [1] + [0] * ZEROS + [1] * ZEROS


def edge_times():
    return FIRST_EDGE + PERIOD * np.arange(len(BITS))


def stimulus_lines():
    lines = [f"period {PERIOD * 1e9:.6f}"]
    lines += [f"code {tap} {CODE}" for tap in range(TAPS)]
    lines += [f"edge {time * 1e9:.6f} {bit}" for time, bit in zip(edge_times(), BITS)]
    return "\n".join(lines) + "\n"


def settled_levels(time, vout):
    """The output 1 ns before each next falling edge, one level for each edge but the last."""
    edges = edge_times()
    return sample(time, vout, edges[1:] - 1e-9)


def model_figures(levels):
    """Full scale, tap weights, their error and the notch from the settled levels of BITS."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (len(BITS) - 1,):
        raise MeasurementError(f"{len(BITS) - 1} settled levels are needed, got {levels.size}")
    zero = levels[ZEROS - 1]
    one = ZEROS
    weights = levels[one:one + TAPS] - zero
    scale = levels[-1] - zero
    if scale <= 0:
        raise MeasurementError("the all-ones output is not above the all-zeros output")
    figures = {
        "model_fs_v": float(scale),
        "model_weight_sum_error_pct": float(100 * abs(weights.sum() - scale) / scale),
        "model_tap_error_pct": tap_error_pct(weights),
        "model_notch_db": notch_db(weights),
    }
    figures.update({f"model_weight{tap}_pct": float(100 * weight / scale) for tap, weight in enumerate(weights)})
    return figures


def replay(folder, parameter_file):
    """The model with the parameter file at code 16, stepped through BITS; its settled levels."""
    with open(os.path.join(folder, "model_stimulus.txt"), "w") as handle:
        handle.write(stimulus_lines())
    build = os.path.join(folder, "model_replay.vvp")
    sources = [os.path.join(ROOT, "model/dac_model.sv"), os.path.join(ROOT, "benches/model_replay.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", build, "-s", "model_replay", *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SimulationError(f"iverilog failed: {compiled.stderr.strip()}")
    try:
        run = subprocess.run(["vvp", "-n", build, f"+parameters={parameter_file}", "+stimulus=model_stimulus.txt",
                              "+waveform=model_levels.dat"], cwd=folder, capture_output=True, text=True,
                             timeout=REPLAY_SECONDS)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"the model ran over {REPLAY_SECONDS} s") from None
    output = run.stdout + run.stderr
    with open(os.path.join(folder, "model_replay.log"), "w") as handle:
        handle.write(output)
    if run.returncode != 0 or re.search(r"FATAL|ERROR|Error", output):
        raise SimulationError(f"the model failed: {output.strip()[-300:]}")
    table = read_table(os.path.join(folder, "model_levels.dat"), ["vout"])
    return settled_levels(table["time"], table["vout"])


def main():
    try:
        folder = signoff_dir()
        write_spiceinit(folder)
        write_block_decks(folder, ("taps", "tia"))
        parameters = output_parameters(folder)
        with open(os.path.join(folder, "model_parameters.txt"), "w") as handle:
            handle.write(parameter_lines(parameters))
        figures = model_figures(replay(folder, "model_parameters.txt"))
    except MeasurementError as error:
        print(f"model_blocks: {error}")
        return 1
    figures["transimpedance_ohm"] = parameters["transimpedance"]
    figures["tap_unit_current_ua"] = 1e6 * float(np.sum(parameters["tap_current"][:, CODE])) / 502
    figures["model_blocks_cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
