#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge.py : one line per MOS device in Magic's flat netlist
# ------------------------------------------------------------------------------
# Magic writes every gate finger as its own MOS line, which slows each
# transient by 2 to 3 % per line. Fingers with the same drain, gate, source,
# bulk, model and length are merged into one line with summed w, ng and
# junction sizes. A finger written with drain and source swapped adds its
# source sizes to the drain and the other way round. Every other line
# (capacitors, resistors, MIMs) is kept as it is.
#
# With --rc the netlist carries wire resistance, and Magic gives each finger's
# drain, source and bulk a node of its own (NET__suffix). The fingers of one
# device are first tied to one node for each of its nets, and the resistors
# between those nodes, the device's own source and drain strips, are dropped.
# Left as single fingers, PSP models each of them with its own edges, which
# put 20 % more capacitance on the drain and the gate of xmp than the same
# device with ng = 9 and cost 2 to 3 dB of output power at ss_hot with a
# 0.2 V carrier, wire resistance or none.

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED     = ("w", "ng", "as", "ad", "ps", "pd")
SWAPPED    = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
SCALE      = {"w": ("u", 1e-6), "ps": ("u", 1e-6), "pd": ("u", 1e-6),
              "as": ("p", 1e-12), "ad": ("p", 1e-12)}
SUFFIX     = [("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
              ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)]
NUMBER     = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class Garbled(Exception):
    pass


def value(text, line):
    match = NUMBER.match(text)
    if not match:
        raise Garbled(f"not a number '{text}' in: {line}")
    number, unit = float(match.group(1)), match.group(2).lower()
    for suffix, scale in SUFFIX:
        if unit.startswith(suffix):
            return number * scale
    if unit:
        raise Garbled(f"unknown unit '{unit}' in: {line}")
    return number


def logical_lines(text):
    """Join continuation lines; keep comments and blank lines as they are."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    """Return (name, nodes, model, params) of a MOS line, or None for other lines."""
    tokens = line.split()
    models = [index for index, token in enumerate(tokens) if token in MOS_MODELS]
    if not models:
        return None
    index = models[0]
    if index != 5:
        raise Garbled(f"a MOS line needs four nodes before its model: {line}")
    params = {}
    for token in tokens[6:]:
        if "=" not in token:
            raise Garbled(f"parameter without a value '{token}' in: {line}")
        key, text = token.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise Garbled(f"MOS line without {key}: {line}")
    return tokens[0], tokens[1:5], tokens[5], params


def merge(text):
    out = []
    devices = {}
    for line in logical_lines(text):
        stripped = line.strip()
        if not stripped or stripped.startswith("*") or stripped.startswith("."):
            out.append(line)
            continue
        if stripped[0].upper() not in "XCRM":
            raise Garbled(f"unknown element: {line}")
        mos = parse_mos(stripped)
        if mos is None:
            if len(stripped.split()) < 4:
                raise Garbled(f"too few fields: {line}")
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = mos
        sizes = {key: value(params.get(key, "1" if key == "ng" else "0"), line) for key in SUMMED}
        others = {key: text for key, text in params.items() if key not in SUMMED}
        key = (gate, bulk, model, tuple(sorted(others.items())))
        forward = key + (drain, source)
        reverse = key + (source, drain)
        if forward in devices:
            target = devices[forward]
            for field in SUMMED:
                target["sizes"][field] += sizes[field]
        elif reverse in devices:
            target = devices[reverse]
            for field in SUMMED:
                target["sizes"][SWAPPED.get(field, field)] += sizes[field]
        else:
            devices[forward] = {"name": name, "nodes": (drain, gate, source, bulk),
                                "model": model, "sizes": sizes, "others": others}
            out.append(forward)
    text_out = []
    for item in out:
        if isinstance(item, tuple):
            text_out.append(format_mos(devices[item]))
        else:
            text_out.append(item)
    return "\n".join(text_out) + "\n"


def format_mos(device):
    fields = [device["name"], *device["nodes"], device["model"]]
    sizes = device["sizes"]
    for key in SUMMED:
        if key == "ng":
            fields.append(f"ng={int(round(sizes['ng']))}")
        else:
            suffix, scale = SCALE[key]
            fields.append(f"{key}={sizes[key] / scale:.6g}{suffix}")
    fields.extend(f"{key}={text}" for key, text in device["others"].items())
    return " ".join(fields)


def base(node):
    return node.split("__")[0]


def tie_fingers(text):
    """Each device's finger nodes of one net tied to one node, and the resistors between them dropped."""
    lines = logical_lines(text)
    groups = {}
    for line in lines:
        mos = parse_mos(line.strip() or "*")
        if mos is None:
            continue
        _, (drain, gate, source, bulk), model, params = mos
        others = tuple(sorted((key, text) for key, text in params.items() if key not in SUMMED))
        groups.setdefault((base(gate), model, others), []).append((drain, gate, source, bulk))
    tied = {}
    for fingers in groups.values():
        by_net = {}
        for nodes in fingers:
            for node in nodes:
                by_net.setdefault(base(node), set()).add(node)
        for nodes in by_net.values():
            first = sorted(nodes)[0]
            for node in nodes:
                tied.setdefault(node, first)

    out = []
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith(("*", ".")):
            out.append(line)
            continue
        if tokens[0][0].upper() == "R" and len(tokens) >= 4:
            a, b = tied.get(tokens[1], tokens[1]), tied.get(tokens[2], tokens[2])
            if a == b:
                continue
            out.append(" ".join([tokens[0], a, b, *tokens[3:]]))
            continue
        out.append(" ".join([tokens[0], *[tied.get(token, token) for token in tokens[1:]]]))
    return "\n".join(out) + "\n"


def main():
    arguments = sys.argv[1:]
    rc = arguments[:1] == ["--rc"]
    if rc:
        arguments = arguments[1:]
    if len(arguments) != 2:
        sys.exit("usage: merge.py [--rc] MAGIC_NETLIST MERGED_NETLIST")
    with open(arguments[0]) as handle:
        text = handle.read()
    try:
        merged = merge(tie_fingers(text) if rc else text)
    except Garbled as error:
        sys.exit(f"merge: {error}")
    with open(arguments[1], "w") as handle:
        handle.write(merged)
    before = sum(1 for line in logical_lines(text) if parse_mos(line.strip() or "*") )
    after = sum(1 for line in merged.splitlines() if parse_mos(line.strip() or "*"))
    print(f"merge: {before} MOS lines into {after}")


if __name__ == "__main__":
    main()
