#!/usr/bin/env python3
"""Coupling balance of matched pairs and switched wiring of an extracted slice."""

import argparse
import re
import sys

SUPPLY = 1.8
COUPLING_LIMIT = 0.2e-15
TOTAL_LIMIT = 0.02
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class DataError(Exception):
    pass


def spice_value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    number, unit = match.groups()
    unit = unit.lower()
    if not unit:
        return float(number)
    if unit.startswith("meg"):
        return float(number) * 1e6
    if unit[0] not in SUFFIX:
        raise ValueError(text)
    return float(number) * SUFFIX[unit[0]]


def logical_lines(path):
    """Lines of a SPICE file with continuations joined, each with its first line number."""
    try:
        with open(path) as handle:
            raw = handle.readlines()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}")
    lines = []
    for number, line in enumerate(raw, start=1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1][1] += " " + text[1:]
        else:
            lines.append([number, text])
    return lines


def read_extraction(path):
    """Nets and capacitances of the first subcircuit: a set of net names and {(a, b): farads}."""
    nets = set()
    capacitance = {}
    inside = found = False
    for number, text in logical_lines(path):
        fields = text.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if found:
                break
            inside = found = True
            nets.update(field.lower() for field in fields[2:] if "=" not in field)
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword.startswith("c"):
            if len(fields) != 4:
                raise DataError(f"{path}:{number}: a capacitor needs two nets and a value")
            first, second = fields[1].lower(), fields[2].lower()
            try:
                value = spice_value(fields[3])
            except ValueError:
                raise DataError(f"{path}:{number}: not a capacitance: {fields[3]!r}")
            if first == second or value < 0:
                raise DataError(f"{path}:{number}: capacitor from a net to itself or negative")
            key = tuple(sorted((first, second)))
            capacitance[key] = capacitance.get(key, 0.0) + value
            nets.update(key)
        elif keyword.startswith(("x", "m")):
            terminals = [field for field in fields[1:] if "=" not in field][:-1]
            nets.update(terminal.lower() for terminal in terminals)
    if not found:
        raise DataError(f"{path}: no subcircuit")
    if inside:
        raise DataError(f"{path}: subcircuit without .ends")
    if not capacitance:
        raise DataError(f"{path}: no capacitor in the subcircuit")
    return nets, capacitance


