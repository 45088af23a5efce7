#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# overlap.py : channel overlap of MH and ML on the extracted core
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join(ROOT, "benches", "blocks", "overlap.sp")
MOS = ("sg13_lv_nmos",)

# switch: gate net, the net its current leaves and the net it enters
SWITCHES = {"MH": ("gh", "rail", "sw"), "ML": ("gl", "sw", "vss")}


class Failed(Exception):
    pass


def header(run_sp):
    """Corner lines of a signoff power run down to the cells' include, less its
    carrier, and the run's top cells orma_en and orma, whose leaves are in
    cells.spice."""
    folder = os.path.dirname(os.path.abspath(run_sp))
    with open(run_sp) as handle:
        lines = [line.rstrip("\n") for line in handle]
    try:
        include = lines.index(".include cells.spice")
    except ValueError:
        raise Failed(f"{run_sp} includes no cells.spice") from None
    corner = [line for line in lines[:include] if not line.startswith(".param fc=")]
    corner.append(f".include {os.path.join(folder, 'cells.spice')}")
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", "orma_en"]]
    ends = [index for index, line in enumerate(lines) if line.split()[:2] == [".ends", "orma"]]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise Failed(f"{run_sp} holds no single orma_en and orma subcircuit")
    return "\n".join(corner + lines[starts[0]:ends[0] + 1])


def switches(cells_spice):
    """Probe and sign of MH's and ML's drain current in the extracted orma_core.

    A device is found by its gate net and the two nets of its channel, in
    either order."""
    inside, found = False, {}
    with open(cells_spice) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = len(words) > 1 and words[1] == "orma_core"
                continue
            if words[0].lower() == ".ends":
                inside = False
                continue
            if not inside or len(words) < 6 or words[5] not in MOS:
                continue
            drain, gate, source = words[1:4]
            for name, (net, start, end) in SWITCHES.items():
                if gate != net or {drain, source} != {start, end}:
                    continue
                if name in found:
                    raise Failed(f"two devices for {name} in {cells_spice}: {found[name][0]} and {words[0]}")
                # PSP reads ids positive in the direction the channel
                # conducts, whichever way Magic wrote drain and source
                probe = f"@n.xorma.xpa.xcore.{words[0].lower()}.n{words[5]}[ids]"
                found[name] = (probe, 1)
    missing = [name for name in SWITCHES if name not in found]
    if missing:
        raise Failed(f"no {' or '.join(missing)} in the orma_core of {cells_spice}")
    return found


def deck(template, corner_lines, found):
    text = template.replace("@HEADER@", corner_lines)
    for name, (probe, sign) in found.items():
        text = text.replace(f"@{name}_SIGN@", str(sign)).replace(f"@{name}@", probe)
    if "@" in text.replace("@n.", ""):
        raise Failed("a marker of the overlap template was left unfilled")
    return text


def figures(output):
    found = {}
    for line in output.splitlines():
        match = re.match(r"^(overlap_\w+) = (\S+)$", line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise Failed(f"'{line.strip()}' is not a number") from None
    if set(found) != {"overlap_ps", "overlap_fc"}:
        raise Failed("the run printed no overlap figures")
    return found


def main():
    run_sp, out = sys.argv[1:3]
    folder = os.path.dirname(os.path.abspath(run_sp))
    with open(TEMPLATE) as handle:
        template = handle.read()
    text = deck(template, header(run_sp), switches(os.path.join(folder, "cells.spice")))
    os.makedirs(out, exist_ok=True)

    # the run's ngspice start file loads the kit's compiled models
    init = os.path.join(folder, "..", "..", "..", "spice", ".spiceinit")
    if not os.path.isfile(init):
        raise Failed(f"no .spiceinit of the signoff run at {os.path.normpath(init)}")
    shutil.copyfile(init, os.path.join(out, ".spiceinit"))
    path = os.path.join(out, "overlap.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", "overlap.sp"], cwd=out, capture_output=True, text=True)
    with open(os.path.join(out, "overlap.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise Failed(f"ngspice exited {result.returncode}, see {out}/overlap.log")
    for name, value in figures(result.stdout).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, Failed) as error:
        sys.exit(f"overlap: {error}")
