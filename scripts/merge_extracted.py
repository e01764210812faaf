#!/usr/bin/env python3
"""Extracted netlist with its parallel fingers merged, for simulation.

Magic writes every finger and every dummy of a drawn block as a device of its
own. Fingers in parallel share all four nets, model and size, so they are
written back as one instance with m and mult (one mismatch draw with the
statistics of their sum), with the junction areas and perimeters averaged so
that the total junction charge is unchanged. A finger whose drain and source
are exchanged is the same device, so its terminals and junctions are swapped
before the comparison. Dummies with drain, gate, source and bulk on one net
carry no current and load nothing, and are dropped. Every capacitor and every
other element is kept as extracted.
"""
import argparse
import re
import sys
from collections import OrderedDict

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SUFFIXES.get(suffix, 1.0)


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def parse_mos(words):
    """(nets, model, parameters) of a MOS line, or None for any other element."""
    if words[0][0] not in "xX" or len(words) < 6 or "fet" not in words[5]:
        return None
    nets = words[1:5]
    parameters = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unexpected word {word!r} in {' '.join(words)}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    for key in JUNCTION + ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{words[0]} has no {key}")
    if "m" in parameters or "mult" in parameters:
        raise NetlistError(f"{words[0]} already carries a multiplier")
    return nets, words[5], parameters


def merge(lines):
    """The merged netlist lines and (fingers in, instances out, dummies dropped)."""
    out, groups = [], OrderedDict()
    fingers = dummies = instances = 0
    inside = False
    for line in join_continuations(lines):
        words = line.split()
        if not words or line.startswith("*"):
            out.append(line)
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = True
            out.append(line)
            continue
        if keyword == ".ends":
            instances += len(groups)
            for (drain, gate, source, bulk, model, width, length), members in groups.items():
                count = len(members)
                averages = {key: sum(value(member[key]) for member in members) / count for key in JUNCTION}
                text = " ".join(f"{key}={averages[key]:.6g}" for key in ("ad", "pd", "as", "ps"))
                multiplier = f" m={count} mult={count}" if count > 1 else ""
                out.append(f"{members[0]['name']} {drain} {gate} {source} {bulk} {model} {text} w={width} l={length}{multiplier}")
            groups.clear()
            inside = False
            out.append(line)
            continue
        mos = parse_mos(words) if inside else None
        if mos is None:
            out.append(line)
            continue
        (drain, gate, source, bulk), model, parameters = mos
        fingers += 1
        if drain == gate == source == bulk:
            dummies += 1
            continue
        if drain > source:
            drain, source = source, drain
            parameters["ad"], parameters["as"] = parameters["as"], parameters["ad"]
            parameters["pd"], parameters["ps"] = parameters["ps"], parameters["pd"]
        key = (drain, gate, source, bulk, model, parameters["w"], parameters["l"])
        member = dict(parameters)
        member["name"] = words[0]
        groups.setdefault(key, []).append(member)
    if inside:
        raise NetlistError("the netlist ends inside a .subckt")
    return out, (fingers, instances, dummies)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("source", help="netlist written by signoff extract")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            lines, (fingers, instances, dummies) = merge(handle.readlines())
    except (OSError, NetlistError) as error:
        print(f"merge_extracted: {error}", file=sys.stderr)
        return 1
    if fingers == 0:
        print(f"merge_extracted: {args.source} holds no MOS", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(f"* generated by scripts/merge_extracted.py from {args.source}\n")
        handle.write("\n".join(lines) + "\n")
    print(f"merge_extracted: {fingers} MOS in, {instances} instances out, {dummies} dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
