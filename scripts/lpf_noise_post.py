"""Audio-band noise at the stage's outputs: total, the stage's own part, dynamic range and the stage's contributors."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from noise_post import BAND, FULL_SCALE_RMS, band_power, check_solver, device_spectra, read_raw  # noqa: E402
from waveforms import MeasurementError, signoff_dir  # noqa: E402

STAGE = "xlpf"


def split(frequency, total, devices):
    """Band powers of the whole output, of the stage's devices and of each stage device."""
    stage = {name: band_power(frequency, density) for name, density in devices.items()
             if name == STAGE or name.startswith(STAGE + ".")}
    if not stage:
        raise MeasurementError(f"no device of {STAGE} in the noise run")
    return band_power(frequency, total), sum(stage.values()), stage


def figures(total, stage):
    if not 0 < stage <= total:
        raise MeasurementError("the stage's noise is not a positive part of the total")
    return {
        "total_uv": 1e6 * np.sqrt(total),
        "stage_uv": 1e6 * np.sqrt(stage),
        "rest_uv": 1e6 * np.sqrt(total - stage),
        "dr_db": 20 * np.log10(FULL_SCALE_RMS / np.sqrt(total)),
        "stage_dr_db": 20 * np.log10(FULL_SCALE_RMS / np.sqrt(stage)),
    }


def contributors(total, each, count=10):
    lines = [f"stage's devices at 101010, {BAND[0]:g} Hz to {BAND[1]:g} Hz"]
    for name, power in sorted(each.items(), key=lambda item: -item[1])[:count]:
        lines.append(f"  {name:32s} {1e6 * np.sqrt(power):8.3f} uV  {100 * power / total:5.1f}%")
    return "\n".join(lines)


def main():
    try:
        folder = signoff_dir()
        check_solver(os.path.join(folder, "run.log"))
        path = os.path.join(folder, "lpf_noise.raw")
        total, stage, each = split(*device_spectra(*read_raw(path), path=path))
        out = figures(total, stage)
    except MeasurementError as error:
        print(f"lpf_noise_post: {error}")
        return 1
    table = contributors(total, each)
    with open(os.path.join(folder, "lpf_noise_contributors.txt"), "w") as handle:
        handle.write(table + "\n")
    print(table)
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
