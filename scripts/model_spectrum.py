"""Spectrum of a long delta-sigma record on the real-number model, at the amplifier and at the pins."""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from fir import TAPS, UNITS  # noqa: E402
from model_compare import CODES, parse_indexed, parse_value  # noqa: E402
from second_order import response  # noqa: E402
from waveforms import MeasurementError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CLOCK = 20e6
TONE = 1e3
# 140,000 clocks hold exactly seven periods of the tone, so it falls on one bin and
# needs no window. One more period runs first, so that the modulator's start-up is
# left out of the record.
CLOCKS = 140_000
SETTLE_CLOCKS = 20_000
AMPLITUDE = 0.5
BAND = 20e3
# the stage's modes in the parameter file; the record runs in the audio mode
STAGE_MODES = 2
NOMINAL_STAGE = {"w0": 2 * np.pi * np.array([420e3, 2e6]), "q": np.array([0.7071, 0.7071]), "gain": np.ones(2)}


def modulate(signal):
    """Second-order error-feedback modulator, 1 for +1 and 0 for -1; noise shaped by (1 - 1/z)^2."""
    bits = np.empty(len(signal), dtype=int)
    previous, older = 0.0, 0.0
    for index, value in enumerate(signal):
        wanted = value - 2 * previous + older
        output = 1.0 if wanted >= 0 else -1.0
        older, previous = previous, output - wanted
        if abs(previous) > 4:
            raise MeasurementError(f"the modulator overloads at clock {index}")
        bits[index] = output > 0
    return bits


def tone(clocks=SETTLE_CLOCKS + CLOCKS, amplitude=AMPLITUDE, frequency=TONE, clock=CLOCK):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(clocks) / clock)


def spectrum_dbfs(output, full_scale):
    """Power spectrum of the settled outputs in dB below a full-scale sine, rectangular window."""
    output = np.asarray(output, dtype=float)
    if len(output) < 1024:
        raise MeasurementError(f"only {len(output)} outputs")
    if full_scale <= 0:
        raise MeasurementError("the full scale is not positive")
    amplitude = np.abs(np.fft.rfft(output - np.mean(output))) * 2 / len(output)
    frequencies = np.fft.rfftfreq(len(output), 1 / CLOCK)
    with np.errstate(divide="ignore"):
        power = 20 * np.log10(np.maximum(amplitude, 1e-300) / (full_scale / 2))
    return frequencies, power


def figures(output, full_scale, frequency=TONE, band=BAND):
    """Tone level in dBFS, in-band SNDR in dB and the mean noise floor near fs/2 in dBFS per bin."""
    frequencies, power = spectrum_dbfs(output, full_scale)
    resolution = frequencies[1]
    tone_bin = int(round(frequency / resolution))
    if abs(tone_bin * resolution - frequency) > 1e-6 * frequency:
        raise MeasurementError("the tone does not fall on a bin; the record must hold whole periods")
    linear = 10 ** (power / 10)
    tone_power = linear[tone_bin]
    in_band = (frequencies > 0) & (frequencies <= band)
    in_band[tone_bin] = False
    noise = np.sum(linear[in_band])
    if tone_power <= 0 or noise <= 0:
        raise MeasurementError("no tone or no noise in the band")
    top = (frequencies > 0.45 * CLOCK)
    return {
        "tone_dbfs": float(10 * np.log10(tone_power)),
        "sndr_db": float(10 * np.log10(tone_power / noise)),
        "floor_near_nyquist_dbfs": float(10 * np.log10(np.mean(linear[top]))),
    }


def fir_response_db(weights, frequencies):
    """|H(f)| of the six-tap FIR relative to DC, in dB."""
    weights = np.asarray(weights, dtype=float)
    phases = np.exp(-2j * np.pi * np.outer(frequencies / CLOCK, np.arange(len(weights))))
    response = np.abs(phases @ weights) / np.sum(weights)
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.maximum(response, 1e-12))


def read_parameters(path):
    """Transimpedance, tap currents and the stage's w0, Q and gain from a model parameter file; nominal without one."""
    if not path:
        return 1600.0, np.outer(UNITS * 0.5e-6, 0.92 + 0.005 * np.arange(CODES)), NOMINAL_STAGE
    with open(path) as handle:
        text = handle.read()
    stage = {name: parse_indexed(text, f"stage_{name}", (STAGE_MODES,)) for name in NOMINAL_STAGE}
    if np.any(stage["w0"] <= 0) or np.any(stage["q"] <= 0):
        raise MeasurementError(f"{path}: the stage's w0 and Q must be positive")
    return parse_value(text, "transimpedance"), parse_indexed(text, "tap_current", (TAPS, CODES)), stage


def read_codes(path):
    """Trim codes from "code tap value" lines, one for every tap; code 16 without a file."""
    if not path:
        return [16] * TAPS
    with open(path) as handle:
        codes = parse_indexed(handle.read(), "code", (TAPS,))
    if np.any((codes < 0) | (codes >= CODES) | (codes != np.round(codes))):
        raise MeasurementError(f"{path}: a trim code is not a whole number from 0 to {CODES - 1}")
    return [int(code) for code in codes]


