#!/usr/bin/env python3
import os
import re
import sys

MOS_MODEL = re.compile(r"[np]fet", re.IGNORECASE)
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$", re.IGNORECASE)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
AREAS = ("ad", "as", "pd", "ps")
KNOWN = {"w", "l", "nf", "m"} | set(AREAS)


class NetlistError(Exception):
    pass


def parse_number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    value = float(match.group(1))
    suffix = match.group(2).lower()
    if not suffix:
        return value
    # SPICE ignores trailing unit letters after a scale factor (1.5pF, 10uA)
    for scale in ("meg", "mil"):
        if suffix.startswith(scale):
            return value * SUFFIXES[scale]
    if suffix[0] in SUFFIXES:
        return value * SUFFIXES[suffix[0]]
    raise NetlistError(f"{where}: '{text}' is not a number")


def format_number(value):
    return f"{value:.12g}"


def natural_key(name):
    return [int(part) if part.isdigit() else part.lower() for part in re.split(r"(\d+)", name)]


# READING

def logical_lines(path):
    """Join '+' continuation lines to the line they continue, keeping the first line's number."""
    lines = []
    with open(path) as handle:
        for number, raw in enumerate(handle, 1):
            text = raw.rstrip()
            stripped = text.strip()
            if stripped.startswith("+"):
                if not lines or lines[-1][1].lstrip().startswith("*"):
                    raise NetlistError(f"{path}:{number}: continuation line follows no element")
                lines[-1][1] += " " + stripped[1:].strip()
                lines[-1][2].append(text)
                continue
            lines.append([number, text, [text]])
    return lines


def parse_device(tokens, where):
    first_parameter = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    nets = tokens[1:first_parameter - 1]
    model = tokens[first_parameter - 1]
    if len(nets) != 4:
        raise NetlistError(f"{where}: device {tokens[0]} has {len(nets)} nets, expected drain, gate, source, body")
    parameters = {}
    for token in tokens[first_parameter:]:
        key, equals, value = token.partition("=")
        key = key.lower()
        if not equals or not key or not value:
            raise NetlistError(f"{where}: device {tokens[0]}: cannot read '{token}' as key=value")
        if key not in KNOWN:
            raise NetlistError(f"{where}: device {tokens[0]}: no merge rule for parameter '{key}'")
        if key in parameters:
            raise NetlistError(f"{where}: device {tokens[0]}: '{key}' given twice")
        parameters[key] = parse_number(value, f"{where}: device {tokens[0]} {key}")
    for key in ("w", "l") + AREAS:
        if key not in parameters:
            raise NetlistError(f"{where}: device {tokens[0]} has no {key}")
    for key in ("nf", "m"):
        count = parameters.setdefault(key, 1.0)
        if count < 1 or count != int(count):
            raise NetlistError(f"{where}: device {tokens[0]}: {key}={format_number(count)} is not a whole count")
    drain, gate, source, body = nets
    return {"name": tokens[0], "drain": drain, "gate": gate, "source": source, "body": body,
            "model": model, **parameters}


def read_netlist(path):
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: no such file")
    header, subckt, body, ends, trailer = [], None, [], None, []
    devices, capacitance, capacitors = [], 0.0, 0
    for number, text, raw in logical_lines(path):
        where = f"{path}:{number}"
        tokens = text.split()
        if not tokens:
            continue
        word = tokens[0].lower()
        if word.startswith("*"):
            (trailer if ends else body if subckt else header).append(text)
            continue
        if word == ".subckt":
            if subckt:
                raise NetlistError(f"{where}: a second .subckt; the netlist must be flat")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            subckt = tokens[1:]
            continue
        if word == ".ends":
            if not subckt or ends:
                raise NetlistError(f"{where}: .ends without its .subckt")
            if len(tokens) > 1 and tokens[1] != subckt[0]:
                raise NetlistError(f"{where}: .ends {tokens[1]} closes .subckt {subckt[0]}")
            ends = text
            continue
        if ends and word == ".end":
            trailer.append(text)
            continue
        if not subckt or ends:
            raise NetlistError(f"{where}: '{tokens[0]}' outside the subcircuit")
        if word.startswith("."):
            raise NetlistError(f"{where}: unexpected control line '{tokens[0]}' in the subcircuit")

        # DEVICES AND OTHER ELEMENTS
        first_parameter = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
        is_mos = word.startswith("m") or (word.startswith("x") and first_parameter >= 2
                                          and MOS_MODEL.search(tokens[first_parameter - 1]))
        if is_mos:
            device = parse_device(tokens, where)
            device["letter"] = tokens[0][0]
            devices.append(device)
            continue
        if word.startswith("c"):
            if len(tokens) < 4:
                raise NetlistError(f"{where}: capacitor {tokens[0]} has no value")
            capacitance += parse_number(tokens[3], f"{where}: capacitor {tokens[0]}")
            capacitors += 1
        body.extend(raw)
    if not subckt:
        raise NetlistError(f"{path}: no .subckt line")
    if not ends:
        raise NetlistError(f"{path}: no .ends line")
    return {"header": header, "subckt": subckt, "body": body, "ends": ends, "trailer": trailer,
            "devices": devices, "capacitance": capacitance, "capacitors": capacitors}


