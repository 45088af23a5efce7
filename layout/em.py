#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# em.py : electromigration table of the core's straps and cuts
# ------------------------------------------------------------------------------

import glob
import json
import os
import re
import sys

FIGURE = re.compile(r"^(?:em\.)?em_(x\w+?)_(x\w+)_ma$")


class Missing(Exception):
    pass


def currents(figures):
    """Device mean currents in mA by instance path (xpre.xmn) from the em bench's figures."""
    found = {}
    for name, value in figures.items():
        match = FIGURE.match(name)
        if not match:
            continue
        if not isinstance(value, (int, float)) or value != value or abs(value) == float("inf"):
            raise Missing(f"figure {name} is not a number: {value!r}")
        found[f"{match.group(1)}.{match.group(2)}"] = abs(float(value))
    if not found:
        raise Missing("no em_*_ma figure among the bench's figures")
    return found


def table(straps, device_ma):
    """One row per strap or cut group: name, layer, size, mean mA, limit mA, ratio.

    A strap's mean current is the sum of the mean currents of the device
    terminals that it carries; every terminal of one strap flows the same way."""
    if not straps:
        raise Missing("the strap list is empty")
    rows = []
    for entry in straps:
        total = 0.0
        for terminal in entry["carries"]:
            device = terminal.split(":")[0]
            if device not in device_ma:
                raise Missing(f"no current for {device} ({entry['name']}, {entry['layer']})")
            total += device_ma[device]
        limit = float(entry["limit_ma"])
        if limit <= 0:
            raise Missing(f"no limit for {entry['name']}, {entry['layer']}")
        rows.append((entry["name"], entry["layer"], entry["size"], total, limit, total / limit))
    return rows


PRINTED = re.compile(r"^(em_\w+) = (\S+)$")


def figures_of(folder):
    """Figures printed by the single em run under a signoff sim --out folder."""
    logs = glob.glob(os.path.join(folder, "spec", "em", "*", "run.log"))
    if len(logs) != 1:
        raise Missing(f"{len(logs)} em runs under {folder}, one expected")
    found = {}
    with open(logs[0]) as handle:
        for line in handle:
            match = PRINTED.match(line.strip())
            if match:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise Missing(f"'{line.strip()}' is not a number") from None
    return found


def render(rows):
    lines = [f"{'strap':28s} {'layer':10s} {'width/cuts':>10s} {'mean mA':>9s} {'limit mA':>9s} {'ratio':>6s}"]
    for name, layer, size, mean, limit, ratio in rows:
        flag = "  over" if ratio > 1 else ""
        lines.append(f"{name:28s} {layer:10s} {size:10g} {mean:9.3f} {limit:9.3f} {ratio:6.2f}{flag}")
    return lines


def main():
    straps_path, folder, out = sys.argv[1:4]
    try:
        with open(straps_path) as handle:
            straps = json.load(handle)["straps"]
        rows = table(straps, currents(figures_of(folder)))
    except (OSError, ValueError, KeyError, Missing) as error:
        print(f"em: FAIL, {error}")
        with open(out, "w") as handle:
            handle.write(f"em: FAIL, {error}\n")
        sys.exit(1)
    worst = max(rows, key=lambda row: row[5])
    over = [row for row in rows if row[5] > 1]
    verdict = (f"em: {'FAIL' if over else 'PASS'}, {len(over)} of {len(rows)} over the limit with "
               f"20 % margin; worst {worst[0]} {worst[1]} at {worst[5]:.2f}")
    lines = render(rows) + ["", verdict]
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    sys.exit(1 if over else 0)


if __name__ == "__main__":
    main()
