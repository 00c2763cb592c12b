#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# compare_netlists.py  compares two C-only cell extractions
# ----------------------------------------------------------------------------

import argparse
import collections
import re
import sys

DEVICE_TOLERANCE = 0.001
NODE_TOLERANCE = 0.01
SIZE_KEYS = ("w", "l", "ad", "as", "pd", "ps")

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")


class InputError(Exception):
    pass


Netlist = collections.namedtuple("Netlist", "path name ports devices caps")
Device = collections.namedtuple("Device", "line model nets params")


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------
def spice_value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise InputError(f"{where}: '{text}' is not a number")
    mantissa, suffix = match.groups()
    suffix = suffix.lower()
    scale = 1.0
    if suffix:
        unit = "meg" if suffix.startswith("meg") else suffix[0]
        if unit not in SUFFIXES:
            raise InputError(f"{where}: '{text}' has an unknown scale suffix")
        scale = SUFFIXES[unit]
    return float(mantissa) * scale


def node_name(text):
    # Magic marks generated names with a trailing '#', which other writers drop
    return text[:-1] if text.endswith("#") else text


def logical_lines(path):
    try:
        with open(path, encoding="utf-8") as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"{path}: cannot read: {error.strerror}") from None

    lines = []
    for number, text in enumerate(raw, 1):
        text = text.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise InputError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
            continue
        lines.append((number, text))
    return lines


def read_netlist(path):
    name = None
    ports = []
    devices = []
    caps = []
    ended = False

    for number, text in logical_lines(path):
        where = f"{path}:{number}"
        fields = text.split()
        keyword = fields[0].lower()

        if keyword == ".subckt":
            if name is not None:
                raise InputError(f"{where}: a second .subckt")
            if len(fields) < 2:
                raise InputError(f"{where}: .subckt with no name")
            name = fields[1]
            ports = [node_name(port) for port in fields[2:]]
            continue
        if keyword == ".ends":
            if name is None or ended:
                raise InputError(f"{where}: .ends with no open .subckt")
            ended = True
            continue
        if name is None or ended:
            raise InputError(f"{where}: line outside the subckt: {text}")

        if keyword[0] in "xm":
            positional = [field for field in fields[1:] if "=" not in field]
            if len(positional) != 5:
                raise InputError(
                    f"{where}: device needs four nets and a model: {text}")
            params = {}
            for field in fields[1:]:
                if "=" not in field:
                    continue
                key, _, value = field.partition("=")
                if not key or not value:
                    raise InputError(f"{where}: parameter '{field}' is garbled")
                params[key.lower()] = spice_value(value, f"{where} {key}")
            for key in SIZE_KEYS:
                if key not in params:
                    raise InputError(f"{where}: device {fields[0]} has no {key}")
            nets = tuple(node_name(net) for net in positional[:4])
            devices.append(Device(where, positional[4], nets, params))
            continue

        if keyword[0] == "c":
            if len(fields) != 4:
                raise InputError(f"{where}: capacitor needs two nodes and a value: {text}")
            value = spice_value(fields[3], f"{where} {fields[0]}")
            if value < 0:
                raise InputError(f"{where}: capacitor {fields[0]} is negative")
            caps.append((node_name(fields[1]), node_name(fields[2]), value))
            continue

        raise InputError(f"{where}: not a device, capacitor or subckt line: {text}")

    if name is None:
        raise InputError(f"{path}: no .subckt")
    if not ended:
        raise InputError(f"{path}: .subckt {name} has no .ends")
    if not devices:
        raise InputError(f"{path}: .subckt {name} holds no devices")
    return Netlist(path, name, ports, devices, caps)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
def relative(value, reference):
    if reference == 0:
        return 0.0 if value == 0 else float("inf")
    return abs(value - reference) / abs(reference)


