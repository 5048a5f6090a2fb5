#!/usr/bin/env python3
"""GDS of one device drawn by the kit's KLayout PCell, for Magic to read as it stands."""

import os
import sys
import tempfile
from pathlib import Path

KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/python"
LIBRARY = "SG13_dev"


def load_library():
    """Import the kit's PCell library. On import it writes each module that it preprocesses to
    tempfile.gettempdir() under a fixed name and deletes it again, so two builds at once (signoff
    builds its planted faults side by side) delete each other's file: each import gets a folder
    of its own."""
    sys.path[:0] = [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="pcell-") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers the library
        finally:
            tempfile.tempdir = shared


def draw(path, cell, device, params):
    load_library()
    import pya

    library = pya.Library.library_by_name(LIBRARY)
    declaration = library and library.layout().pcell_declaration(device)
    if declaration is None:
        raise ValueError(f"{LIBRARY} has no PCell {device}")
    unknown = set(params) - {param.name for param in declaration.get_parameters()}
    if unknown:
        raise ValueError(f"{device} has no parameter {', '.join(sorted(unknown))}")

    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    device_cell = layout.create_cell(device, LIBRARY, params)
    top.insert(pya.CellInstArray(device_cell.cell_index(), pya.Trans()))

    # one flat cell, so that Magic reads no library proxy
    top.flatten(True)
    layout.write(str(path))


def main(argv):
    if len(argv) < 3 or not all("=" in pair for pair in argv[3:]):
        print("usage: pcell.py OUT.gds CELL DEVICE [NAME=VALUE ...]", file=sys.stderr)
        return 2
    path, cell, device = argv[:3]
    params = dict(pair.split("=", 1) for pair in argv[3:])
    try:
        draw(path, cell, device, params)
    except (ImportError, ValueError) as error:
        print(f"pcell: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