# MERGING

def group_key(device):
    return (device["letter"].lower(), device["model"], device["l"], device["gate"], device["body"],
            tuple(sorted((device["drain"], device["source"]))))


def merge(devices):
    groups = {}
    for device in devices:
        groups.setdefault(group_key(device), []).append(device)

    merged = []
    for key in sorted(groups, key=lambda item: (item[1], item[3], item[4], item[5], item[2], item[0])):
        fingers = sorted(groups[key], key=lambda device: natural_key(device["name"]))
        drain, source = key[5]
        total = {name: 0.0 for name in ("w", "nf") + AREAS}
        widths = set()
        for finger in fingers:
            copies = finger["m"]
            total["w"] += copies * finger["w"]
            total["nf"] += copies * finger["nf"]
            widths.add(finger["w"] / finger["nf"])

            # Parallel fingers alternate drain and source, so each area goes to the net
            # it sits on in this finger's line, not to the column it was written in.
            if finger["drain"] == drain or drain == source:
                own, other = ("ad", "pd"), ("as", "ps")
            else:
                own, other = ("as", "ps"), ("ad", "pd")
            total["ad"] += copies * finger[own[0]]
            total["pd"] += copies * finger[own[1]]
            total["as"] += copies * finger[other[0]]
            total["ps"] += copies * finger[other[1]]
        first = fingers[0]
        merged.append({"name": first["name"], "drain": drain, "gate": first["gate"], "source": source,
                       "body": first["body"], "model": first["model"], "l": first["l"], **total,
                       "uneven": len(widths) > 1})
    return merged


# WRITING

def device_line(device):
    nets = " ".join(device[net] for net in ("drain", "gate", "source", "body"))
    values = " ".join(f"{key}={format_number(device[key])}" for key in ("l", "w", "nf") + AREAS)
    return f"{device['name']} {nets} {device['model']} {values}"


def write_netlist(netlist, merged, source_path):
    lines = [f"* {netlist['subckt'][0]}, parallel fingers merged by layout/merge_fingers.py from {source_path}"]
    lines += netlist["header"]
    lines.append(".subckt " + " ".join(netlist["subckt"]))
    lines += [device_line(device) for device in merged]
    lines += netlist["body"]
    lines.append(netlist["ends"])
    lines += netlist["trailer"]
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge_fingers.py IN.spice OUT.spice", file=sys.stderr)
        return 2
    source_path, target_path = arguments
    if os.path.abspath(source_path) == os.path.abspath(target_path):
        print("merge_fingers: error: the output would overwrite the input", file=sys.stderr)
        return 2
    try:
        netlist = read_netlist(source_path)
        merged = merge(netlist["devices"])
        text = write_netlist(netlist, merged, source_path)
    except (NetlistError, OSError, UnicodeDecodeError) as error:
        # Remove an older output so that nothing downstream simulates a stale netlist.
        if os.path.exists(target_path):
            os.remove(target_path)
        print(f"merge_fingers: error: {error}", file=sys.stderr)
        return 1

    for device in merged:
        if device["uneven"]:
            print(f"merge_fingers: note: {device['name']} merges fingers of unequal width", file=sys.stderr)
    partial = target_path + ".partial"
    with open(partial, "w") as handle:
        handle.write(text)
    os.replace(partial, target_path)
    print(f"{source_path} -> {target_path}")
    print(f"devices in {len(netlist['devices'])}, devices out {len(merged)}, capacitors kept "
          f"{netlist['capacitors']}, total capacitance {netlist['capacitance'] * 1e15:.6g} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
