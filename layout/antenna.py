#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# antenna.py : kit antenna deck on the drawn core
# ------------------------------------------------------------------------------

import collections
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

DECK_DIR = "ihp-sg13g2/libs.tech/klayout/tech/drc"


class Failed(Exception):
    pass


def violations(report):
    """Count of each violated rule in a KLayout report database."""
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise Failed(f"unreadable report {report}: {error}")
    items = root.find("items")
    if items is None:
        raise Failed(f"report {report} has no item list")
    counts = collections.Counter()
    for item in items.findall("item"):
        category = item.find("category")
        if category is None or not category.text:
            raise Failed(f"report {report} has an item without a rule")
        counts[category.text.strip("'")] += 1
    return counts


def run(gds, cell, folder):
    """Run the deck on one thread; return its exit code and the report's path."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    deck = os.path.join(pdk, DECK_DIR)
    python = os.environ.get("PYTHON_EXE", "python3")
    if not os.path.isfile(os.path.join(deck, "run_drc.py")):
        raise Failed(f"no antenna deck in {deck}")
    if not os.path.isfile(gds):
        raise Failed(f"no layout {gds}")
    os.makedirs(folder, exist_ok=True)
    for name in os.listdir(folder):
        os.remove(os.path.join(folder, name))
    command = [python, "run_drc.py", f"--path={os.path.abspath(gds)}", f"--topcell={cell}",
               "--antenna_only", "--mp=1", f"--run_dir={os.path.abspath(folder)}"]
    with open(os.path.join(folder, "deck.log"), "w") as log:
        result = subprocess.run(command, cwd=deck, stdout=log, stderr=subprocess.STDOUT)
    reports = [name for name in os.listdir(folder) if name.endswith("_antenna.lyrdb")]
    if len(reports) != 1:
        raise Failed(f"the deck wrote {len(reports)} antenna reports (exit {result.returncode}), "
                     f"see {folder}/deck.log")
    return result.returncode, os.path.join(folder, reports[0])


def verdict(code, counts):
    """Result line and pass flag; a clean report from a failed run is no pass."""
    if counts:
        rules = ", ".join(f"{rule} x{count}" for rule, count in sorted(counts.items()))
        return f"antenna: FAIL, {sum(counts.values())} violations: {rules}", False
    if code != 0:
        return f"antenna: FAIL, the deck exited {code} with an empty report", False
    return "antenna: PASS, no violation", True


def main():
    gds, cell, folder, result = sys.argv[1:5]
    try:
        code, report = run(gds, cell, folder)
        line, passed = verdict(code, violations(report))
    except Failed as error:
        line, passed = f"antenna: FAIL, {error}", False
    line = f"{line} ({cell}, {gds})"
    with open(result, "w") as handle:
        handle.write(line + "\n")
    print(line)
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main()
