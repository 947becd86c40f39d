"""Copies the routed GDS for the kit's KLayout DRC and LVS, with every Metal1 to Metal5 pin shape (datatype 2)
also on the drawing layer (datatype 0), where the decks connect it. Prints how many shapes were added.
    $PYTHON_EXE flow/gds_pins.py IN.gds OUT.gds"""
import sys

import klayout.db as db

METALS = (8, 10, 30, 50, 67)        # Metal1 to Metal5
ly = db.Layout()
ly.read(sys.argv[1])
top = ly.top_cell()
added = 0
for m in METALS:
    pin = ly.find_layer(m, 2)
    if pin is None:
        continue
    drw = ly.layer(m, 0)
    pins = db.Region(top.begin_shapes_rec(pin))
    missing = pins - db.Region(top.begin_shapes_rec(drw))
    if not missing.is_empty():
        added += missing.count()
        top.shapes(drw).insert(missing)
ly.write(sys.argv[2])
print(f"top = {top.name}")
print(f"pin_shapes_added = {added}")
