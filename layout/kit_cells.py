"""Kit cells for the MIYOR core layout"""

import os
import sys

import klayout.db as db


def kit_library():
    root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[:0] = [root, os.path.join(root, "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


def write_npn(folder):
    kit_library()
    for nx in (1, 10):
        layout = db.Layout()
        layout.technology_name = "sg13g2"
        pcell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
        top = layout.create_cell(f"npn13g2_nx{nx}")
        top.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
        top.flatten(True)
        path = os.path.join(folder, f"npn13g2_nx{nx}.gds")
        layout.write(path)
        print(f"kit_cells: wrote {path}")


# Add EXTBlock to rppd and rhigh, and nSD to rhigh, which Magic leaves out of its GDS
def finish(path):
    layout = db.Layout()
    layout.read(path)
    extblock = layout.layer(111, 0)
    nsd = layout.layer(7, 0)
    psd = layout.layer(14, 0)
    count = 0
    for cell in layout.each_cell():
        if cell.name.startswith(("rppd_", "rhigh_")):
            cell.shapes(extblock).insert(cell.bbox())
            if cell.name.startswith("rhigh_"):
                for shape in list(cell.shapes(psd).each()):
                    cell.shapes(nsd).insert(shape.polygon)
            count += 1
    if count == 0:
        sys.exit(f"kit_cells: no rppd or rhigh cell in {path}")
    layout.write(path)
    print(f"kit_cells: added EXTBlock to {count} resistor cells of {path}")


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in ("npn", "finish"):
        sys.exit("usage: kit_cells.py npn FOLDER | finish GDS")
    if sys.argv[1] == "npn":
        write_npn(sys.argv[2])
    else:
        finish(sys.argv[2])
