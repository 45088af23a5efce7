# ------------------------------------------------------------------------------
# pcells.py : kit PCells of the core, one GDS each
# ------------------------------------------------------------------------------
# Run by KLayout in batch (klayout -zz -r, or $PYTHON_EXE with the klayout
# module). Reads a JSON list of {name, pcell, params} and writes NAME.gds for
# every entry into the same folder. IHP's PCells are generated one at a time,
# each in its own layout, because a shared layout mixes their sub-cells.

import json
import os
import sys

import klayout.db as db

try:
    import pya  # noqa: F401  (klayout -zz loads the kit's libraries itself)
except ImportError:
    pass


def library():
    lib = db.Library.library_by_name("SG13_dev", "sg13g2")
    if lib is None:
        sys.exit("pcells: the SG13_dev library is not loaded (set KLAYOUT_PATH)")
    return lib


def generate(entry, folder, lib):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    declaration = lib.layout().pcell_declaration(entry["pcell"])
    if declaration is None:
        sys.exit(f"pcells: no PCell {entry['pcell']}")
    params = {key: str(value) for key, value in entry["params"].items()}
    variant = layout.create_cell(entry["pcell"], "SG13_dev", params)
    top = layout.create_cell(entry["name"])
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        sys.exit(f"pcells: {entry['name']} came out empty")
    layout.write(os.path.join(folder, entry["name"] + ".gds"))


def main():
    path = os.environ.get("PCELL_LIST") or sys.argv[-1]
    folder = os.path.dirname(os.path.abspath(path))
    with open(path) as handle:
        entries = json.load(handle)
    lib = library()
    for entry in entries:
        generate(entry, folder, lib)


main()
