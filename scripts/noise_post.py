"""Audio-band output noise of the noise bench: totals, dynamic range, full-scale SNR and contributors.

The figures are estimates from .noise at static codes. ngspice has no periodic
noise analysis and its devices are silent in transient, so the idle stream's
noise is built from the static runs: the bias lines' terms at the full-scale
codes are weighted by the model's mean square output over an idle stream.
That weighting treats their noise as white up to the stream's out-of-band
output (mostly near 5 MHz), so it is an upper bound: vbp's own pole near
0.7 MHz filters most of what the stream mixes into the band.
"""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ota_view import ROOT, is_schematic  # noqa: E402
from chopping import chopped_band_power  # noqa: E402
from points import read_points  # noqa: E402
from waveforms import MeasurementError, signoff_dir  # noqa: E402

BAND = (20.0, 20e3)
# full-scale sine, 0.80 V peak to peak differential
FULL_SCALE_RMS = 0.283
MID_SCALE = "101010"
FULL_SCALE_CODES = ("000000", "111111")
CODES = (MID_SCALE,) + FULL_SCALE_CODES
IDLE_FILE = os.path.join(ROOT, "model", "idle_mean_square.txt")
LEVELS = ["code", "supply", "out_p", "out_n", "common", "rf_ohm", "temp_k"]
BOLTZMANN = 1.380649e-23

# Rf's part must reach this share of the two resistors' 4kTR at the outputs.
# A loop gain of 9 in the band still gives 0.9 of it. A dead amplifier gives
# almost nothing, because its railed outputs no longer follow Rf's noise.
RF_FLOOR_SHARE = 0.9

# output windows at the operating point
# Each output may leave vcm by 0.24 V, half the largest full-scale swing that
# the specification allows (0.96 V peak to peak differential), plus the 20 mV
# that the output common mode may sit from vcm, as in the start-up bench.
COMMON_WINDOW = 0.02
OUTPUT_WINDOW = 0.24 + COMMON_WINDOW
SPECTRUM = "Noise Spectral Density Curves"

# group names and the short names of their figures
GROUPS = {
    "Rf": "rf",
    "taps": "taps",
    "input common-mode sinks": "sinks",
    "input pair and tail": "pair",
    "folding and CMFB": "folding",
    "output stage": "output",
    "bias replica and vbp": "vbp",
    "iref": "iref",
    "other": "other",
}
BIAS_LINES = ("bias replica and vbp", "iref")

# amplifier instances in circuits/ota.sp
AMPLIFIER = {
    "input pair and tail": "xmt xm1 xm2",
    "input common-mode sinks": "xmkp xmkn xmkcp xmkcn",
    "output stage": "xmop xmon xmlp xmln xccp xccn xrzp xrzn",
    "folding and CMFB": "xmfp xmfn xmgp xmgn xmcnp xmcnn xmcpp xmcpn xmsp xmsn "
                        "xrsp xrsn xcsp xcsn xmct xmc1 xmc2 xmcd xmcx xmcm xmcn",
}

# instances outside the amplifier, as paths from the bench's top level
OUTSIDE = {
    "Rf": "xtia.xrfp xtia.xrfn",
    "bias replica and vbp": "xbias.xmp xbias.xmpc xbias.xrp xbias.xmps xbias.xmpn",
    "iref": "xbias.xmn xbias.xmnc xbias.xrn xbias.xrnc",
}


# raw files

