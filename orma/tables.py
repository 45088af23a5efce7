# ------------------------------------------------------------------------------
# tables.py : gm/ID, on-resistance and delay tables from ngspice
# ------------------------------------------------------------------------------
"""Build the sizing tables of the kit's sg13_lv devices at every locked corner.

usage: python3 -m orma.tables [OUTDIR]     (default build/tables)
"""

import concurrent.futures
import csv
import os
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "orma.limits.toml"
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
LENGTHS = (0.13, 0.2, 0.35, 0.5, 1.0, 2.0, 5.0)
WIDTH = 10.0
VDS, DVDS = 0.6, 0.05
SUPPLIES = (0.90, 0.95, 1.00, 1.04, 1.08, 1.12, 1.16, 1.20, 1.26, 1.32, 1.40)


def corners():
    with open(LIMITS, "rb") as stream:
        return tomllib.load(stream)["corner"]


def header(corner):
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".temp {corner['temp']}",
    ])


def spiceinit():
    root = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    names = ("psp103.osdi", "r3_cmc.osdi")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", *(f"osdi {root}/{name}" for name in names)]) + "\n"


def ngspice(deck, outputs):
    """Run one deck in a folder of its own; return {name: 2-D array} of its wrdata files."""
    with tempfile.TemporaryDirectory(prefix="orma-tables-") as folder:
        Path(folder, ".spiceinit").write_text(spiceinit())
        Path(folder, "deck.sp").write_text(os.path.expandvars(deck))
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=900)
        if done.returncode or "error" in done.stdout.lower().replace("error opening osdi", ""):
            raise RuntimeError(f"ngspice failed:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
        found = {}
        for name in outputs:
            path = Path(folder, name)
            if not path.exists():
                raise RuntimeError(f"ngspice wrote no {name}:\n{done.stdout[-2000:]}")
            found[name] = np.loadtxt(path, skiprows=1)
        return found


# ==============================================================================
# gm/ID and intrinsic gain
# ==============================================================================

def gmid_deck(corner, kind):
    sign = 1 if kind == "nmos" else -1
    lines = [f"gm/ID sweep {kind}", header(corner), f"vg g 0 0"]
    for index, length in enumerate(LENGTHS):
        lines += [f"vd{index} d{index} 0 {sign * VDS}",
                  f"xm{index} d{index} g 0 0 sg13_lv_{kind} w={WIDTH}u l={length}u ng=2"]
    currents = " ".join(f"i(vd{index})" for index in range(len(LENGTHS)))
    shift = "\n".join(f"alter vd{index} dc={sign * (VDS + DVDS)}" for index in range(len(LENGTHS)))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vg 0 {sign * 1.32} {sign * 0.005}", f"wrdata low.txt {currents}",
              shift, f"dc vg 0 {sign * 1.32} {sign * 0.005}", f"wrdata high.txt {currents}", ".endc", ".end"]
    return "\n".join(lines)


def gmid_rows(corner, kind):
    data = ngspice(gmid_deck(corner, kind), ["low.txt", "high.txt"])
    vgs = np.abs(data["low.txt"][:, 0])
    rows = []
    for index, length in enumerate(LENGTHS):
        current = np.abs(data["low.txt"][:, 1 + index])
        shifted = np.abs(data["high.txt"][:, 1 + index])
        gm = np.gradient(current, vgs)
        gds = (shifted - current) / DVDS
        for point in range(len(vgs)):
            if current[point] < 1e-12 * WIDTH:
                continue
            rows.append({
                "corner": corner["name"], "device": kind, "l_um": length, "vgs": round(vgs[point], 4),
                "id_per_um": current[point] / WIDTH, "gm_id": gm[point] / current[point],
                "gm_gds": gm[point] / gds[point] if gds[point] > 0 else float("inf"),
            })
    return rows


# ==============================================================================
# On-resistance with body effect
# ==============================================================================
# MH conducts with its source at the rail and its bulk at VSS, so its
# resistance is tabled against source voltage as well as gate voltage.

SOURCES = (0.0, 0.11, 0.2, 0.3, 0.37, 0.41, 0.45)


def ron_deck(corner):
    lines = ["on-resistance sweep", header(corner), "vg g 0 0"]
    for index, source in enumerate(SOURCES):
        lines += [f"vs{index} s{index} 0 {source}", f"vd{index} d{index} s{index} 0.02",
                  f"xm{index} d{index} g s{index} 0 sg13_lv_nmos w={WIDTH}u l=0.13u ng=4"]
    currents = " ".join(f"i(vd{index})" for index in range(len(SOURCES)))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "dc vg 0 1.4 0.01",
              f"wrdata ron.txt {currents}", ".endc", ".end"]
    return "\n".join(lines)