def read_net_list(path):
    """Matched pairs [(a, b)] and switching nets [(net, group, swing)] of a net list file."""
    pairs = []
    switching = []
    try:
        with open(path) as handle:
            raw = handle.readlines()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}")
    for number, line in enumerate(raw, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "pair" and len(fields) == 3:
            pairs.append((fields[1], fields[2]))
        elif fields[0] == "switching" and len(fields) >= 4:
            try:
                swing = float(fields[2])
            except ValueError:
                raise DataError(f"{path}:{number}: not a swing: {fields[2]!r}")
            if not 0 < swing <= 2 * SUPPLY:
                raise DataError(f"{path}:{number}: swing of {swing} V out of range")
            switching.append((fields[1], " ".join(fields[3:]), swing))
        else:
            raise DataError(f"{path}:{number}: expected 'pair A B' or 'switching NET SWING GROUP'")
    if not pairs or not switching:
        raise DataError(f"{path}: needs at least one pair and one switching net")
    for pair in pairs:
        if pair[0].lower() == pair[1].lower():
            raise DataError(f"{path}: pair {pair[0]}/{pair[1]} names one net twice")
    if len(set(net.lower() for net, _, _ in switching)) != len(switching):
        raise DataError(f"{path}: a switching net is listed twice")
    if len(set(name.lower() for pair in pairs for name in pair)) != 2 * len(pairs):
        raise DataError(f"{path}: a net belongs to two pairs")
    return pairs, switching


def switched_wiring(total, switching):
    """{group: [nets, farads, joules a conversion]} in the order of the list."""
    groups = {}
    for net, group, swing in switching:
        value = total.get(net.lower(), 0.0)
        entry = groups.setdefault(group, [0, 0.0, 0.0])
        entry[0] += 1
        entry[1] += value
        entry[2] += value * swing * SUPPLY
    return groups


def net_totals(capacitance):
    total = {}
    for (first, second), value in capacitance.items():
        total[first] = total.get(first, 0.0) + value
        total[second] = total.get(second, 0.0) + value
    return total


def check(nets, capacitance, pairs, switching):
    """Failure lines of the pair checks, and the report lines."""
    total = net_totals(capacitance)
    coupling = {}
    for (first, second), value in capacitance.items():
        coupling.setdefault(first, {})[second] = value
        coupling.setdefault(second, {})[first] = value

    def between(first, second):
        return coupling.get(first.lower(), {}).get(second.lower(), 0.0)

    listed = [name for pair in pairs for name in pair] + [net for net, _, _ in switching]
    missing = sorted({name for name in listed if name.lower() not in nets})
    if missing:
        raise DataError("not in the extraction: " + ", ".join(missing))

    failures = []
    report = []
    partner = {}
    for first, second in pairs:
        partner[first.lower()] = second
        partner[second.lower()] = first

    # Matched pairs
    report.append("Matched pairs: total wiring, and the worst coupling difference to a switching net")
    for first, second in pairs:
        total_first = total.get(first.lower(), 0.0)
        total_second = total.get(second.lower(), 0.0)
        mean = (total_first + total_second) / 2
        spread = abs(total_first - total_second) / mean if mean > 0 else 0.0
        if spread > TOTAL_LIMIT:
            failures.append(f"pair {first}/{second}: total wiring {total_first * 1e15:.2f} against "
                            f"{total_second * 1e15:.2f} fF, {spread * 100:.1f}% apart (limit 2%)")
        worst = (0.0, "none")
        for net, _, _ in switching:
            if net.lower() in (first.lower(), second.lower()):
                continue

            # A switching net with a partner of its own is compared crosswise (A to it against B
            # to its partner), because a mirrored drawing maps one pair onto the other.
            other = partner.get(net.lower(), net)
            on_first = between(first, net)
            on_second = between(second, other)
            difference = abs(on_first - on_second)
            where = net if other == net else f"{net} against {other}"
            if difference > worst[0]:
                worst = (difference, where)
            if difference > COUPLING_LIMIT:
                failures.append(f"pair {first}/{second}: {first} to {net} {on_first * 1e15:.2f} fF, "
                                f"{second} to {other} {on_second * 1e15:.2f} fF (limit 0.2 fF apart)")
        report.append(f"  {first}/{second}: {total_first * 1e15:.2f} and {total_second * 1e15:.2f} fF "
                      f"({spread * 100:.1f}%), worst coupling difference {worst[0] * 1e15:.2f} fF "
                      f"({worst[1]})")

    # Switched wiring by group
    report.append("")
    report.append(f"Switched wiring by group, energy at {SUPPLY} V (C x swing x {SUPPLY} V)")
    groups = switched_wiring(total, switching)
    width = max(len(group) for group in groups)
    for group, (count, value, energy) in groups.items():
        report.append(f"  {group:<{width}}  {count:3d} nets  {value * 1e15:8.1f} fF  "
                      f"{energy * 1e15:8.1f} fJ")
    count = sum(entry[0] for entry in groups.values())
    value = sum(entry[1] for entry in groups.values())
    energy = sum(entry[2] for entry in groups.values())
    report.append(f"  {'total':<{width}}  {count:3d} nets  {value * 1e15:8.1f} fF  "
                  f"{energy * 1e15:8.1f} fJ a conversion")
    return failures, report


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extraction", help="extracted slice netlist")
    parser.add_argument("nets", help="list of matched pairs and switching nets")
    parser.add_argument("--report", help="also write the report to this file")
    args = parser.parse_args(argv)
    try:
        nets, capacitance = read_extraction(args.extraction)
        pairs, switching = read_net_list(args.nets)
        failures, report = check(nets, capacitance, pairs, switching)
    except DataError as error:
        message = f"pair_balance: {error}"
        if args.report:
            with open(args.report, "w") as handle:
                handle.write(message + "\n")
        print(message, file=sys.stderr)
        return 1
    verdict = (f"pair_balance: {len(failures)} failed checks over {len(pairs)} pairs" if failures
               else f"pair_balance: {len(pairs)} pairs balanced")
    lines = [f"FAIL {line}" for line in failures] + report + [verdict]
    text = "\n".join(lines) + "\n"
    if args.report:
        with open(args.report, "w") as handle:
            handle.write(text)
    sys.stdout.write(text)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
