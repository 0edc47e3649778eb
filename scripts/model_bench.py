"""The real-number model against the calibrated transistors over a 100-cycle stream."""

import os
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from calibrate_post import read_levels, trim_codes  # noqa: E402
from fir import TAPS, ClockedRecord, notch_db  # noqa: E402
from model_compare import (calpath_parameters, comparator_offset, fitted_weights, full_scale, parameter_lines,  # noqa: E402
                           parse_value, settled_error_pct, tap_sweep, tia_parameters, waveform_error_pct,
                           weight_difference_pct)
from second_order import fit_ac  # noqa: E402
from waveforms import MeasurementError, crossings, midlevel, read_table, sample, signoff_dir  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOGIC_BUILD = "build/logic/dac_logic_cosim.vvp"

PERIOD = 50e-9
CLOCK_START = 3025e-9
CLOCKS = 172
SEED = 1

# bits: random through reset and calibration, then the compared stream
STREAM_FROM = 66
COMPARED = 100
# the comparison starts this many periods after done
DONE_MARGIN = 2
# the model starts this many edges before the comparison, to fill its register
LEAD_EDGES = 8

BLOCK_DECKS = {
    "taps": "tap currents at the 32 codes",
    "tia": "transimpedance and steps of the tia with six taps",
    "cal": "integrator capacitance and reference branches",
    "offset": "comparator offset",
    "lpf": "AC response of the reconstruction stage in both modes",
}

# the stage's modes in the order of the model's stage parameters
STAGE_MODES = ("audio", "wide")


class SimulationError(MeasurementError):
    pass


def stream_bits():
    """One bit a clock: random ones through calibration, then a full-scale step and a
    first-order modulator on a slow sine, which gives runs, lone ones and every density."""
    generator = np.random.default_rng(SEED)
    bits = list(generator.integers(0, 2, STREAM_FROM))
    bits += [0] * 8 + [1] * 8
    integrator = 0.0
    for n in range(CLOCKS - len(bits)):
        level = 0.9 * np.sin(2 * np.pi * n / 37)
        bit = 1 if integrator + level >= 0 else 0
        integrator += level - (2 * bit - 1)
        bits.append(bit)
    return bits


