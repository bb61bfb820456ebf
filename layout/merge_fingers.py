#!/usr/bin/env python3
"""Merges the parallel fingers of an extracted netlist into one device each.

Magic lists every finger of a drawn array as a device of its own (702 in the pass block), which
slows the regulator's benches past their time limit. Fingers with the same model, length, gate,
bulk and pair of source and drain nets become one device with their widths, finger counts and
junction areas and perimeters summed. A finger whose terminals all sit on one net (a shorted
dummy) carries no current and is dropped. Every other line, the wiring capacitors among them,
is copied as it is.

Usage: merge_fingers.py EXTRACTED MERGED
"""
import re
import sys
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_(?:nmos|pmos))\s+(.*)$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SUMMED = ("w", "ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text, re.IGNORECASE)
    if not match:
        raise MergeError(f"can't read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parameters(text):
    values = {}
    for item in text.split():
        if "=" not in item:
            raise MergeError(f"can't read the parameter {item!r}")
        key, value = item.split("=", 1)
        values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise MergeError(f"a device has no {key}")
    return values


def merge(lines):
    merged, order, kept = {}, [], []
    for line in lines:
        match = MOS.match(line.strip())
        if not match:
            if re.match(r"^\s*[Xx]\S*\s.*sg13_(lv|hv)_(nmos|pmos)", line):
                raise MergeError(f"can't read the device line {line.strip()!r}")
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        if drain == gate == source == bulk:
            continue
        swapped = (source, drain) < (drain, source)
        if swapped:
            drain, source = source, drain
            values["ad"], values["as"] = values.get("as", "0"), values.get("ad", "0")
            values["pd"], values["ps"] = values.get("ps", "0"), values.get("pd", "0")
        key = (model.lower(), values["l"], drain, gate, source, bulk)
        if key not in merged:
            merged[key] = {"name": name, "fingers": 0, **{item: 0.0 for item in SUMMED}}
            order.append(key)
        device = merged[key]
        device["fingers"] += int(number(values.get("ng", "1")))
        for item in SUMMED:
            device[item] += number(values.get(item, "0"))
    ends = [index for index, line in enumerate(kept) if line.strip().lower().startswith(".ends")]
    if not ends:
        raise MergeError("the netlist has no .ends")
    devices = []
    for key in order:
        model, length, drain, gate, source, bulk = key
        device = merged[key]
        devices.append(f"{device['name']} {drain} {gate} {source} {bulk} {model} w={device['w'] * 1e6:.6g}u l={length} "
                       f"ng={device['fingers']} ad={device['ad'] * 1e12:.6g}p as={device['as'] * 1e12:.6g}p "
                       f"pd={device['pd'] * 1e6:.6g}u ps={device['ps'] * 1e6:.6g}u\n")
    return kept[:ends[-1]] + devices + kept[ends[-1]:]


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = (Path(item) for item in arguments)
    try:
        lines = merge(source.read_text().splitlines(keepends=True))
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
