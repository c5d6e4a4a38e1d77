import sys

import klayout.db as db

NWELL = (31, 0)


def wells(path):
    """Area, perimeter and bounding box of every merged n-well of a drawn block."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    region = db.Region(top.begin_shapes_rec(layout.layer(*NWELL))).merged()
    if region.is_empty():
        raise SystemExit(f"{path}: no NWell shapes")
    dbu = layout.dbu
    for polygon in region.each():
        box = polygon.bbox().to_dtype(dbu)
        print(f"  {polygon.area() * dbu * dbu:8.2f} um2 {polygon.perimeter() * dbu:7.2f} um"
              f"  from ({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, {box.top:.2f})")


for path in sys.argv[1:]:
    print(path)
    wells(path)
