"""Device area of each block of the analog core, from its SPICE netlists."""

import argparse
import math
import os
import re
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
NETLISTS = ["bias", "tap", "ota", "tia", "comparator", "calpath", "wires", "dac", "lpf", "dac_audio"]

# A MOS finger takes its gate plus source and drain contacts and the
# diffusion's end caps, about 0.3 um on each side in both directions.
MOS_MARGIN = 0.6e-6
MOS = {"sg13_lv_pmos", "sg13_lv_nmos"}
PLATES = {"rppd", "cap_cmim"}

SUFFIX = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![a-z_0-9.])(\d+\.?\d*(?:e[+-]?\d+)?)(meg|[kmunpfa])?(?![a-z_0-9])")


class NetlistError(Exception):
    """A netlist that can't give an area."""


def evaluate(text, scope):
    expression = text.strip().strip("{}'")
    expression = NUMBER.sub(lambda match: repr(float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)), expression)
    try:
        return float(eval(expression, {"__builtins__": {}},
                          {"floor": math.floor, "max": max, "min": min, "sqrt": math.sqrt, **scope}))
    except Exception:
        raise NetlistError(f"can't evaluate '{text}'") from None


def assignments(tokens):
    pairs = {}
    for token in tokens:
        name, equals, value = token.partition("=")
        if not equals or not name or not value:
            raise NetlistError(f"'{token}' is not a name=value pair")
        pairs[name] = value
    return pairs


def read_subcircuits(paths):
    """Subcircuits by name: their parameter defaults, .param lines and instances."""
    lines = []
    for path in paths:
        if not os.path.isfile(path):
            raise NetlistError(f"no netlist {path}")
        with open(path) as handle:
            for raw in handle:
                line = raw.split(";")[0].strip().lower()
                if not line or line.startswith("*"):
                    continue
                if line.startswith("+"):
                    if not lines:
                        raise NetlistError(f"{path}: a continuation with nothing before it")
                    lines[-1] += " " + line[1:]
                else:
                    lines.append(line)

    subcircuits, current = {}, None
    for line in lines:
        line = re.sub(r"\s*=\s*", "=", line)
        tokens = re.findall(r"[^\s{]*\{[^}]*\}|\S+", line)
        if tokens[0] == ".subckt":
            split = tokens.index("params:") if "params:" in tokens else len(tokens)
            defaults = {}
            for token in tokens[split + 1:] + [t for t in tokens[2:split] if "=" in t]:
                defaults.update(assignments([token]))
            current = {"defaults": defaults, "params": [], "instances": []}
            subcircuits[tokens[1]] = current
        elif tokens[0] == ".ends":
            current = None
        elif current is None:
            continue
        elif tokens[0] == ".param":
            current["params"].extend(assignments([t for t in tokens[1:]]).items())
        elif tokens[0].startswith("x"):
            named = [index for index, token in enumerate(tokens) if "=" in token]
            end = named[0] if named else len(tokens)
            if end < 3:
                raise NetlistError(f"'{line}' has no subcircuit name")
            current["instances"].append((tokens[0], tokens[end - 1], assignments(tokens[end:])))
    return subcircuits


def footprint(model, values):
    count = values.get("m", 1) * values.get("ng", 1) if model in MOS else values.get("m", 1)
    width, length = values["w"], values["l"]
    if model in MOS:
        finger = width / values.get("ng", 1)
        return count * (finger + MOS_MARGIN) * (length + MOS_MARGIN)
    return count * width * length


def area(subcircuits, name, overrides=None):
    """Device area of one subcircuit in m2, its children included."""
    if name not in subcircuits:
        raise NetlistError(f"no subcircuit {name}")
    cell = subcircuits[name]
    scope = {}
    for key, value in cell["defaults"].items():
        scope[key] = evaluate(value, scope)
    scope.update(overrides or {})
    for key, value in cell["params"]:
        scope[key] = evaluate(value, scope)

    total = 0.0
    for instance, model, given in cell["instances"]:
        values = {key: evaluate(value, scope) for key, value in given.items()}
        if model in MOS or model in PLATES:
            if "w" not in values or "l" not in values:
                raise NetlistError(f"{name}.{instance}: no w or l")
            total += footprint(model, values)
        else:
            total += values.get("m", 1) * area(subcircuits, model, {k: v for k, v in values.items() if k != "m"})
    return total


def blocks(subcircuits, top="dac"):
    """Device area of each instance of the top cell, in um2."""
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    result = []
    scope = {}
    for instance, model, given in subcircuits[top]["instances"]:
        values = {key: evaluate(value, scope) for key, value in given.items()}
        if model in MOS or model in PLATES:
            result.append((instance, model, 1e12 * footprint(model, values)))
        else:
            result.append((instance, model, 1e12 * area(subcircuits, model, values)))
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ota-layout-um2", type=float, required=True,
                        help="area of the drawn amplifier, from its layout")
    options = parser.parse_args()
    try:
        subcircuits = read_subcircuits([os.path.join(ROOT, "circuits", f"{name}.sp") for name in NETLISTS])
        rows = blocks(subcircuits, top="dac") + blocks(subcircuits, top="dac_audio")[1:]
        ota = 1e12 * area(subcircuits, "ota")
    except NetlistError as error:
        print(f"device_area: {error}")
        return 1

    ratio = options.ota_layout_um2 / ota
    print(f"ota device area {ota:.0f} um2, layout {options.ota_layout_um2:.0f} um2, ratio {ratio:.2f}")
    print("| Instance | Cell | Device area (um2) | Estimate (um2) |")
    print("|---|---|---|---|")
    total_devices = total_estimate = 0.0
    for instance, model, devices in rows:
        estimate = options.ota_layout_um2 + (devices - ota) * ratio if model == "tia" else devices * ratio
        total_devices += devices
        total_estimate += estimate
        print(f"| {instance} | {model} | {devices:.0f} | {estimate:.0f} |")
    print(f"| all | | {total_devices:.0f} | {total_estimate:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
