"""Junctions of merged extracted devices

    python3 -m scripts.junctions fit MERGED UNMERGED OUT
    python3 -m scripts.junctions check NETLIST UNMERGED
"""

import argparse
import collections
import sys

from model.extract import instance_lines

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
JUNCTION_KEYS = ("ad", "as", "pd", "ps")

# relative tolerance of a net total, and the least area (m2) and perimeter (m) it allows
TOLERANCE = 1e-5
FLOOR = {"area": 1e-18, "perimeter": 1e-12}


def devices(text):
    """(line index, name, model, (d, g, s, b), keys) of every MOS device, in line order."""
    found = []
    for model in MODELS:
        for index, name, nodes, keys in instance_lines(text, model, terminals=4):
            missing = [key for key in JUNCTION_KEYS + ("w", "l") if key not in keys]
            if missing:
                raise ValueError(f"{name} has no {', '.join(missing)}")
            found.append((index, name, model, nodes, keys))
    if not found:
        raise ValueError("the netlist holds no MOS device")
    return sorted(found)


def junction_totals(text):
    """Junction area (m2) and perimeter (m) on each net, keyed by (net, model), with M applied."""
    totals = collections.defaultdict(lambda: {"area": 0.0, "perimeter": 0.0})
    for _, _, model, (drain, _, source, _), keys in devices(text):
        count = keys.get("m", 1.0)
        totals[drain, model]["area"] += count * keys["ad"]
        totals[drain, model]["perimeter"] += count * keys["pd"]
        totals[source, model]["area"] += count * keys["as"]
        totals[source, model]["perimeter"] += count * keys["ps"]
    return dict(totals)


def differences(netlist_text, unmerged_text):
    """One line for every net and model whose junction totals differ between two netlists."""
    first = junction_totals(netlist_text)
    second = junction_totals(unmerged_text)
    found = []
    for key in sorted(set(first) | set(second)):
        for quantity, floor in FLOOR.items():
            value = first.get(key, {}).get(quantity, 0.0)
            reference = second.get(key, {}).get(quantity, 0.0)
            if abs(value - reference) > max(floor, TOLERANCE * abs(reference)):
                found.append(f"{key[0]} {key[1]} {quantity} {value:.4g} against {reference:.4g} unmerged")
    return found


def device_key(model, nodes, keys):
    """What a merged device and each of its fingers share: model, gate, bulk, size and both ends."""
    drain, gate, source, bulk = nodes
    size = (round(keys["w"] * 1e12), round(keys["l"] * 1e12))
    return model, gate, bulk, size, frozenset((drain, source))


def spice_value(value, unit):
    scale = {"p": 1e12, "u": 1e6}[unit]
    return f"{value * scale:.7g}{unit}"


def fit(merged_text, unmerged_text):
    """The merged netlist with each device's junctions set to the mean of its fingers'."""
    fingers = collections.defaultdict(list)
    for _, name, model, nodes, keys in devices(unmerged_text):
        fingers[device_key(model, nodes, keys)].append((name, nodes, keys))

    lines = merged_text.splitlines()
    for index, name, model, nodes, keys in devices(merged_text):
        key = device_key(model, nodes, keys)
        if key not in fingers:
            raise ValueError(f"{name} matches no device of the unmerged netlist, or another merged device took its fingers")
        group = fingers.pop(key)
        count = keys.get("m", 1.0)
        if sum(finger.get("m", 1.0) for _, _, finger in group) != count:
            raise ValueError(f"{name} has M={count:g} but {len(group)} fingers in the unmerged netlist")

        # take each finger's drain side to the merged device's drain net
        drain = nodes[0]
        sums = dict.fromkeys(JUNCTION_KEYS, 0.0)
        for _, finger_nodes, finger in group:
            weight = finger.get("m", 1.0)
            swapped = finger_nodes[0] != drain
            for side, other in (("ad", "as"), ("pd", "ps")):
                sums[side] += weight * finger[other if swapped else side]
                sums[other] += weight * finger[side if swapped else other]

        # rewrite only the values that change
        fields = lines[index].split()
        for position, field in enumerate(fields):
            label = field.partition("=")[0]
            if label.lower() not in JUNCTION_KEYS:
                continue
            value = sums[label.lower()] / count
            if abs(value - keys[label.lower()]) > TOLERANCE * abs(value):
                unit = "p" if label.lower() in ("ad", "as") else "u"
                fields[position] = f"{label}={spice_value(value, unit)}"
        lines[index] = " ".join(fields)

    if fingers:
        names = sorted(name for group in fingers.values() for name, _, _ in group)
        raise ValueError(f"fingers without a merged device: {' '.join(names[:8])}")
    return "\n".join(lines) + ("\n" if merged_text.endswith("\n") else "")


def read(path):
    with open(path) as handle:
        return handle.read()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    steps = parser.add_subparsers(dest="step", required=True)
    fitting = steps.add_parser("fit", help="write the merged netlist with its fingers' junctions")
    fitting.add_argument("merged")
    fitting.add_argument("unmerged")
    fitting.add_argument("out")
    checking = steps.add_parser("check", help="compare the junction totals of each net with the unmerged netlist")
    checking.add_argument("netlist")
    checking.add_argument("unmerged")
    args = parser.parse_args(argv)

    try:
        if args.step == "fit":
            text = fit(read(args.merged), read(args.unmerged))
            with open(args.out, "w") as handle:
                handle.write(text)
            print(f"junctions: {args.out} written with {len(devices(text))} devices")
            return 0

        found = differences(read(args.netlist), read(args.unmerged))
        nets = len(junction_totals(read(args.unmerged)))
    except (OSError, ValueError) as error:
        print(f"junctions: {error}", file=sys.stderr)
        return 1
    for line in found:
        print(f"junctions: {args.netlist}: {line}", file=sys.stderr)
    if found:
        print(f"junctions: {args.netlist}: {len(found)} totals differ from the unmerged extraction", file=sys.stderr)
        return 1
    print(f"junctions: {args.netlist}: junction totals of {nets} nets match the unmerged extraction")
    return 0


if __name__ == "__main__":
    sys.exit(main())
