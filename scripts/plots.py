"""Datasheet plots from the files of a sign-off run."""

import argparse
import glob
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from fir import TAPS, UNITS, ClockedRecord, errors_pct, impulse_weights  # noqa: E402
from stream_post import read_stream  # noqa: E402
import untrimmed_post  # noqa: E402
from waveforms import MeasurementError, read_table  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
SIZE = (6.4, 3.6)
DPI = 100


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def samples(folder, corner):
    found = sorted(glob.glob(os.path.join(folder, f"{corner}_sample_*")))
    if not found:
        raise MeasurementError(f"no mismatch samples under {folder} at {corner}")
    return found


def weight_error_pct(weights):
    weights = np.asarray(weights, dtype=float)
    return 100 * (weights / weights.sum() * UNITS.sum() / UNITS - 1)


def calibrated_weights(folder):
    table = read_table(os.path.join(folder, "calibrate.dat"), ["vout", "clock", "data", "reset"])
    return impulse_weights(ClockedRecord(table))[1]


# impulse response before and after trim
def impulse(run, target):
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    taps = np.arange(TAPS)

    weights = calibrated_weights(os.path.join(run, "calibrate", "tt"))
    left.bar(taps, UNITS / UNITS.sum(), color="0.85", label="ideal 16:79:156")
    left.plot(taps, weights / weights.sum(), "o", color="C0", label="trimmed, tt")
    left.set_xlabel("tap")
    left.set_ylabel("share of full scale")
    left.set_title("impulse response")
    left.legend(fontsize=7, loc="lower center")

    for number, folder in enumerate(samples(os.path.join(run, "untrimmed"), "tt")):
        before = weight_error_pct(untrimmed_post.currents(os.path.join(folder, "untrimmed.dat"))[0])
        right.plot(taps - 0.12, before, "s", mfc="none", color="C3", label="code 16" if number == 0 else None)
    for number, folder in enumerate(samples(os.path.join(run, "calibrate"), "tt")):
        after = weight_error_pct(calibrated_weights(folder))
        right.plot(taps + 0.12, after, "o", color="C0", label="trimmed" if number == 0 else None)
    right.axhline(0, color="0.6", lw=0.8)
    right.set_xlabel("tap")
    right.set_ylabel("weight error (%)")
    right.set_title("5 mismatch samples, tt")
    right.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


# stream against the ideal FIR
def stream(run, target):
    plt = pyplot()
    table, record, _, low_index, high_index, end = read_stream(os.path.join(run, "stream", "tt", "stream.dat"))
    low, high = record.output[low_index], record.output[high_index]
    indices, errors = errors_pct(record, low, high - low, first=low_index)
    indices, errors = indices[:end - low_index], errors[:end - low_index]
    ideal = record.output[indices] - errors / 100 * (high - low)

    start = record.edges[low_index] - 100e-9
    shown = table["time"] >= start
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(1e6 * table["time"][shown], table["vout"][shown], color="C0", lw=0.8, label="transistors, tt")
    sampled = record.edges[indices + 1] - 1e-9
    axes.step(1e6 * sampled, ideal, where="pre", color="C1", lw=0.8, label="ideal FIR")
    axes.plot(1e6 * sampled, record.output[indices], ".", color="C0", ms=3, label="settled samples")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("outp - outn (V)")
    axes.set_title(f"step and stream, worst settled error {np.max(np.abs(errors)):.2f}% of full scale")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


# loop gain, differential and common mode
def loop(run, target):
    plt = pyplot()
    from loop_post import MODES, read_probes, return_ratio
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(SIZE[0], 4.4), dpi=DPI, sharex=True)
    for corner, colour in zip(CORNERS, ["C0", "C1", "C2", "C3"]):
        ratios = {}
        for mode, sign in MODES.items():
            frequency, probes = read_probes(os.path.join(run, "loop", corner, f"loop_101010_{mode}.dat"))
            ratios[mode] = return_ratio(probes, sign)
        differential, common = ratios["dm"], ratios["cm"]
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(differential)), color=colour, label=corner)
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(common)), color=colour, ls="--")
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(differential))), color=colour)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(common))), color=colour, ls="--")
    magnitude.axhline(0, color="0.6", lw=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_title("differential (solid) and common-mode (dashed) loop, code 101010")
    magnitude.legend(fontsize=7)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    figure.tight_layout()
    figure.savefig(target)


# full-scale step at each corner
def step(run, target):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, colour in zip(CORNERS, ["C0", "C1", "C2", "C3"]):
        table = read_table(os.path.join(run, "settle", corner, "settle.dat"), ["vout", "clock"])
        axes.plot(1e9 * table["time"], table["vout"], color=colour, lw=0.8, label=corner)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("outp - outn (V)")
    axes.set_title("full-scale steps with the taps and 2 pF")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


# the stage's response in both modes at each corner
def stage(run, target):
    plt = pyplot()
    from lpf_response_post import read_response
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, colour in zip(CORNERS, ["C0", "C1", "C2", "C3"]):
        for mode, style in [("audio", "-"), ("wide", "--")]:
            frequency, gain = read_response(os.path.join(run, "lpf_response", corner, f"lpf_response_{mode}.dat"))
            axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=colour, ls=style,
                          label=corner if mode == "audio" else None)
    for frequency, floor in [(2.5e6, -25), (5e6, -40)]:
        axes.plot([frequency], [floor], "kv", ms=5)
    axes.set_ylim(-80, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("reconstruction stage, audio (solid) and waveform (dashed) mode")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


# layout, drawn by KLayout's own Python
def layout(gds, target):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"), True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 640, 570)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "dac", "spec"))
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "layout", "ota.gds"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "img"))
    parser.add_argument("--layout-only", action="store_true")
    options = parser.parse_args()
    os.makedirs(options.out, exist_ok=True)

    if options.layout_only:
        layout(options.gds, os.path.join(options.out, "ota_layout.png"))
        return 0

    try:
        impulse(options.run, os.path.join(options.out, "impulse.png"))
        stream(options.run, os.path.join(options.out, "stream.png"))
        loop(options.run, os.path.join(options.out, "loop_gain.png"))
        step(options.run, os.path.join(options.out, "step.png"))
        stage(options.run, os.path.join(options.out, "stage_response.png"))
    except (MeasurementError, OSError) as error:
        print(f"plots: {error}")
        return 1

    # the kit's KLayout module lives in its own interpreter
    python = os.environ.get("PYTHON_EXE", "python3")
    return subprocess.call([python, __file__, "--layout-only", "--gds", options.gds, "--out", options.out])


if __name__ == "__main__":
    sys.exit(main())
