# Magic writes every gate stripe as its own transistor, about 500 instances for the drawn OTA where
# its schematic has 15, which doubles the cost of a whole-modulator run. Parallel fingers become one
# instance with summed W, areas and perimeters and ng set to the finger count, so the kit's
# area-scaled mismatch stays that of the whole device. Dummies with every terminal on one net are
# dropped.

import re
import sys
from collections import OrderedDict

SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    out, groups = [], OrderedDict()
    kept = dropped = 0
    for line in lines:
        fields = line.split()
        if not fields or not fields[0][0] in "Xx" or len(fields) < 6 or "=" in fields[5]:
            if groups and line.lower().startswith(".ends"):
                out.extend(emit(groups))
                groups.clear()
            out.append(line)
            continue

        drain, gate, source, bulk, model = fields[1:6]
        params = dict(field.split("=", 1) for field in fields[6:])
        if "l" not in params or "w" not in params:
            raise ValueError(f"transistor without w or l: {line.strip()}")
        if drain == gate == source == bulk:
            dropped += 1
            continue

        channel = tuple(sorted((drain, source)))
        key = (model, params["l"], gate, bulk, channel)
        fingers = int(params.get("ng", "1"))
        if key not in groups:
            groups[key] = {"name": fields[0], "drain": drain, "source": source,
                           "params": dict(params), "sums": {p: 0.0 for p in SUMMED}, "ng": 0}
            kept += 1
        group = groups[key]
        for name in SUMMED:
            if name in params:
                group["sums"][name] += number(params[name])
        group["ng"] += fingers
    if groups:
        raise ValueError("transistors after the last .ends")
    return out, kept, dropped


def emit(groups):
    lines = []
    for (model, _, gate, bulk, _), group in groups.items():
        params = dict(group["params"])
        for name in SUMMED:
            if name in params:
                params[name] = f"{group['sums'][name]:.6g}"
        params["ng"] = str(group["ng"])
        text = " ".join(f"{name}={value}" for name, value in params.items())
        lines.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} {text}\n")
    return lines


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    with open(sys.argv[1]) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{sys.argv[1]}: no .subckt")
    if any(line.startswith("+") for line in lines):
        sys.exit(f"{sys.argv[1]}: continuation lines are not read")
    out, kept, dropped = merge(lines)
    with open(sys.argv[2], "w") as handle:
        handle.write(f"* merged from {sys.argv[1]} by layout/merge_fingers.py: "
                     f"{kept} transistors, {dropped} dummies dropped\n")
        handle.writelines(out)


if __name__ == "__main__":
    main()
