"""VQH reservoir capacitor of the squarer/divider core, from the kit's cmim PCell."""

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# Same size as XCqh in the schematic; Magic's own generator stops at 30 um a side.
SIDE = "36.5u"


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("vintar_sqdiv_cqh")
    cap = layout.create_cell("cmim", "SG13_dev", {"w": SIDE, "l": SIDE})
    top.insert(db.CellInstArray(cap.cell_index(), db.Trans()))
    top.flatten(True)
    layout.write(path)
    print(f"wrote {path}: cmim {SIDE} x {SIDE}")


if __name__ == "__main__":
    main(sys.argv[1])
