"""Joins the fingers of each drawn transistor in Magic's extraction into one device.

Magic lists every finger of a multi-finger transistor as a device of its own, so the
drawn VCO simulates about ten times the devices of its schematic. Fingers with the
same gate, bulk, length and width between the same two nets are written once, with
the kit's multiplier m set to their count and the mean of their junction areas and
perimeters, a finger's source and drain taken in the device's own order. The kit's
m multiplies the device model's own current and charge, so the netlist simulates as
the fingers apart; ng is left at one, because the kit's model of one device with ng
fingers has less gate charge than the same fingers drawn apart with pre_layout=0.
Every capacitor and every other line is kept as extracted.

usage: merge_fingers.py EXTRACTED OUTPUT
"""

import re
import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def merge(lines):
    devices = OrderedDict()
    out = []
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5] in MOS:
            name, drain, gate, source, bulk, model = words[:6]
            params = dict(word.split("=", 1) for word in words[6:])
            unknown = set(params) - {"w", "l", "ad", "as", "pd", "ps", "pre_layout"}
            if unknown:
                raise ValueError(f"{name}: parameters {' '.join(sorted(unknown))} are not expected in Magic's extraction")
            if params.get("pre_layout") != "0":
                raise ValueError(f"{name}: an extracted device must carry pre_layout=0")
            width, length = number(params["w"]), number(params["l"])
            # one device whichever way round a finger was drawn
            flipped = drain > source
            if flipped:
                drain, source = source, drain
                params["ad"], params["as"] = params["as"], params["ad"]
                params["pd"], params["ps"] = params["ps"], params["pd"]
            key = (model, drain, gate, source, bulk, round(width * 1e9), round(length * 1e9))
            if key not in devices:
                devices[key] = {"name": name, "fingers": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
                out.append(key)
            device = devices[key]
            device["fingers"] += 1
            for part in ("ad", "as", "pd", "ps"):
                device[part] += number(params[part])
        else:
            out.append(line)

    written = []
    for item in out:
        if isinstance(item, str):
            written.append(item)
            continue
        model, drain, gate, source, bulk, width_nm, length_nm = item
        device = devices[item]
        fingers = device["fingers"]
        written.append(
            f"{device['name']} {drain} {gate} {source} {bulk} {model}"
            f" w={width_nm / 1000:.6g}u l={length_nm / 1000:.6g}u m={fingers}"
            f" ad={device['ad'] / fingers * 1e12:.6g}p as={device['as'] / fingers * 1e12:.6g}p"
            f" pd={device['pd'] / fingers * 1e6:.6g}u ps={device['ps'] / fingers * 1e6:.6g}u pre_layout=0")
    return written, sum(d["fingers"] for d in devices.values()), len(devices)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    with open(sys.argv[1]) as source:
        lines = source.read().splitlines()
    if any(line.startswith("+") for line in lines):
        sys.exit(f"{sys.argv[1]}: continuation lines are not expected in Magic's extraction")
    written, fingers, devices = merge(lines)
    with open(sys.argv[2], "w") as target:
        target.write(f"* {sys.argv[1]} with its fingers joined by layout/merge_fingers.py: "
                     f"{fingers} fingers in {devices} transistors\n")
        target.write("\n".join(written) + "\n")
    print(f"{sys.argv[2]}: {fingers} fingers in {devices} transistors")


if __name__ == "__main__":
    main()
