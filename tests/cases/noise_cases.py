"""Noise spectra written as ngspice binary raw files."""

import numpy as np

SPECTRUM = "Noise Spectral Density Curves"


def write_raw(path, frequency, devices, plotname=SPECTRUM, generators=True, total=None):
    """A raw file with each device's density, a flicker generator for each and their total."""
    frequency = np.asarray(frequency, dtype=float)
    names, columns = ["frequency", "inoise_spectrum"], [frequency, np.zeros_like(frequency)]
    for device, density in devices.items():
        density = np.broadcast_to(np.asarray(density, dtype=float), frequency.shape)
        names.append(f"onoise_{device}")
        columns.append(density)
        if generators:
            names.append(f"onoise_{device}_flicker")
            columns.append(density)
    if total is None:
        total = np.sqrt(sum(np.broadcast_to(np.asarray(d, dtype=float), frequency.shape) ** 2
                            for d in devices.values()))
    names.append("onoise_spectrum")
    columns.append(total)

    header = [
        "Title: * noise case",
        "Date: none",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(frequency)}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage-density'}"
               for index, name in enumerate(names)]
    data = np.column_stack(columns).astype("<f8")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode("ascii"))
        handle.write(data.tobytes())


def sweep(start=10.0, stop=10e6, per_decade=20):
    decades = np.log10(stop / start)
    return start * 10 ** (np.arange(int(round(decades * per_decade)) + 1) / per_decade)
