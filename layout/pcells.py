# ------------------------------------------------------------------------------
# pcells.py : kit PCells of the core, one GDS each
# ------------------------------------------------------------------------------
# Run by KLayout in batch (klayout -zz -r), which loads the kit's libraries
# from KLAYOUT_PATH. Reads the JSON list named by PCELL_LIST and writes
# NAME.gds for every entry into the same folder. IHP's PCells are generated
# one at a time, each in its own layout.

import json
import os

import klayout.db as db


def library():
    lib = db.Library.library_by_name("SG13_dev", "sg13g2")
    if lib is None:
        raise RuntimeError("pcells: the SG13_dev library is not loaded (set KLAYOUT_PATH)")
    return lib


def generate(entry, folder, lib):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    declaration = lib.layout().pcell_declaration(entry["pcell"])
    if declaration is None:
        raise RuntimeError(f"pcells: no PCell {entry['pcell']}")
    params = {key: str(value) for key, value in entry["params"].items()}
    variant = layout.create_cell(entry["pcell"], "SG13_dev", params)
    top = layout.create_cell(entry["name"])
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        raise RuntimeError(f"pcells: {entry['name']} came out empty")
    layout.write(os.path.join(folder, entry["name"] + ".gds"))


def main():
    path = os.environ["PCELL_LIST"]
    folder = os.path.dirname(os.path.abspath(path))
    with open(path) as handle:
        entries = json.load(handle)
    lib = library()
    for entry in entries:
        generate(entry, folder, lib)


main()
