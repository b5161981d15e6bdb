#!/usr/bin/env python3
# ============================================================================
# fw_core_merge.py : extracted fw_core with parallel fingers merged
# ============================================================================
"""Usage: fw_core_merge.py EXTRACTED MERGED

Magic writes every finger of a drawn MOS as a device of its own, which made
the extracted core about three times slower to simulate than its schematic.
Fingers with the same gate, body, length and finger width whose source and
drain join the same two nets are written as one device with ng fingers, w and
the junction areas and perimeters summed. Devices whose four terminals are
one net (the dummies) are left out. Every other line is kept as it is."""

import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+(.*)$", re.I)
VALUE = re.compile(r"(\w+)=(\S+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SUMMED = ("w", "ad", "as", "pd", "ps")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text}")
    return float(match[1]) * SCALE[match[2]]


def merge(lines):
    if not any(line.lower().startswith(".subckt") for line in lines) or not any(line.lower().startswith(".ends") for line in lines):
        raise ValueError("no .subckt ... .ends in the netlist")
    if any(line.startswith("+") for line in lines):
        raise ValueError("continuation lines are not expected in Magic's netlist")
    groups, order, kept = {}, [], []
    for line in lines:
        match = MOS.match(line)
        if not match:
            kept.append(line)
            continue
        name, drain, gate, source, body, model, rest = match.groups()
        values = dict(VALUE.findall(rest))
        missing = [key for key in (*SUMMED, "l") if key not in values]
        if missing:
            raise ValueError(f"{name} lacks {', '.join(missing)}")
        if drain == gate == source == body:
            continue
        ends = tuple(sorted((drain, source)))
        if (drain, source) != ends:
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        fingers = int(values.get("ng", "1"))
        key = (model, gate, body, ends, values["l"], round(number(values["w"]) / fingers, 12))
        if key not in groups:
            groups[key] = {"name": name, "fingers": 0, **{item: 0.0 for item in SUMMED}, "other": values}
            order.append(key)
        group = groups[key]
        group["fingers"] += fingers
        for item in SUMMED:
            group[item] += number(values[item])
    devices = []
    for key in order:
        model, gate, body, (drain, source), length, _ = key
        group = groups[key]
        other = {item: value for item, value in group["other"].items() if item not in (*SUMMED, "l", "ng")}
        sizes = " ".join(f"{item}={group[item]:.6g}" for item in SUMMED)
        extra = " ".join(f"{item}={value}" for item, value in other.items())
        devices.append(f"{group['name']} {drain} {gate} {source} {body} {model} {sizes} l={length} ng={group['fingers']} {extra}".rstrip())
    at = next(index for index, line in enumerate(kept) if line.lower().startswith(".subckt"))
    note = ["* parallel fingers merged by layout/fw_core_merge.py"]
    return kept[:at] + note + kept[at:at + 1] + devices + kept[at + 1:]


def main(argv):
    if len(argv) != 3:
        print(__doc__.split("\n")[0], file=sys.stderr)
        return 2
    try:
        lines = open(argv[1]).read().splitlines()
        merged = merge(lines)
    except (OSError, ValueError) as error:
        print(f"fw_core_merge.py: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as out:
        out.write("\n".join(merged) + "\n")
    print(f"fw_core_merge.py: {sum(1 for line in lines if MOS.match(line))} fingers into "
          f"{sum(1 for line in merged if MOS.match(line))} devices in {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
