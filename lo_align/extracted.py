"""Joins the parallel fingers of the extracted calibration core into one device each.

Run as `python3 -m lo_align.extracted MAGIC_NETLIST OUTPUT` from the project root.
"""

import re
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
AREAS = (("as", "ad"), ("ps", "pd"))
UNITS = {"p": 1e-12, "u": 1e-6, "n": 1e-9, "f": 1e-15, "m": 1e-3}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-z]?)", text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def mos(line):
    """Terminals, model and parameters of a MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS_MODELS:
        return None
    params = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"parameter without a value in: {line}")
        params[key] = value
    for key in ("w", "l", "as", "ad", "ps", "pd"):
        if key not in params:
            raise NetlistError(f"{key} missing in: {line}")
    return words[0], words[1:5], words[5], params


def merge(lines):
    """Lines of the netlist with parallel fingers joined.

    Fingers are parallel when they share gate, bulk, model and length and join the same two nets,
    in either order. The joined device keeps the first finger's drain and source, and its junction
    areas and perimeters are summed by the side that each finger turns to those nets.
    """
    groups = {}
    order = []
    for index, line in enumerate(lines):
        device = mos(line)
        if device is None:
            order.append(("line", line))
            continue
        name, (drain, gate, source, bulk), model, params = device
        key = (frozenset((drain, source)), gate, bulk, model, params["l"], params.get("pre_layout"))
        if key not in groups:
            groups[key] = []
            order.append(("group", key))
        groups[key].append((name, drain, source, params))

    merged = []
    for kind, item in order:
        if kind == "line":
            merged.append(item)
            continue
        fingers = groups[item]
        name, drain, source, params = fingers[0]
        width = sum(number(p["w"]) for _, _, _, p in fingers)
        sums = {key: 0.0 for pair in AREAS for key in pair}
        for _, finger_drain, _, p in fingers:
            for source_key, drain_key in AREAS:
                if finger_drain == drain:
                    sums[source_key] += number(p[source_key])
                    sums[drain_key] += number(p[drain_key])
                else:
                    sums[source_key] += number(p[drain_key])
                    sums[drain_key] += number(p[source_key])
        gate, bulk, model = item[1], item[2], item[3]
        count = sum(int(p.get("ng", "1")) for _, _, _, p in fingers)
        text = (f"{name} {drain} {gate} {source} {bulk} {model} w={width * 1e6:.6g}u l={params['l']} ng={count} "
                f"as={sums['as'] * 1e12:.6g}p ad={sums['ad'] * 1e12:.6g}p "
                f"ps={sums['ps'] * 1e6:.6g}u pd={sums['pd'] * 1e6:.6g}u")
        if "pre_layout" in params:
            text += f" pre_layout={params['pre_layout']}"
        merged.append(text)
    return merged


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m lo_align.extracted MAGIC_NETLIST OUTPUT")
    source, target = arguments
    with open(source) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"{source}: no subcircuit")
    try:
        merged = merge(lines)
    except NetlistError as error:
        raise SystemExit(f"{source}: {error}")
    with open(target, "w") as handle:
        handle.write("\n".join(merged) + "\n")
    before = sum(1 for line in lines if mos(line))
    after = sum(1 for line in merged if mos(line))
    print(f"{target}: {before} MOS fingers joined into {after} devices")


if __name__ == "__main__":
    main(sys.argv[1:])