def read_raw(path):
    """Names and values (points by variables) of an ngspice binary raw file of a noise spectrum."""
    if not os.path.isfile(path):
        raise MeasurementError(f"no noise file {path}")
    with open(path, "rb") as handle:
        content = handle.read()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path}: no binary section")
    try:
        header = content[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: the header is not text") from None

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split("\t")
            if len(parts) < 4 or parts[0] != "" or not parts[1].isdigit() or int(parts[1]) != len(names):
                raise MeasurementError(f"{path}: can't read the variable line {line!r}")
            names.append(parts[2])
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if fields.get("Plotname") != SPECTRUM:
        raise MeasurementError(f"{path}: the plot is {fields.get('Plotname')!r}, not {SPECTRUM!r}")
    if fields.get("Flags") != "real":
        raise MeasurementError(f"{path}: the data are not real")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: no count of variables and points") from None
    if count != len(names) or not names or names[0] != "frequency":
        raise MeasurementError(f"{path}: {len(names)} variables listed for {count}, or no frequency first")

    body = content[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasurementError(f"{path}: {len(body)} bytes of data for {points} points of {count} variables")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path}: a value is not finite")
    return names, values


def instance_path(name):
    """Instance path of a device's noise vector, without ngspice's type letter and the kit's inner device."""
    tokens = name[len("onoise_"):].split(".")
    if len(tokens) > 1 and len(tokens[0]) == 1:
        tokens = tokens[1:]
    return ".".join(tokens)


def device_spectra(names, values, path=""):
    """Frequency, total output noise density and each device's density.

    Each device has a vector of its own and one for each of its generators
    (NAME_flicker and so on); only the device's own vector is kept. The
    devices' powers must add up to the total, or a device was missed.
    """
    frequency = values[:, 0]
    if "onoise_spectrum" not in names:
        raise MeasurementError(f"{path}: no onoise_spectrum")
    total = values[:, names.index("onoise_spectrum")]
    vectors = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    present = set(vectors)
    generators = set()
    for name in vectors:
        cuts = [match.start() for match in re.finditer("_", name)]
        if any(name[:cut] in present for cut in cuts[1:]):
            generators.add(name)
    devices = {}
    for name in vectors:
        if name not in generators:
            devices[instance_path(name)] = values[:, names.index(name)]
    if not devices:
        raise MeasurementError(f"{path}: no device contributions; the noise run needs one point a summary")
    summed = sum(density ** 2 for density in devices.values())
    if np.any(np.abs(summed - total ** 2) > 1e-3 * total ** 2 + 1e-40):
        raise MeasurementError(f"{path}: the devices' noise does not add up to the total")
    return frequency, total, devices


# integration

def band_power(frequency, density, band=BAND):
    """Integral of density squared over the band, each segment taken as a power law (exact for 1/f and white)."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    low, high = band
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("the frequencies are not positive and rising")
    if frequency[0] > low or frequency[-1] < high:
        raise MeasurementError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the band")

    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    values = np.array([_interpolate(frequency, power, point) for point in grid])
    return float(sum(_segment(grid[k], grid[k + 1], values[k], values[k + 1]) for k in range(len(grid) - 1)))


def _interpolate(frequency, power, point):
    index = int(np.searchsorted(frequency, point))
    if index < len(frequency) and frequency[index] == point:
        return power[index]
    f1, f2, p1, p2 = frequency[index - 1], frequency[index], power[index - 1], power[index]
    if p1 > 0 and p2 > 0:
        return p1 * (p2 / p1) ** (np.log(point / f1) / np.log(f2 / f1))
    return p1 + (p2 - p1) * (point - f1) / (f2 - f1)


def _segment(f1, f2, p1, p2):
    if p1 <= 0 or p2 <= 0:
        return 0.5 * (p1 + p2) * (f2 - f1)
    slope = np.log(p2 / p1) / np.log(f2 / f1)
    if abs(slope + 1) < 1e-9:
        return p1 * f1 * np.log(f2 / f1)
    return p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)


# groups

def read_subcircuit(text, name):
    """Instances of .subckt name: instance name to (nodes, model), continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\b.*?$(.*?)^\.ends", joined, re.M | re.S | re.I)
    if not match:
        raise MeasurementError(f"no subcircuit {name}")
    instances = {}
    for line in match.group(1).splitlines():
        line = line.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        tokens = [token for token in line.split() if "=" not in token]
        if len(tokens) < 3:
            raise MeasurementError(f"can't read the instance line {line!r}")
        instances[tokens[0]] = (tokens[1:-1], tokens[-1])
    return instances


def group_by_nets(nodes, model):
    """The group of an amplifier device from its nets, for the extracted amplifier's renumbered devices."""
    if "mos" in model:
        drain, gate, source, bulk = nodes[:4]
        if drain == gate == source:
            return "input pair and tail" if bulk == "tail" else "folding and CMFB"
        if gate in ("inp", "inn", "vbtail"):
            return "input pair and tail"
        if gate == "vbn" or (gate == "vbnc" and drain in ("inp", "inn")):
            return "input common-mode sinks"
        if gate == "vbload" or (gate in ("op", "on") and drain in ("outp", "outn")):
            return "output stage"
        return "folding and CMFB"
    if set(nodes[:2]) & {"outp", "outn", "op", "on"}:
        return "output stage"
    return "folding and CMFB"


def table_groups(table):
    """Instance to group from a table of groups; an instance may stand in one group only."""
    groups = {}
    for group, names in table.items():
        for name in names.split():
            if name in groups:
                raise MeasurementError(f"{name} stands in {groups[name]} and in {group}")
            groups[name] = group
    return groups


def amplifier_groups(cells_path, schematic_path):
    """Group of every amplifier instance: by name on the schematic, by nets on the extracted netlist."""
    if not os.path.isfile(cells_path):
        raise MeasurementError(f"no netlist {cells_path}")
    with open(cells_path) as handle:
        instances = read_subcircuit(handle.read(), "ota")
    if is_schematic(cells_path, schematic_path):
        groups = table_groups(AMPLIFIER)
        if set(groups) != set(instances):
            missing = sorted(set(instances) ^ set(groups))
            raise MeasurementError(f"the amplifier's instances and the group table differ: {', '.join(missing)}")
        return groups, "schematic"
    groups = {name: group_by_nets(nodes, model) for name, (nodes, model) in instances.items()}
    for group in AMPLIFIER:
        if group not in groups.values():
            raise MeasurementError(f"no device of the extracted amplifier falls in {group}")
    return groups, "extracted"


def group_of(path, amplifier):
    """The group of a device's instance path in the noise bench."""
    table_groups(OUTSIDE)
    tokens = path.split(".")
    if tokens[:2] == ["xtia", "xota"] and len(tokens) > 2:
        if tokens[2] not in amplifier:
            raise MeasurementError(f"the amplifier device {path} is in no group")
        return amplifier[tokens[2]]
    if re.fullmatch(r"xtap\d+", tokens[0]):
        return "taps"
    for group, prefixes in OUTSIDE.items():
        for prefix in prefixes.split():
            if path == prefix or path.startswith(prefix + "."):
                return group
    return "other"


# figures

def read_chopped(path):
    """Chopping frequency and the instance paths inside the choppers, as the bench writes them."""
    if not os.path.isfile(path):
        raise MeasurementError(f"no list of chopped devices {path}")
    fields = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            match = re.fullmatch(r"(chop_hz|devices)\s*=(.*)", line.strip())
            if not match or match.group(1) in fields:
                raise MeasurementError(f"{path}:{number}: can't read {line.strip()!r}")
            fields[match.group(1)] = match.group(2).strip()
    if set(fields) != {"chop_hz", "devices"}:
        raise MeasurementError(f"{path}: needs one chop_hz line and one devices line")
    try:
        chop = float(fields["chop_hz"])
    except ValueError:
        raise MeasurementError(f"{path}: the chopping frequency is not a number") from None
    devices = fields["devices"].lower().split()
    if devices and not chop > 0:
        raise MeasurementError(f"{path}: devices are chopped at {chop:g} Hz")
    return chop, devices


def is_chopped(device, chopped):
    return any(device == name or device.startswith(name + ".") for name in chopped)


def code_noise(path, amplifier, chop=0.0, chopped=()):
    """Band power of one code's run: total, each group's and each device's.

    A device inside the choppers takes its chopped estimate in place of its
    static band power, and the total is then the sum of the devices.
    """
    frequency, total, devices = device_spectra(*read_raw(path), path=path)
    missing = [name for name in chopped if not any(is_chopped(device, [name]) for device in devices)]
    if missing:
        raise MeasurementError(f"{path}: no device {', '.join(missing)} to chop")
    groups = dict.fromkeys(GROUPS, 0.0)
    each = {}
    for device, density in devices.items():
        if is_chopped(device, chopped):
            try:
                power = chopped_band_power(frequency, density, chop, BAND)
            except MeasurementError as error:
                raise MeasurementError(f"{path}: {device}: {error}") from None
        else:
            power = band_power(frequency, density)
        groups[group_of(device, amplifier)] += power
        each[device] = power
    if chopped:
        return sum(each.values()), groups, each
    return band_power(frequency, total), groups, each


def read_idle_mean_square(path=IDLE_FILE):
    if not os.path.isfile(path):
        raise MeasurementError(f"no idle mean square file {path}")
    with open(path) as handle:
        found = re.findall(r"^idle_mean_square = (\S+)$", handle.read(), flags=re.M)
    if len(found) != 1:
        raise MeasurementError(f"{path}: not exactly one idle_mean_square line")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasurementError(f"{path}: the idle mean square is not a number") from None
    if not 0 < value <= 1:
        raise MeasurementError(f"{path}: an idle mean square of {value} is outside (0, 1]")
    return value


def figures(results, idle_mean_square):
    """Figures from each code's (total power, group powers); powers in V^2."""
    missing = [code for code in CODES if code not in results]
    if missing:
        raise MeasurementError(f"no run at {', '.join(missing)}")
    out = {}
    for code in CODES:
        out[f"noise_{code}_uv"] = 1e6 * np.sqrt(results[code][0])

    # vbp and iref scale with the output, so the idle stream sees their
    # full-scale terms times the idle output's mean square
    mid_total, mid_groups = results[MID_SCALE]
    mid_bias = sum(mid_groups[group] for group in BIAS_LINES)
    full_bias = np.mean([sum(results[code][1][group] for group in BIAS_LINES) for code in FULL_SCALE_CODES])
    idle = mid_total - mid_bias + idle_mean_square * full_bias
    if idle <= 0:
        raise MeasurementError("the idle noise estimate is not positive")
    out["noise_idle_uv"] = 1e6 * np.sqrt(idle)
    out["dr_db"] = 20 * np.log10(FULL_SCALE_RMS / np.sqrt(idle))
    out["dr_static_db"] = 20 * np.log10(FULL_SCALE_RMS / np.sqrt(mid_total))
    worst = max(results[code][0] for code in FULL_SCALE_CODES)
    out["snr_fs_db"] = 20 * np.log10(FULL_SCALE_RMS / np.sqrt(worst))
    for code in CODES:
        for group, short in GROUPS.items():
            out[f"{short}_{code}_uv"] = 1e6 * np.sqrt(results[code][1][group])
    return out


def read_levels(path):
    """Operating point of each code's run: code name to its row of LEVELS."""
    rows = read_points(path, LEVELS, count=len(CODES))
    levels = {}
    for index in range(len(CODES)):
        row = {name: float(rows[name][index]) for name in LEVELS}
        code = f"{int(round(row['code'])):06d}"
        if code not in CODES or code in levels:
            raise MeasurementError(f"{path}: code {code} is not one of {', '.join(CODES)} or comes twice")
        if not (row["supply"] > 0 and row["rf_ohm"] > 0 and 200 < row["temp_k"] < 450):
            raise MeasurementError(f"{path}: code {code} has no supply, a Rf of {row['rf_ohm']:g} Ohm "
                                   f"or a temperature of {row['temp_k']:g} K")
        levels[code] = row
    return levels


def rf_floor(row, band=BAND):
    """Thermal noise power of the two Rf resistors at the differential output, in V^2."""
    return 2 * 4 * BOLTZMANN * row["temp_k"] * row["rf_ohm"] * (band[1] - band[0])


def check_levels(results, levels):
    """Refuse a run whose outputs are off vcm or whose Rf noise lies under its thermal floor."""
    for code in CODES:
        row = levels[code]
        common = 0.5 * (row["out_p"] + row["out_n"])
        if abs(common - row["common"]) > COMMON_WINDOW:
            raise MeasurementError(f"code {code}: the outputs' common mode is {common:.3f} V, "
                                   f"{1e3 * (common - row['common']):+.1f} mV from vcm")
        for side in ("out_p", "out_n"):
            if abs(row[side] - row["common"]) > OUTPUT_WINDOW:
                raise MeasurementError(f"code {code}: {side} is {row[side]:.3f} V, outside vcm "
                                       f"+- {OUTPUT_WINDOW:.2f} V")
        floor = rf_floor(row)
        rf = results[code][1]["Rf"]
        if rf < RF_FLOOR_SHARE ** 2 * floor:
            raise MeasurementError(f"code {code}: Rf gives {1e6 * np.sqrt(rf):.3g} uV, under its thermal floor "
                                   f"of {1e6 * np.sqrt(floor):.3g} uV; the loop is not closed")


def contributor_table(code, total, groups, each, count=12):
    """Text table of one code's groups and leading devices, largest first."""
    lines = [f"code {code}: {1e6 * np.sqrt(total):.3f} uV rms in {BAND[0]:g} Hz to {BAND[1]:g} Hz"]
    for group, power in sorted(groups.items(), key=lambda item: -item[1]):
        lines.append(f"  {group:26s} {1e6 * np.sqrt(power):8.3f} uV  {100 * power / total:5.1f}%")
    lines.append("  leading devices")
    for device, power in sorted(each.items(), key=lambda item: -item[1])[:count]:
        lines.append(f"  {device:40s} {1e6 * np.sqrt(power):8.3f} uV  {100 * power / total:5.1f}%")
    return "\n".join(lines)


def check_solver(log_path):
    """KLU gives wrong .noise results, so the run's log must name the SPARSE solver and no other."""
    if not os.path.isfile(log_path):
        raise MeasurementError(f"no simulator log {log_path}")
    with open(log_path, errors="replace") as handle:
        solvers = set(re.findall(r"^Using (\S+)", handle.read(), flags=re.M))
    if solvers != {"SPARSE"}:
        raise MeasurementError(f"the run used {', '.join(sorted(solvers)) or 'no named'} solver, not SPARSE alone")


def main():
    try:
        folder = signoff_dir()
        check_solver(os.path.join(folder, "run.log"))
        amplifier, view = amplifier_groups(os.path.join(folder, "cells.spice"), os.path.join(ROOT, "circuits", "ota.sp"))
        chop, chopped = read_chopped(os.path.join(folder, "chopped.txt"))
        results, tables = {}, []
        for code in CODES:
            total, groups, each = code_noise(os.path.join(folder, f"noise_{code}.raw"), amplifier, chop, chopped)
            results[code] = (total, groups)
            tables.append(contributor_table(code, total, groups, each))
        check_levels(results, read_levels(os.path.join(folder, "noise_op.dat")))
        out = figures(results, read_idle_mean_square())
    except MeasurementError as error:
        print(f"noise_post: {error}")
        return 1
    with open(os.path.join(folder, "noise_contributors.txt"), "w") as handle:
        handle.write(f"amplifier: {view}\n" + "\n\n".join(tables) + "\n")
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