def din_source(bits):
    """PWL of din, each bit from the rising edge of its clock with a 150 ps edge."""
    def level(bit):
        return "{vdd}" if bit else "0"

    fields = ["0 0"]
    present = 0
    for clock, bit in enumerate(bits):
        if bit != present:
            start = (CLOCK_START + clock * PERIOD) * 1e9
            fields += [f"{start:.2f}n {level(present)}", f"{start + 0.15:.2f}n {level(bit)}"]
            present = bit
    lines = ["vdin din_source 0 pwl(" + fields[0]]
    for field in fields[1:]:
        if len(lines[-1]) > 90:
            lines.append("+")
        lines[-1] += " " + field
    lines[-1] += ") td={din_delay}"
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        path = os.path.join(osdi, name + ".osdi")
        if not os.path.isfile(path):
            raise SimulationError(f"no {path}")
        lines.append(f"osdi {path}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def deck_head(title):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    return f"* captap model bench: {title}\n.include {header}\n.include {netlist}\n"


def write_block_decks(folder, names=tuple(BLOCK_DECKS)):
    for name in names:
        with open(os.path.join(folder, f"model_{name}.sp"), "w") as handle:
            handle.write(deck_head(BLOCK_DECKS[name]) + f".include {ROOT}/benches/model_{name}.inc\n.end\n")


def write_harness(folder, root=ROOT):
    """The whole-circuit harness in folder, with the logic's build copied beside it.

    ngspice lowers the case of d_cosim's sim_args, so a clone under a path with
    capitals would find no logic and run idle. The build is therefore copied
    into the run's folder and named there without a path, as signoff does.
    """
    vvp = os.path.join(root, LOGIC_BUILD)
    if not os.path.isfile(vvp):
        raise SimulationError(f"no {vvp}; run make logic")
    with open(os.path.join(root, "benches/whole_circuit.inc")) as handle:
        harness = handle.read()
    if harness.count(f'"$ROOT/{LOGIC_BUILD}"') != 1:
        raise SimulationError(f"the harness does not name $ROOT/{LOGIC_BUILD} exactly once")
    local = os.path.basename(LOGIC_BUILD)
    shutil.copyfile(vvp, os.path.join(folder, local))
    harness = harness.replace(f'"$ROOT/{LOGIC_BUILD}"', f'"./{local}"').replace("$ROOT", root)
    with open(os.path.join(folder, "whole_circuit.inc"), "w") as handle:
        handle.write(harness)


def write_circuit_deck(folder, bits):
    write_harness(folder)
    stop = CLOCK_START + len(bits) * PERIOD
    with open(os.path.join(folder, "model_circuit.sp"), "w") as handle:
        handle.write(deck_head("calibration and a 100-cycle stream on transistors"))
        handle.write(f".include {folder}/whole_circuit.inc\n.include {ROOT}/benches/model_circuit.inc\n")
        handle.write(din_source(bits))
        handle.write(f".tran 0.05n {stop * 1e9:.0f}n 0 2n\n.include {ROOT}/benches/calibrate_record.inc\n.end\n")


# ngspice's notes go to stderr, apart from the figures, so that no line of one splits the other
def start(folder, name):
    log = open(os.path.join(folder, f"model_{name}.log"), "w")
    notes = open(os.path.join(folder, f"model_{name}.err"), "w")
    process = subprocess.Popen(["ngspice", "-b", f"model_{name}.sp"], cwd=folder, stdout=log, stderr=notes)
    return process, log, notes


def finish(folder, name, job):
    process, log, notes = job
    code = process.wait()
    log.close()
    notes.close()
    with open(os.path.join(folder, f"model_{name}.log")) as handle:
        text = handle.read()
    with open(os.path.join(folder, f"model_{name}.err")) as handle:
        errors = handle.read()
    failed = [line for line in (text + errors).splitlines()
              if "Error" in line or "simulation(s) aborted" in line or "Timestep too small" in line]
    if code != 0 or failed:
        raise SimulationError(f"model_{name}.sp failed (exit {code}): {failed[:1]}")
    return text


def output_parameters(folder):
    """Tap currents and the amplifier's parameters from the taps and tia decks."""
    # the deck appends to its record, so a stale one must go first
    record = os.path.join(folder, "taps.dat")
    if os.path.exists(record):
        os.remove(record)
    finish(folder, "taps", start(folder, "taps"))
    currents = tap_sweep(record)
    finish(folder, "tia", start(folder, "tia"))
    tia = tia_parameters(read_table(os.path.join(folder, "tia.dat"), ["vout", "common", "clock"]),
                         currents[:, 16])
    return {"tap_current": currents, **tia}


def stage_fit(frequency, gain):
    """w0, Q and gain of one mode, fitted up to twice the frequency where the stage is 3 dB down.

    Above that the stage's own amplifier adds poles that a second-order fit should not chase.
    """
    magnitude = np.abs(gain)
    if len(magnitude) < 8:
        raise MeasurementError("the stage's AC record holds fewer than 8 points")
    below = np.nonzero(magnitude < magnitude[0] / np.sqrt(2))[0]
    if not len(below) or below[0] < 4:
        raise MeasurementError("the stage is not 3 dB down inside its AC record, or from its start")
    use = frequency <= 2 * frequency[below[0]]
    return fit_ac(frequency[use], gain[use])


def stage_parameters(folder):
    """The stage's w0, Q and gain in each mode from the lpf deck."""
    finish(folder, "lpf", start(folder, "lpf"))
    fits = []
    for mode in STAGE_MODES:
        table = read_table(os.path.join(folder, f"lpf_{mode}.dat"), ["gain_re", "gain_im"], min_rows=20,
                           scale="frequency")
        fits.append(stage_fit(table["frequency"], table["gain_re"] + 1j * table["gain_im"]))
    return {f"stage_{name}": np.array([fit[name] for fit in fits]) for name in ("w0", "q", "gain")}


def block_parameters(folder):
    """The model's parameters from the block decks, run one after another."""
    parameters = output_parameters(folder)
    finish(folder, "cal", start(folder, "cal"))
    calpath = calpath_parameters(read_table(os.path.join(folder, "cal.dat"), ["rise", "branch"]))
    finish(folder, "offset", start(folder, "offset"))
    offset = comparator_offset(read_table(os.path.join(folder, "offset.dat"), ["clock", "out", "vdiff", "supply"]))
    return {
        **parameters,
        "branch_current": calpath["branch_current"],
        "cint": calpath["cint"],
        "comparator_offset": offset,
        **stage_parameters(folder),
    }


def transistor_record(folder):
    table = read_table(os.path.join(folder, "calibrate.dat"), ["vout", "clock", "data", "reset", "done"])
    record = ClockedRecord(table)
    done_edges = crossings(table["time"], table["done"], midlevel(table["done"]), +1)
    if len(done_edges) != 1:
        raise MeasurementError(f"done rises {len(done_edges)} times, expected once")
    first = int(np.searchsorted(record.edges, done_edges[0] + DONE_MARGIN * record.period))
    if first + COMPARED >= len(record.edges):
        raise MeasurementError(f"the record holds {len(record.edges) - first - 1} cycles after done, "
                               f"{COMPARED} are compared")
    codes = trim_codes(read_levels(os.path.join(folder, "trim.txt")))
    return table, record, first, codes


def run_model(folder, record, first, codes, parameters):
    corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
    with open(os.path.join(folder, "model_parameters.txt"), "w") as handle:
        handle.write(f"# dac_model parameters from the block runs of scripts/model_bench.py at {corner}\n")
        handle.write(parameter_lines(parameters))
    with open(os.path.join(folder, "model_codes.txt"), "w") as handle:
        handle.write(f"# trim codes of the whole-circuit run of scripts/model_bench.py at {corner}\n")
        handle.writelines(f"code {tap} {code}\n" for tap, code in enumerate(codes))
    with open(os.path.join(folder, "model_stimulus.txt"), "w") as handle:
        handle.write(f"period {record.period * 1e9:.6f}\n")
        handle.writelines(f"code {tap} {code}\n" for tap, code in enumerate(codes))
        for index in range(first - LEAD_EDGES, first + COMPARED + 1):
            handle.write(f"edge {record.edges[index] * 1e9:.6f} {record.bits[index]}\n")

    build = os.path.join(folder, "model_replay.vvp")
    sources = [os.path.join(ROOT, "model/dac_model.sv"), os.path.join(ROOT, "benches/model_replay.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", build, "-s", "model_replay", *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SimulationError(f"iverilog failed: {compiled.stderr.strip()}")
    replay = subprocess.run(["vvp", "-n", build, "+parameters=model_parameters.txt",
                             "+stimulus=model_stimulus.txt", "+waveform=model.dat"],
                            cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "model_replay.log"), "w") as handle:
        handle.write(replay.stdout + replay.stderr)
    if replay.returncode != 0 or re.search(r"FATAL|ERROR|Error", replay.stdout + replay.stderr):
        raise SimulationError(f"the model replay failed: {(replay.stdout + replay.stderr).strip()[-300:]}")
    return parse_value(replay.stdout, "model_notch_db"), read_table(os.path.join(folder, "model.dat"), ["vout"])


def measure(folder):
    write_spiceinit(folder)
    write_block_decks(folder)
    write_circuit_deck(folder, stream_bits())

    # the whole circuit and the block decks run side by side, two simulators at most
    circuit = start(folder, "circuit")
    try:
        parameters = block_parameters(folder)
    except MeasurementError:
        circuit[0].kill()
        raise
    finish(folder, "circuit", circuit)

    table, record, first, codes = transistor_record(folder)
    model_notch, model = run_model(folder, record, first, codes, parameters)

    compared = np.arange(first, first + COMPARED)
    scale = full_scale(record, compared)

    transistor = (table["time"], table["vout"])
    modelled = (model["time"], model["vout"])
    instants = record.edges[compared + 1] - 1e-9
    settled, worst = settled_error_pct(transistor, modelled, instants, scale)
    _, transistor_weights = fitted_weights(record, compared, sample(*transistor, instants))
    _, model_weights = fitted_weights(record, compared, sample(*modelled, instants))
    weight_error, weight_tap = weight_difference_pct(transistor_weights, model_weights, scale)
    waveform, peak = waveform_error_pct(transistor, modelled, record.edges[first],
                                        record.edges[first + COMPARED], scale)

    weights = 2 * parameters["transimpedance"] * np.array(
        [parameters["tap_current"][tap, code] for tap, code in enumerate(codes)])
    return {
        "model_error_pct": settled,
        "model_error_cycle": int(compared[worst] - first),
        "model_weight_error_pct": weight_error,
        "model_weight_error_tap": weight_tap,
        **{f"fitted_weight{tap}_pct": 100 * weight / scale for tap, weight in enumerate(transistor_weights)},
        "model_waveform_error_pct": waveform,
        "model_waveform_peak_ns": peak * 1e9,
        "model_waveform_peak_cycle": (peak - record.edges[first]) / record.period,
        "model_notch_db": model_notch,
        "notch_db_python": notch_db(weights),
        "model_fs_v": scale,
        "transimpedance_ohm": parameters["transimpedance"],
        "output_offset_mv": 1e3 * parameters["output_offset"],
        "output_common_mode_v": parameters["output_common_mode"],
        "cint_ff": 1e15 * parameters["cint"],
        "comparator_offset_mv": 1e3 * parameters["comparator_offset"],
        **{f"{mode}_fc_khz": parameters["stage_w0"][index] / (2e3 * np.pi) for index, mode in enumerate(STAGE_MODES)},
        **{f"{mode}_q": parameters["stage_q"][index] for index, mode in enumerate(STAGE_MODES)},
        **{f"{mode}_gain": parameters["stage_gain"][index] for index, mode in enumerate(STAGE_MODES)},
        **{f"trim_code{tap}": code for tap, code in enumerate(codes)},
    }


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    try:
        figures = measure(signoff_dir())
    except MeasurementError as error:
        print(f"model_bench: {error}")
        return 1
    figures["model_cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
