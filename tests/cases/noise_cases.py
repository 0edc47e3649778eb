"""Noise spectra written as ngspice binary raw files, and the stored runs kept as text tables."""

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


def write_levels(path, rows):
    """noise_op.dat as the bench writes it, from (code, supply, out_p, out_n, vcm, Rf, kelvin) rows."""
    with open(path, "w") as handle:
        for row in rows:
            handle.write(" vdd code supply out_p out_n common rf_ohm temp_k\n")
            handle.write(" " + " ".join(f"{value:.10e}" for value in (row[1],) + tuple(row)) + "\n")


def reduce_run(source, target, stop=100e3):
    """A small copy of a noise run for tests/cases: the sweep up to stop, the devices outside the amplifier and the rest as one.

    The rest is the total less the kept devices, under the name onoise_rest,
    which the post script puts in its group "other".
    """
    import os
    import shutil

    import noise_post

    keep = " ".join(noise_post.OUTSIDE.values()).split()
    os.makedirs(target, exist_ok=True)
    for code in noise_post.CODES:
        name = f"noise_{code}.raw"
        frequency, total, devices = noise_post.device_spectra(*noise_post.read_raw(os.path.join(source, name)))
        inside = frequency <= stop
        kept = {f"n.{device}": density[inside] for device, density in devices.items()
                if any(device.startswith(prefix + ".") for prefix in keep)}
        rest = total[inside] ** 2 - sum(density ** 2 for density in kept.values())
        kept["rest"] = np.sqrt(np.maximum(rest, 0.0))
        write_table(os.path.join(target, f"noise_{code}.txt"), frequency[inside], kept, total[inside])
    shutil.copy(os.path.join(source, "noise_op.dat"), target)
    with open(os.path.join(source, "run.log"), errors="replace") as handle:
        solvers = [line for line in handle if line.startswith("Using ")]
    with open(os.path.join(target, "run.log"), "w") as handle:
        handle.writelines(solvers)


def write_table(path, frequency, devices, total):
    """A stored spectrum as text: a line of names, then one line a frequency."""
    names = ["frequency"] + list(devices) + ["total"]
    columns = [frequency] + [np.asarray(density) for density in devices.values()] + [total]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e", header=" ".join(names), comments="")


def raw_from_table(table, path):
    """The binary raw file that the noise bench would have written for a stored spectrum."""
    with open(table) as handle:
        names = handle.readline().split()
    values = np.loadtxt(table, skiprows=1, ndmin=2)
    if names[0] != "frequency" or names[-1] != "total" or values.shape[1] != len(names):
        raise ValueError(f"{table}: not a stored spectrum")
    devices = {name: values[:, k] for k, name in enumerate(names[1:-1], start=1)}
    write_raw(path, values[:, 0], devices, generators=False, total=values[:, -1])