def compare_devices(ours, reference, problems):
    def grouped(netlist):
        groups = collections.defaultdict(list)
        for device in netlist.devices:
            groups[(device.model, device.nets)].append(device)
        for devices in groups.values():
            devices.sort(key=lambda device: [device.params[key] for key in SIZE_KEYS])
        return groups

    our_groups = grouped(ours)
    reference_groups = grouped(reference)
    matched = 0

    for key in sorted(set(our_groups) | set(reference_groups)):
        model, nets = key
        ours_here = our_groups.get(key, [])
        reference_here = reference_groups.get(key, [])
        label = f"{model} {' '.join(nets)}"
        if len(ours_here) != len(reference_here):
            problems.append(
                f"device {label}: {len(ours_here)} in ours, {len(reference_here)} in the reference")
            continue
        for our_device, reference_device in zip(ours_here, reference_here):
            keys = set(our_device.params) | set(reference_device.params)
            bad = []
            for name in sorted(keys):
                if name not in our_device.params or name not in reference_device.params:
                    bad.append(f"{name} only in one")
                    continue
                mine = our_device.params[name]
                theirs = reference_device.params[name]
                if relative(mine, theirs) > DEVICE_TOLERANCE:
                    bad.append(f"{name}={mine:g} against {theirs:g}")
            if bad:
                problems.append(
                    f"device {label} ({our_device.line}, {reference_device.line}): "
                    + ", ".join(bad))
            else:
                matched += 1
    return matched


def node_totals(netlist):
    totals = collections.defaultdict(float)
    for first, second, value in netlist.caps:
        totals[first] += value
        totals[second] += value
    return totals


def pair_values(netlist):
    pairs = collections.defaultdict(float)
    for first, second, value in netlist.caps:
        if first == second:
            continue
        pairs[tuple(sorted((first, second)))] += value
    return pairs


def compare_nodes(ours, reference, problems):
    our_totals = node_totals(ours)
    reference_totals = node_totals(reference)
    worst = None

    for node in sorted(set(our_totals) | set(reference_totals)):
        mine = our_totals.get(node, 0.0)
        theirs = reference_totals.get(node, 0.0)
        error = relative(mine, theirs)
        if worst is None or error > worst[1]:
            worst = (node, error, mine, theirs)
        if error > NODE_TOLERANCE:
            problems.append(
                f"node {node}: {mine * 1e15:.5f} fF against {theirs * 1e15:.5f} fF "
                f"({error * 100:.3f}%)")
    return len(set(our_totals) | set(reference_totals)), worst


def largest_cap_difference(ours, reference):
    our_pairs = pair_values(ours)
    reference_pairs = pair_values(reference)
    largest = None
    for pair in sorted(set(our_pairs) | set(reference_pairs)):
        mine = our_pairs.get(pair, 0.0)
        theirs = reference_pairs.get(pair, 0.0)
        difference = abs(mine - theirs)
        if largest is None or difference > largest[1]:
            largest = (pair, difference, mine, theirs)
    return len(set(our_pairs) | set(reference_pairs)), largest


def compare(ours, reference):
    problems = []
    if ours.name != reference.name:
        problems.append(f"subckt {ours.name} against {reference.name}")
    if ours.ports != reference.ports:
        problems.append(
            f"ports {' '.join(ours.ports)} against {' '.join(reference.ports)}")

    matched = compare_devices(ours, reference, problems)
    nodes, worst = compare_nodes(ours, reference, problems)
    pairs, largest = largest_cap_difference(ours, reference)

    print(f"devices: {matched} matched of {len(ours.devices)} ours, "
          f"{len(reference.devices)} reference")
    if worst is None:
        problems.append("no capacitors in either netlist")
    else:
        node, error, mine, theirs = worst
        print(f"nodes: {nodes}, worst {node} {error * 100:.4f}% "
              f"({mine * 1e15:.5f} fF against {theirs * 1e15:.5f} fF)")
    if largest is not None:
        pair, difference, mine, theirs = largest
        print(f"capacitor pairs: {pairs}, largest difference {pair[0]}-{pair[1]} "
              f"{difference * 1e18:.3f} aF ({mine * 1e15:.5f} fF against "
              f"{theirs * 1e15:.5f} fF)")
    return problems


def main():
    parser = argparse.ArgumentParser(
        description="Compare a C-only cell extraction with a reference.",
        epilog="Exit status: 0 match, 1 mismatch, 2 unreadable input.")
    parser.add_argument("ours")
    parser.add_argument("reference")
    arguments = parser.parse_args()

    try:
        ours = read_netlist(arguments.ours)
        reference = read_netlist(arguments.reference)
    except InputError as error:
        print(f"compare_netlists: {error}", file=sys.stderr)
        return 2

    print(f"{ours.name}: {ours.path} against {reference.path}")
    problems = compare(ours, reference)
    for problem in problems:
        print(f"MISMATCH {problem}")
    print("MATCH" if not problems else f"FAIL {len(problems)} mismatches")
    return 0 if not problems else 1


if __name__ == "__main__":
    sys.exit(main())
