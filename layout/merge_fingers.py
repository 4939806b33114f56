import argparse
import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^[xX]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+)\s+(.*)$")
SIZE = re.compile(r"(\w+)=(\S+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
AREAS = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"cannot read the size {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    """Lines of a netlist with each group of parallel fingers written as one device.

    Fingers merge where they share model, length, gate, bulk and the pair of drain and source nets in either
    order. Widths, finger counts, areas and perimeters add, with a reversed finger's drain and source
    swapped. A device whose four terminals sit on one net carries no current and is dropped.
    """
    groups, kept = {}, []
    for number_, line in enumerate(lines, 1):
        match = DEVICE.match(line)
        if not match:
            if re.match(r"^[xXmM]", line):
                raise NetlistError(f"line {number_}: a device that cannot be read: {line}")
            kept.append(line)
            continue
        drain, gate, source, bulk, model, rest = match.groups()
        sizes = dict(SIZE.findall(rest))
        for key in ("w", "l", *AREAS):
            if key not in sizes:
                raise NetlistError(f"line {number_}: {key} is missing: {line}")
        if drain == gate == source == bulk:
            continue
        ends = tuple(sorted((drain, source)))
        key = (model, sizes["l"], gate, bulk, ends, sizes.get("pre_layout", "0"))
        reversed_ = (drain, source) != ends
        if key not in groups:
            groups[key] = {"index": len(groups), "w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            kept.append(key)
        group = groups[key]
        group["w"] += number(sizes["w"])
        group["ng"] += int(sizes.get("ng", "1"))
        areas = {name: number(sizes[name]) for name in AREAS}
        if reversed_:
            areas = {"ad": areas["as"], "as": areas["ad"], "pd": areas["ps"], "ps": areas["pd"]}
        for name in AREAS:
            group[name] += areas[name]

    written = []
    for item in kept:
        if isinstance(item, str):
            written.append(item)
            continue
        model, length, gate, bulk, (drain, source), pre_layout = item
        group = groups[item]
        written.append(f"Xmerged{group['index']} {drain} {gate} {source} {bulk} {model} w={group['w'] * 1e6:.6g}u "
                       f"l={length} ng={group['ng']} ad={group['ad'] * 1e12:.6g}p as={group['as'] * 1e12:.6g}p "
                       f"pd={group['pd'] * 1e6:.6g}u ps={group['ps'] * 1e6:.6g}u pre_layout={pre_layout}")
    return written


def main(argv):
    parser = argparse.ArgumentParser(description="Merges the parallel fingers of an extracted SPICE netlist into multi-finger devices.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv[1:])
    try:
        text = arguments.netlist.read_text()
        lines = merge(text.splitlines())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if not any(line.startswith("Xmerged") for line in lines):
        print(f"merge_fingers: {arguments.netlist} holds no device", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text("* merged fingers, written by layout/merge_fingers.py\n" + "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
