# ------------------------------------------------------------------------------
# leakage.py : standby current of every MOS device at one corner
# ------------------------------------------------------------------------------
"""usage: python3 -m orma.leakage [CORNER] [OUTPUT]

Operating point of the schematic orma_en with EN low and no carrier. Every
MOS device's channel current is listed, largest first, with the currents
from VDD and VREF.
"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from . import tables

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "orma.spice"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def read_cells(path, found=None):
    """Subcircuits of a netlist and the files it includes: {name: [(instance, cell, {param: value})]}."""
    found = {} if found is None else found
    current = None
    for line in Path(path).read_text().splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".include":
            read_cells(Path(path).parent / words[1], found)
        elif keyword == ".subckt":
            current = found.setdefault(words[1], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            current.append((keyword, plain[-1], params))
    return found


def devices(cells, top, prefix):
    """MOS leaves under top as (ngspice instance path, model, params)."""
    if top not in cells:
        raise KeyError(f"no subcircuit {top}")
    found = []
    for instance, cell, params in cells[top]:
        path = f"{prefix}.{instance}"
        if cell in MOS:
            found.append((path, cell, params))
        elif cell in cells:
            found += devices(cells, cell, path)
    return found


def probe(path, model):
    return f"@n.{path}.n{model}[ids]"


def deck(corner, found):
    lines = [
        "orma_en standby operating point",
        tables.header(corner),
        f".param vdd={corner['vdd']} vref={corner.get('params', {}).get('vref', 0.6)}",
        f".include {TOP}",
        "vdd    vdd    0     {vdd}",
        "vref   vref0  0     {vref}",
        "rref   vref0  vref  1k",
        "vrange range0 0     {vdd}",
        "rrange range0 range 1k",
        "ven    en0    0     0",
        "ren    en0    en    1k",
        "rrf    rfin   0     50",
        "rant   ant    0     50",
        "xorma  vdd 0 rfin vref range ant en  orma_en",
        ".control",
        "op",
        "print i(vdd) i(vref)",
    ]
    lines += [f"print {probe(path, model)}" for path, model, _ in found]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def run(text):
    with tempfile.TemporaryDirectory(prefix="orma-leakage-") as folder:
        Path(folder, ".spiceinit").write_text(tables.spiceinit())
        Path(folder, "deck.sp").write_text(os.path.expandvars(text))
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode:
        raise RuntimeError(f"ngspice failed:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    return done.stdout


def parse(text, names):
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1).lower() in names:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise RuntimeError(f"ngspice printed no value for {', '.join(missing[:3])}")
    return values


def main(argv):
    name = argv[1] if len(argv) > 1 else "tt"
    corners = {corner["name"]: corner for corner in tables.corners()}
    if name not in corners:
        print(f"error: no corner {name}", file=sys.stderr)
        return 2
    corner = corners[name]
    found = devices(read_cells(TOP), "orma_en", "xorma")
    text = run(deck(corner, found))
    names = ["i(vdd)", "i(vref)"] + [probe(path, model).lower() for path, model, _ in found]
    values = parse(text, names)
    rows = sorted(((abs(values[probe(path, model).lower()]), path, model, params) for path, model, params in found),
                  reverse=True)
    out = [f"standby at {name}, EN low, no carrier, schematic orma_en",
           f"from VDD   {-values['i(vdd)'] * 1e9:9.2f} nA",
           f"from VREF  {-values['i(vref)'] * 1e9:9.2f} nA",
           "",
           f"{'device':40s} {'model':13s} {'w':>8s} {'l':>6s} {'ids nA':>10s}"]
    for current, path, model, params in rows:
        out.append(f"{path[len('xorma.'):]:40s} {model:13s} {params.get('w', ''):>8s} {params.get('l', ''):>6s} "
                   f"{current * 1e9:10.3f}")
    report = "\n".join(out) + "\n"
    if len(argv) > 2:
        Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
        Path(argv[2]).write_text(report)
    print(report, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
