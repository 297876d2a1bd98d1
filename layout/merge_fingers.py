import re
import sys

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)")
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def is_mos(fields):
    return len(fields) >= 6 and fields[0][0] in "Xx" and fields[5].startswith("sg13_")


def parse_mos(line):
    """name, drain, gate, source, bulk, model and parameters of one extracted MOS finger, or None."""
    fields = line.split()
    if not is_mos(fields):
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"unreadable parameter {field!r} in: {line.strip()}")
        key, value = field.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l") + JUNCTION:
        if key not in params:
            raise NetlistError(f"no {key} in: {line.strip()}")
    if params.get("m", "1") != "1" or params.get("ng", "1") != "1":
        raise NetlistError(f"already merged: {line.strip()}")
    return fields[:6], params


def merge(lines):
    """Extracted lines with parallel MOS fingers (same nets, model, w and l) merged into one device with m.

    Drain and source are symmetric, so a finger drawn the other way round joins its twin. Each merged device
    carries the mean junction area and perimeter of its fingers, so the total junction charge is kept.
    """
    groups, out = {}, []
    for line in lines:
        parsed = parse_mos(line)
        if parsed is None:
            out.append(line)
            continue
        (name, drain, gate, source, bulk, model), params = parsed
        junction = {key: number(params[key]) for key in JUNCTION}
        if drain > source:
            drain, source = source, drain
            junction = {"ad": junction["as"], "as": junction["ad"], "pd": junction["ps"], "ps": junction["pd"]}
        key = (model, drain, gate, source, bulk, number(params["w"]), number(params["l"]))
        if key not in groups:
            groups[key] = {"name": name, "w": params["w"], "l": params["l"], "fingers": []}
            out.append(key)
        groups[key]["fingers"].append(junction)

    merged = []
    for item in out:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        model, drain, gate, source, bulk, _, _ = item
        group = groups[item]
        count = len(group["fingers"])
        mean = {key: sum(finger[key] for finger in group["fingers"]) / count for key in JUNCTION}
        merged.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} w={group['w']} l={group['l']} "
                      + " ".join(f"{key}={mean[key]:.6g}" for key in JUNCTION)
                      + f" m={count} pre_layout=0\n")
    return merged


def main(source, target):
    try:
        with open(source) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise NetlistError(f"{source}: {error.strerror}") from error
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{source}: no subcircuit")
    merged = merge(lines)
    with open(target, "w") as handle:
        handle.writelines(merged)
    before, after = (sum(1 for line in text if is_mos(line.split())) for text in (lines, merged))
    print(f"{source}: {before} fingers into {after} devices")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    try:
        main(sys.argv[1], sys.argv[2])
    except NetlistError as error:
        sys.exit(f"merge_fingers: {error}")
