"""Merges the parallel fingers of an extracted netlist into one device each."""

import re
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
AREAS = ["ad", "as", "pd", "ps"]
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    """A netlist that can't be merged as asked."""


def value(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def joined(lines):
    """Lines with their '+' continuations joined."""
    result = []
    for line in lines:
        if line.startswith("+") and result:
            result[-1] += " " + line[1:].strip()
        else:
            result.append(line.rstrip("\n"))
    return result


def mos_line(fields):
    """Terminals, model and parameters of a MOS line, drain and source in name order."""
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for field in fields[6:]:
        key, _, text = field.partition("=")
        if not text:
            raise NetlistError(f"{name}: a parameter without a value: {field}")
        params[key.lower()] = text
    missing = [key for key in AREAS + ["w", "l"] if key not in params]
    if missing:
        raise NetlistError(f"{name}: no {', '.join(missing)}")
    count = value(params.pop("m", "1"))
    params.pop("pre_layout", None)
    areas = {key: value(params.pop(key)) for key in AREAS}
    if source < drain:
        drain, source = source, drain
        areas = {"ad": areas["as"], "as": areas["ad"], "pd": areas["ps"], "ps": areas["pd"]}
    return (model, drain, gate, source, bulk, tuple(sorted(params.items()))), count, areas


def merge(lines):
    """The netlist with equal MOS fingers in parallel as one device with m.

    Every device is marked pre_layout=0, because the extraction holds the
    layout's parasitics that the kit's schematic view adds by estimate.
    """
    output, groups, order = [], {}, []
    for line in joined(lines):
        fields = line.split()
        if fields and fields[0][0] in "xX" and len(fields) >= 6 and fields[5] in MOS_MODELS:
            key, count, areas = mos_line(fields)
            if key not in groups:
                groups[key] = {"count": 0, **{name: 0.0 for name in AREAS}}
                order.append(key)
                output.append(key)
            group = groups[key]
            group["count"] += count
            for name in AREAS:
                group[name] += count * areas[name]
        else:
            output.append(line)

    result, index = [], 0
    for item in output:
        if isinstance(item, tuple):
            model, drain, gate, source, bulk, params = item
            group = groups[item]
            count = group["count"]
            shares = " ".join(f"{name}={group[name] / count:.6g}" for name in AREAS)
            others = " ".join(f"{key}={text}" for key, text in params)
            result.append(f"XM{index} {drain} {gate} {source} {bulk} {model} {shares} {others} m={count:g} pre_layout=0")
            index += 1
        else:
            result.append(item)
    return result


def without_floating(lines):
    """The netlist without capacitors on nodes that reach no device and no port.

    Magic gives each resistor body a node of its own, which only capacitors
    touch. The kit's rppd model already carries the body's capacitance, and a
    node with no DC path leaves the operating point singular.
    """
    connected = set()
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            connected.update(fields[2:])
        elif fields[0][0] in "xX":
            connected.update(field for field in fields[1:] if "=" not in field)
    kept = []
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "cC" and not all(node in connected for node in fields[1:3]):
            continue
        kept.append(line)
    return kept


def canonical(lines):
    """The netlist's devices and capacitors in sorted order, numbered afresh.

    Magic numbers them in an order that changes from one extraction of the
    same layout to the next, and the simulator's step control follows the
    order of the matrix, so an unsorted netlist gave different runs.
    """
    body = {"mos": [], "other": [], "caps": []}
    before, after, inside = [], [], False
    for line in lines:
        fields = line.split("$")[0].split()
        lowered = fields[0].lower() if fields else ""
        if lowered == ".subckt":
            inside = True
            before.append(line)
        elif lowered == ".ends":
            inside = False
            after.append(line)
        elif inside and lowered.startswith("x"):
            kind = "mos" if len(fields) >= 6 and fields[5] in MOS_MODELS else "other"
            body[kind].append(fields[1:])
        elif inside and lowered.startswith("c"):
            if len(fields) != 4:
                raise NetlistError(f"a capacitor that is not two nodes and a value: {line}")
            body["caps"].append(sorted(fields[1:3]) + fields[3:])
        else:
            (before if not after else after).append(line)
    if inside:
        raise NetlistError("the subcircuit has no .ends")
    devices = [f"XM{k} " + " ".join(fields) for k, fields in enumerate(sorted(body["mos"]))]
    devices += [f"XP{k} " + " ".join(fields) for k, fields in enumerate(sorted(body["other"]))]
    devices += [f"C{k} " + " ".join(fields) for k, fields in enumerate(sorted(body["caps"]))]
    return before + devices + after


def main(source, target, name):
    with open(source) as handle:
        lines = handle.readlines()
    try:
        merged = canonical(without_floating(merge(lines)))
    except NetlistError as error:
        print(f"merge_fingers: {error}")
        return 1
    subcircuits = [k for k, line in enumerate(merged) if line.lower().startswith(".subckt")]
    if len(subcircuits) != 1:
        print(f"merge_fingers: {source} holds {len(subcircuits)} subcircuits, expected one")
        return 1
    fields = merged[subcircuits[0]].split()
    merged[subcircuits[0]] = " ".join([fields[0], name] + fields[2:])
    with open(target, "w") as handle:
        handle.write(f"* {name}, extracted by Magic with parallel fingers merged by layout/merge_fingers.py\n")
        handle.write("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: merge_fingers.py EXTRACTED MERGED SUBCIRCUIT")
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
