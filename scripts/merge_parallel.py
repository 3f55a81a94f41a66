#!/usr/bin/env python3
# ==============================================================================
# merge_parallel.py  One instance for each set of parallel fingers in an extraction
# ==============================================================================
"""Reads Magic's flat extraction of a cell and writes it with every set of
parallel devices as one instance of m = N.

Devices are parallel when they share model, w, l, gate, bulk and the pair of
source and drain nets (in either order). For a set of N fingers the merged
instance carries

    ad = A(drain net) / N,  as = A(source net) / N,
    pd = P(drain net) / N,  ps = P(source net) / N,

where A and P sum the diffusion area and perimeter that the fingers put on
each net, so that m = N gives back the same junction totals as the fingers.
It also carries mult = N, which the kit's mismatch expressions read as the
device's area factor (sigma over the square root of l w mult), so that the
merged device spreads as N independent fingers would together.

A device whose four terminals sit on one net (a shorted dummy) is left out: it
carries no current, and its junctions join that net to itself. LVS drops the
same devices.

MIM capacitors keep their nets and sizes, and are numbered on from the merged
devices so that no two instances share a name. Capacitors pass unchanged, and
any other line is an error.

usage: merge_parallel.py EXTRACTED.spice > MERGED.spice
"""

import collections
import sys

DEVICE_PARAMS = {"ad", "pd", "as", "ps", "w", "l"}
MIM_MODELS = {"sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2"}


class ParseError(Exception):
    pass


def parse_device(line):
    """X name, four nets, model and the six size parameters."""
    words = line.split()
    if len(words) != 12:
        raise ParseError(f"device line with {len(words)} fields: {line}")
    name, drain, gate, source, bulk, model = words[:6]
    params = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep or key not in DEVICE_PARAMS:
            raise ParseError(f"unexpected field '{word}': {line}")
        params[key] = float(value)
    if set(params) != DEVICE_PARAMS:
        raise ParseError(f"missing size parameters: {line}")
    return dict(name=name, d=drain, g=gate, s=source, b=bulk, model=model, **params)


def parse_mim(line):
    """X name, top and bottom plate nets, a MIM model, w and l."""
    words = line.split()
    if len(words) != 6:
        raise ParseError(f"MIM line with {len(words)} fields: {line}")
    keys = {word.partition("=")[0] for word in words[4:] if "=" in word}
    if keys != {"w", "l"}:
        raise ParseError(f"MIM line without w and l: {line}")
    return words[1:]


def is_mim(line):
    words = line.split()
    return len(words) > 3 and words[3] in MIM_MODELS


def merge(devices):
    """Sets of parallel devices, in the order their first finger appears."""
    sets = collections.OrderedDict()
    for dev in devices:
        if dev["d"] == dev["g"] == dev["s"] == dev["b"]:
            continue
        key = (dev["model"], dev["w"], dev["l"], dev["g"], dev["b"],
               frozenset((dev["d"], dev["s"])))
        sets.setdefault(key, []).append(dev)

    merged = []
    for fingers in sets.values():
        first = fingers[0]
        n = len(fingers)
        area = collections.Counter()
        perim = collections.Counter()
        for dev in fingers:
            area[dev["d"]] += dev["ad"]
            perim[dev["d"]] += dev["pd"]
            area[dev["s"]] += dev["as"]
            perim[dev["s"]] += dev["ps"]
        drain, source = first["d"], first["s"]
        if drain == source:
            # both sides on one net: share that net's totals between them
            ad = as_ = area[drain] / (2 * n)
            pd = ps = perim[drain] / (2 * n)
        else:
            ad, as_ = area[drain] / n, area[source] / n
            pd, ps = perim[drain] / n, perim[source] / n
        merged.append(dict(first, ad=ad, as_=as_, pd=pd, ps=ps, n=n))
    return merged


def device_line(index, dev):
    line = (f"X{index} {dev['d']} {dev['g']} {dev['s']} {dev['b']} {dev['model']} "
            f"ad={dev['ad']:.6g} pd={dev['pd']:.6g} as={dev['as_']:.6g} ps={dev['ps']:.6g} "
            f"w={dev['w']:g} l={dev['l']:g}")
    if dev["n"] > 1:
        line += f" m={dev['n']} mult={dev['n']}"
    return line


def main(path):
    lines = open(path).read().splitlines()
    head, devices, mims, rest = [], [], [], []
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word.startswith("x") and is_mim(line):
            mims.append(parse_mim(line))
        elif word.startswith("x"):
            devices.append(parse_device(line))
        elif word.startswith("c") and (len(line.split()) == 4 or line.split()[4] == "$"):
            rest.append(line)   # a capacitor, with or without Magic's '$' comment
        elif word in ("", ".subckt") or word.startswith("*"):
            head.append(line)
        elif word == ".ends":
            pass
        else:
            raise ParseError(f"unparsed line: {line}")
    if not devices:
        raise ParseError(f"no devices in {path}")
    merged = merge(devices)
    out = head + [device_line(i, dev) for i, dev in enumerate(merged)]
    out += [" ".join([f"X{len(merged) + i}"] + fields) for i, fields in enumerate(mims)]
    out += rest + [".ends"]
    print("\n".join(out))
    print(f"merge_parallel.py: {len(devices)} devices as {len(merged)} instances "
          f"with the shorted dummies left out, "
          f"{len(mims)} MIM capacitors", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__.strip().splitlines()[-1])
    try:
        main(sys.argv[1])
    except (OSError, ParseError, ValueError) as problem:
        sys.exit(f"merge_parallel.py: {problem}")
