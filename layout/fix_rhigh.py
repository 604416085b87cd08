"""Add the layers that Magic leaves out of an rhigh resistor to the GDS it wrote (signoff help drawn, Traps):
EXTBlock (111/0) and nSD (7/0), each over the resistor body (PolyRes, 128/0) grown by 0.18 um, gaps under
0.31 um closed, as Magic's own output rules for them state. Run by `make layout`: $PYTHON_EXE layout/fix_rhigh.py build/layout/array.gds
"""
import sys

import klayout.db as db


def main(path):
    ly = db.Layout()
    ly.read(path)
    top = ly.top_cell()
    body = db.Region(top.begin_shapes_rec(ly.layer(128, 0))).merged()
    if body.is_empty():
        print("fix_rhigh: no rhigh body (128/0): nothing added")
        return
    grown = body.sized(int(round(0.18 / ly.dbu))).merged()
    # close gaps under 0.31 um between neighbours (EXTB.b), as Magic's rule does (grow and shrink 0.155 um)
    c = int(round(0.155 / ly.dbu))
    grown = grown.sized(c).merged().sized(-c)
    for layer in ((111, 0), (7, 0)):
        top.shapes(ly.layer(*layer)).insert(grown)
    ly.write(path)
    print(f"fix_rhigh: {body.count()} rhigh bodies, EXTBlock and nSD added")


if __name__ == "__main__":
    main(sys.argv[1])
