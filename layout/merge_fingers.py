# Merge parallel fingers of an extracted netlist

import re
import sys

MOSFET_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
DIFFUSION = ("ad", "as", "pd", "ps")
ELEMENT_FIELDS = {"c": 4, "r": 4, "l": 4, "d": 4, "q": 5, "x": 3}


class NetlistError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: not a number: {text}")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def parse_mosfet(fields, where):
    if len(fields) < 6 or "=" in "".join(fields[1:6]):
        raise NetlistError(f"{where}: a MOSFET needs four nets and a model: {' '.join(fields)}")
    parameters = {}
    for field in fields[6:]:
        name, equals, value = field.partition("=")
        if not equals or not name or not value:
            raise NetlistError(f"{where}: not a parameter: {field}")
        if name.lower() in parameters:
            raise NetlistError(f"{where}: {name} given twice")
        parameters[name.lower()] = value
    for name in ("w", "l") + DIFFUSION:
        if name not in parameters:
            raise NetlistError(f"{where}: MOSFET without {name}: {' '.join(fields)}")
    values = {name: number(parameters[name], where) for name in ("w", "l", "m") + DIFFUSION
              if name in parameters}
    drain, gate, source, bulk = fields[1:5]
    return {"name": fields[0], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": fields[5], "parameters": parameters, "values": values}


def check_element(fields, where):
    kind = fields[0][0].lower()
    if any(MOSFET_MODEL.match(field) for field in fields[1:]):
        raise NetlistError(f"{where}: MOSFET model out of place: {' '.join(fields)}")
    if kind not in ELEMENT_FIELDS:
        raise NetlistError(f"{where}: cannot parse: {' '.join(fields)}")
    if len(fields) < ELEMENT_FIELDS[kind]:
        raise NetlistError(f"{where}: too few fields: {' '.join(fields)}")
    if kind == "c":
        number(fields[3], where)


def read_statements(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read: {error.strerror}") from None

    # join continuation lines to their statement
    statements = []
    for line_number, line in enumerate(lines, start=1):
        if line.startswith("+"):
            if not statements or statements[-1]["comment"]:
                raise NetlistError(f"{path}:{line_number}: continuation without a statement")
            statements[-1]["lines"].append(line)
            statements[-1]["text"] += " " + line[1:]
            continue
        comment = not line.strip() or line.lstrip().startswith("*")
        statements.append({"line": line_number, "lines": [line], "text": line, "comment": comment})
    return statements


def group_key(device, where):
    others = []
    for name, value in sorted(device["parameters"].items()):
        if name in DIFFUSION + ("m",):
            continue
        others.append((name, number(value, where) if NUMBER.match(value) else value))
    ends = tuple(sorted((device["drain"], device["source"])))

    # keep a finger without source area apart, because the kit then computes all four areas itself
    computed = device["values"]["as"] <= 1e-50
    return (device["model"], device["gate"], device["bulk"], ends, tuple(others), computed)


def format_value(value, unit):
    scale = {"u": 1e-6, "p": 1e-12}[unit]
    return f"{value / scale:.10g}{unit}"


def merged_line(group):
    first = group[0]
    count = sum(device["values"].get("m", 1.0) for device in group)
    totals = dict.fromkeys(DIFFUSION, 0.0)

    # add up the diffusion on each net, so that a swapped finger adds its source to the drain
    for device in group:
        multiplier = device["values"].get("m", 1.0)
        swapped = device["drain"] != first["drain"]
        for name in DIFFUSION:
            side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name] if swapped else name
            totals[name] += multiplier * device["values"][side]

    parameters = dict(first["parameters"])
    for name in DIFFUSION:
        parameters[name] = format_value(totals[name] / count, "p" if name in ("ad", "as") else "u")
    parameters["m"] = f"{count:g}"
    fields = [first["name"], first["drain"], first["gate"], first["source"], first["bulk"], first["model"]]
    fields += [f"{name}={value}" for name, value in parameters.items()]
    return " ".join(fields)


def merge(source, target):
    statements = read_statements(source)
    output = []
    groups = {}
    counts = {"in": 0, "out": 0, "dummies": 0}

    # collect the MOSFETs of each subcircuit and keep every other line
    for statement in statements:
        where = f"{source}:{statement['line']}"
        fields = statement["text"].split()
        if statement["comment"] or fields[0].startswith("."):
            if fields and fields[0].lower() in (".subckt", ".ends"):
                groups = {}
            output.extend(statement["lines"])
            continue
        if fields[0][0].lower() == "x" and len(fields) > 5 and MOSFET_MODEL.match(fields[5]):
            device = parse_mosfet(fields, where)
            counts["in"] += 1
            if len({device["drain"], device["gate"], device["source"], device["bulk"]}) == 1:
                counts["dummies"] += 1
                continue
            key = group_key(device, where)
            if key not in groups:
                groups[key] = []
                output.append(groups[key])
                counts["out"] += 1
            device["lines"] = statement["lines"]
            groups[key].append(device)
            continue
        check_element(fields, where)
        output.extend(statement["lines"])

    if counts["in"] == 0:
        raise NetlistError(f"{source}: no MOSFET found")

    # write the merged devices in place of their first finger
    lines = []
    for item in output:
        if isinstance(item, str):
            lines.append(item)
        elif len(item) == 1:
            lines.extend(item[0]["lines"])
        else:
            lines.append(merged_line(item))
    lines.insert(1 if lines and lines[0].startswith("*") else 0,
                 f"* parallel fingers merged by layout/merge_fingers.py from {source}")
    try:
        with open(target, "w") as handle:
            handle.write("\n".join(lines) + "\n")
    except OSError as error:
        raise NetlistError(f"{target}: cannot write: {error.strerror}") from None
    return counts


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        counts = merge(arguments[0], arguments[1])
    except NetlistError as error:
        print(f"merge_fingers: error: {error}", file=sys.stderr)
        return 1
    print(f"merge_fingers: {counts['in']} MOSFETs in, {counts['dummies']} shorted dummies dropped, "
          f"{counts['out']} written to {arguments[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
