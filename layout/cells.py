"""Kit cells for the squarer/divider layout."""

import os
import sys

PDK = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
KIT = os.path.join(PDK, "libs.tech/klayout/python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# Same size as XCqh in the schematic; Magic's own generator stops at 30 um a side.
CAP_SIDE = "36.5u"
EMITTER_WINDOW = (33, 0)
CONT = (6, 0)
METAL1 = (8, 0)


def capacitor(layout):
    top = layout.create_cell("vintar_sqdiv_cqh")
    cap = layout.create_cell("cmim", "SG13_dev", {"w": CAP_SIDE, "l": CAP_SIDE})
    top.insert(db.CellInstArray(cap.cell_index(), db.Trans()))
    top.flatten(True)


def dummy(layout):
    # The kit's npn13G2 without its emitter window. A device with every terminal on one
    # net stops ngspice's Newton iteration at each operating point (it falls back to
    # gmin stepping), so the dummies are drawn as no device at all.
    kit = db.Layout()
    kit.read(os.path.join(PDK, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
    source = kit.cell("npn13G2")
    source.flatten(True)
    source.clear(kit.layer(*EMITTER_WINDOW))

    # Without an emitter the deck no longer takes the cell for an npn13G2, so the contact
    # bars need the general 0.05 um of Metal1 around them (CntB.h1).
    bars = db.Region(source.shapes(kit.layer(*CONT))).with_area(160 * 160 + 1, None, False)
    source.shapes(kit.layer(*METAL1)).insert(bars.sized(50))
    top = layout.create_cell("vintar_sqdiv_dummy")
    top.copy_shapes(source)


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    capacitor(layout)
    dummy(layout)
    layout.write(path)
    print(f"wrote {path}: cmim {CAP_SIDE} x {CAP_SIDE}, npn13G2 dummy")


if __name__ == "__main__":
    main(sys.argv[1])