def run_model(folder, bits, codes, parameters):
    stimulus, output = os.path.join(folder, "stimulus.txt"), os.path.join(folder, "output.txt")
    with open(stimulus, "w") as handle:
        handle.writelines(f"code {tap} {code}\n" for tap, code in enumerate(codes))
        handle.writelines(f"{bit}\n" for bit in bits)
    build = os.path.join(folder, "model_spectrum.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", build, "-s", "model_spectrum",
                    os.path.join(ROOT, "model/dac_model.sv"), os.path.join(ROOT, "benches/model_spectrum.sv")],
                   check=True)
    command = ["vvp", "-n", build, f"+stimulus={stimulus}", f"+output={output}"]
    if parameters:
        command.append(f"+parameters={os.path.abspath(parameters)}")
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"FATAL|ERROR|Error", text):
        raise MeasurementError(f"the model run failed: {text.strip()[-300:]}")
    notch = re.findall(r"^model_notch_db = (\S+)$", result.stdout, flags=re.MULTILINE)
    if len(notch) != 1:
        raise MeasurementError("the model printed no notch")
    values = np.loadtxt(output, ndmin=2)
    if values.shape != (len(bits), 2):
        raise MeasurementError(f"{values.shape[0]} outputs for {len(bits)} clocks, or not two a clock")
    return float(notch[0]), values[:, 0], values[:, 1]


def draw(path, output, pins, full_scale, weights, notch, stage):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequencies, power = spectrum_dbfs(output, full_scale)
    _, pins_power = spectrum_dbfs(pins, full_scale * abs(stage["gain"][0]))
    fir = fir_response_db(weights, frequencies[1:])
    with np.errstate(divide="ignore"):
        stage_db = 20 * np.log10(np.abs(response(frequencies[1:], stage["w0"][0], stage["q"][0], 1.0)))
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(frequencies[1:], power[1:], linewidth=0.5, color="tab:blue", label="amplifier output")
    axes.semilogx(frequencies[1:], pins_power[1:], linewidth=0.5, color="tab:green", label="pins (audio mode)")
    axes.semilogx(frequencies[1:], fir, color="tab:orange", label="FIR response (dB re DC)")
    axes.semilogx(frequencies[1:], fir + stage_db, color="tab:red", linestyle="--", linewidth=1,
                  label="FIR and stage")
    axes.axvline(BAND, color="grey", linestyle=":", linewidth=1)
    axes.text(BAND * 1.1, -170, "20 kHz", fontsize=8, color="grey")
    axes.set_title(f"model, {TONE / 1e3:g} kHz at {20 * np.log10(AMPLITUDE):.0f} dBFS, "
                   f"{len(output):,} clocks at {CLOCK / 1e6:g} MHz", fontsize=9)
    axes.annotate(f"fs/2 notch {notch:.0f} dB", xy=(CLOCK / 2, max(-notch, -175)), xytext=(3e5, -20),
                  arrowprops={"arrowstyle": "->"}, fontsize=8)
    axes.set_xlim(100, CLOCK / 2)
    axes.set_ylim(-180, 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS")
    axes.legend(loc="lower left", fontsize=8)
    axes.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "scripts/model_spectrum.py, make model-spectrum"})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", help="model parameter file; nominal values without it")
    parser.add_argument("--codes", help="file with 'code tap value' lines; code 16 without it")
    parser.add_argument("--folder", default=os.path.join(ROOT, "build/model"))
    parser.add_argument("--image", default=os.path.join(ROOT, "doc/img/model_spectrum.png"))
    arguments = parser.parse_args()

    os.makedirs(arguments.folder, exist_ok=True)
    try:
        bits = modulate(tone())
        codes = read_codes(arguments.codes)
        transimpedance, currents, stage = read_parameters(arguments.parameters)
        notch, output, pins = run_model(arguments.folder, bits, codes, arguments.parameters)
        tap_currents = np.array([currents[tap, code] for tap, code in enumerate(codes)])
        full_scale = 2 * transimpedance * np.sum(tap_currents)
        output, pins = output[SETTLE_CLOCKS:], pins[SETTLE_CLOCKS:]
        results = figures(output, full_scale)
        pins_full_scale = full_scale * abs(stage["gain"][0])
        results.update({f"pins_{name}": value for name, value in figures(pins, pins_full_scale).items()})
    except (MeasurementError, OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"model_spectrum: {error}")
        return 1
    draw(arguments.image, output, pins, full_scale, 2 * transimpedance * tap_currents, notch, stage)
    stream = 2.0 * bits[SETTLE_CLOCKS:] - 1.0
    results["bitstream_floor_near_nyquist_dbfs"] = figures(stream, 2.0)["floor_near_nyquist_dbfs"]
    results["model_notch_db"] = notch
    results["clocks"] = len(output)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
