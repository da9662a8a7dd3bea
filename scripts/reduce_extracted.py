"""Reduce an extracted netlist for transient runs: merge parallel MOS fingers and parallel capacitors, ground couplings inside the mirror stacks."""

import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
# the Metal3 links of the ramp mirror cross every strip, so each node inside an N0 or Nc stack
# couples to about 160 others; that dense block made each time step about six times slower, and
# grounding both ends of those couplings moved the delay at typical by 0.06 %
STACK_NET = re.compile(r"^xmir_xn[0c]_", re.IGNORECASE)
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_device(line):
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"unreadable parameter {field!r} in: {line}")
        name, text = field.split("=", 1)
        params[name.lower()] = text
    for name in ("w", "l"):
        if name not in params:
            raise NetlistError(f"no {name} in: {line}")
    return fields[0], fields[1:5], fields[5], params


def merge(lines):
    header, devices, others, groups = [], [], [], {}
    for line in lines:
        device = parse_device(line) if line.startswith(("X", "x", "M", "m")) else None
        if device is None:
            (others if devices or others else header).append(line)
            continue
        name, (drain, gate, source, bulk), model, params = device
        ends = tuple(sorted((drain, source)))
        key = (ends, gate, bulk, model, params["l"], params.get("pre_layout"))
        if key not in groups:
            groups[key] = {"name": name, "nodes": [drain, gate, source, bulk], "model": model,
                           "params": dict(params), "sums": {p: 0.0 for p in SUMMED}, "fingers": 0}
            devices.append(key)
        group = groups[key]
        flipped = drain != group["nodes"][0]
        for p in SUMMED:
            if p in params:
                group["sums"][SWAPPED.get(p, p) if flipped else p] += value(params[p])
        group["fingers"] += int(params.get("ng", "1"))

    if not devices:
        raise NetlistError("no MOS device found")

    merged = []
    for key in devices:
        group = groups[key]
        params = dict(group["params"])
        for p in SUMMED:
            if p in params or group["sums"][p]:
                params[p] = f"{group['sums'][p]:.6g}"
        params["ng"] = str(group["fingers"])
        order = ["ad", "pd", "as", "ps", "w", "l", "ng"]
        text = " ".join(f"{p}={params[p]}" for p in order if p in params)
        rest = " ".join(f"{p}={v}" for p, v in params.items() if p not in order)
        merged.append(" ".join([group["name"], *group["nodes"], group["model"], text, rest]).rstrip())
    return header, merged, others


def ground_couplings(lines):
    """Capacitors summed by pair of nets, with couplings inside the stacks moved to VSS at both ends."""
    kept, totals, grounded = [], {}, 0
    for line in lines:
        fields = line.split()
        if not (line[:1] in "Cc" and len(fields) == 4):
            kept.append(line)
            continue
        value_farad = value(fields[3])
        if STACK_NET.match(fields[1]) and STACK_NET.match(fields[2]):
            pairs = [(fields[1], "VSS"), (fields[2], "VSS")]
            grounded += 1
        else:
            pairs = [(fields[1], fields[2])]
        for pair in pairs:
            key = tuple(sorted(pair))
            totals[key] = totals.get(key, 0.0) + value_farad
    capacitors = [f"C{index} {first} {second} {total:.6g}" for index, ((first, second), total) in enumerate(totals.items())]
    ends = [line for line in kept if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise NetlistError(f"{len(ends)} .ends lines, expected one")
    body = [line for line in kept if not line.lower().startswith(".ends")]
    return body + capacitors + ends, grounded


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("reduced")
    args = parser.parse_args(argv)
    try:
        with open(args.extracted) as handle:
            lines = handle.read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError("no .subckt line")
        if any(line.startswith("+") for line in lines):
            raise NetlistError("continuation lines are not read")
        header, merged, others = merge(lines)
        others, grounded = ground_couplings(others)
    except (OSError, NetlistError) as error:
        print(f"reduce_extracted: {args.extracted}: {error}", file=sys.stderr)
        return 1
    capacitors = sum(1 for line in others if line[:1] in "Cc")
    note = (f"* written by scripts/reduce_extracted.py: {len(merged)} MOS devices after merging parallel "
            f"fingers, {grounded} couplings inside the mirror stacks grounded at both ends, {capacitors} capacitors "
            f"after merging parallel ones")
    with open(args.reduced, "w") as handle:
        handle.write("\n".join([*header, note, *merged, *others]) + "\n")
    print(note[2:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
