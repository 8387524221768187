# ==============================================================================
# parallel.py                 merge parallel fingers of an extracted netlist
# ==============================================================================

"""Writes an extracted netlist with its identical parallel MOS fingers merged.

Magic gives every finger its own instance, so the drawn front end has more
than five times the instances of its schematic, and a lane run with it costs
half as much again. Fingers on the same four nets with the same model and the same
w, l, areas and perimeters are one instance with m set to their count, which
the kit's model evaluates exactly as the fingers, mismatch included (its
sigma falls with the square root of m). Source and drain are swapped with
their areas where that makes two fingers equal. A device whose four pins sit
on one net carries no current and no charge, so it is dropped. Every other
line, the wiring capacitors among them, is kept as it is.

Usage: python3 layout/parallel.py MAGIC_NETLIST MERGED_NETLIST
"""

import sys
from collections import Counter

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(ValueError):
    pass


def mos_fields(line):
    """(name, d, g, s, b, model, parameters) of a MOS instance line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "Xx" or words[5] not in MOS_MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"unreadable parameter {word!r} in: {line.strip()}")
        if key in parameters:
            raise NetlistError(f"parameter {key} given twice in: {line.strip()}")
        parameters[key] = value
    if "m" in parameters:
        raise NetlistError(f"instance already multiplied: {line.strip()}")
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"no {key} in: {line.strip()}")
    return words[0], words[1], words[2], words[3], words[4], words[5], parameters


def canonical(drain, gate, source, bulk, model, parameters):
    """One key for a finger and its mirror image with source and drain swapped."""
    drain_side = (drain, parameters.get("ad", "0"), parameters.get("pd", "0"))
    source_side = (source, parameters.get("as", "0"), parameters.get("ps", "0"))
    if source_side < drain_side:
        drain_side, source_side = source_side, drain_side
    rest = tuple(sorted((key, value) for key, value in parameters.items()
                        if key not in ("ad", "pd", "as", "ps")))
    return model, gate, bulk, drain_side, source_side, rest


def instance_line(name, key, count):
    model, gate, bulk, drain_side, source_side, rest = key
    drain, ad, pd = drain_side
    source, as_, ps = source_side
    words = [name, drain, gate, source, bulk, model, f"ad={ad}", f"pd={pd}", f"as={as_}", f"ps={ps}"]
    words += [f"{key}={value}" for key, value in rest]
    if count > 1:
        words.append(f"m={count}")
    return " ".join(words)


def merge(text):
    """The netlist text with parallel fingers merged; returns (text, before, after)."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the extracted netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends in the extracted netlist")

    groups = Counter()
    first_name = {}
    first_line = None
    kept = []
    before = 0
    for line in lines:
        if line.startswith("+"):
            raise NetlistError(f"continuation line, which a merge would cut from its device: {line.strip()}")
        fields = mos_fields(line)
        if fields is None:
            kept.append(line)
            continue
        before += 1
        if first_line is None:
            first_line = len(kept)
        name, drain, gate, source, bulk, model, parameters = fields
        if drain == gate == source == bulk:
            continue
        key = canonical(drain, gate, source, bulk, model, parameters)
        groups[key] += 1
        first_name.setdefault(key, name)
    if before == 0:
        raise NetlistError("no MOS instance in the extracted netlist")

    merged = [instance_line(first_name[key], key, count) for key, count in groups.items()]
    out = ["* parallel fingers merged by layout/parallel.py"] + kept[:first_line] + merged + kept[first_line:]
    return "\n".join(out) + "\n", before, len(merged)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: parallel.py MAGIC_NETLIST MERGED_NETLIST")
    with open(argv[1]) as source:
        text, before, after = merge(source.read())
    with open(argv[2], "w") as target:
        target.write(text)
    print(f"{argv[2]}: {before} MOS instances merged into {after}")


if __name__ == "__main__":
    main(sys.argv)