def ron_rows(corner):
    data = ngspice(ron_deck(corner), ["ron.txt"])["ron.txt"]
    rows = []
    for index, source in enumerate(SOURCES):
        for vg, current in zip(data[:, 0], np.abs(data[:, 1 + index])):
            if vg - source > 0.2 and current > 0:
                rows.append({"corner": corner["name"], "vs": source, "vgs": round(vg - source, 4),
                             "ron_ohm_um": 0.02 / current * WIDTH})
    return rows


# ==============================================================================
# Inverter delay against supply
# ==============================================================================
# A fan-out-of-four chain; the middle stage is timed. S is the slope of the
# mean delay against VDD, which the pre-driver turns into phase modulation.

def delay_deck(corner):
    stage = ".subckt inv a y vdd wn=1u\nxp y a vdd vdd sg13_lv_pmos w={2*wn} l=0.13u\nxn y a 0 0 sg13_lv_nmos w={wn} l=0.13u\n.ends"
    lines = ["inverter delay sweep", header(corner), stage, ".param supply=1.2", "vdd vdd 0 {supply}",
             "vin in 0 pulse(0 {supply} 0.2n 30p 30p 1.0n 2.0n)"]
    nodes = ["in", "a1", "a2", "a3", "a4"]
    for index in range(4):
        width = 0.5 * 4 ** index
        lines.append(f"x{index} {nodes[index]} {nodes[index + 1]} vdd inv wn={width}u")
    lines.append("xload a4 a5 vdd inv wn=128u")
    lines += [".control"]
    for supply in SUPPLIES:
        lines += [f"alterparam supply={supply}", "reset", "tran 1p 4n",
                  f"meas tran rise trig v(a1) val={supply / 2} fall=2 targ v(a2) val={supply / 2} rise=2",
                  f"meas tran fall trig v(a1) val={supply / 2} rise=2 targ v(a2) val={supply / 2} fall=2",
                  "let mean = (rise + fall) / 2", f"echo supply {supply} delay $&mean >> delay.txt"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def delay_rows(corner):
    with tempfile.TemporaryDirectory(prefix="orma-tables-") as folder:
        Path(folder, ".spiceinit").write_text(spiceinit())
        Path(folder, "deck.sp").write_text(os.path.expandvars(delay_deck(corner)))
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=900)
        path = Path(folder, "delay.txt")
        if done.returncode or not path.exists():
            raise RuntimeError(f"delay sweep failed:\n{done.stdout[-2000:]}")
        pairs = [(float(words[1]), float(words[3])) for words in (line.split() for line in path.read_text().splitlines())]
    if len(pairs) != len(SUPPLIES):
        raise RuntimeError(f"delay sweep gave {len(pairs)} points, not {len(SUPPLIES)}")
    supplies, delays = np.array(pairs).T
    slopes = np.gradient(delays, supplies)
    return [{"corner": corner["name"], "vdd": supply, "fo4_ps": delay * 1e12, "slope_ps_per_v": slope * 1e12,
             "pct_per_pct": -slope * supply / delay} for supply, delay, slope in zip(supplies, delays, slopes)]


# ==============================================================================
# Main
# ==============================================================================

def write(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        table = csv.DictWriter(stream, fieldnames=list(rows[0]))
        table.writeheader()
        for row in rows:
            table.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})


def main(argv):
    out = Path(argv[1] if len(argv) > 1 else ROOT / "build" / "tables")
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=int(os.environ.get("JOBS", "4"))) as pool:
        for corner in corners():
            for kind in ("nmos", "pmos"):
                jobs[("gmid", corner["name"], kind)] = pool.submit(gmid_rows, corner, kind)
            jobs[("ron", corner["name"])] = pool.submit(ron_rows, corner)
            jobs[("delay", corner["name"])] = pool.submit(delay_rows, corner)
        results = {key: job.result() for key, job in jobs.items()}
    for name in ("gmid", "ron", "delay"):
        write(out / f"{name}.csv", [row for key, part in results.items() if key[0] == name for row in part])
    print(f"tables written to {out}")


if __name__ == "__main__":
    main(sys.argv)
