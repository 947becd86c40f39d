"""Counts the entries of a KLayout LVS database that are not a match: circuits, nets, devices, pins and
subcircuits whose cross-reference status is a mismatch or no match. Prints lvs_errors = N and the parts.
    $PYTHON_EXE flow/lvs_count.py RUN.lvsdb"""
import sys

import klayout.db as db

lvs = db.LayoutVsSchematic()
lvs.read(sys.argv[1])
xref = lvs.xref()
if xref is None:
    sys.exit("the LVS database has no cross-reference (the comparison did not run)")
ok = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
count = {"circuits": 0, "nets": 0, "devices": 0, "pins": 0, "subcircuits": 0}
for cp in xref.each_circuit_pair():
    if cp.status() not in ok:
        count["circuits"] += 1
    for kind, it in (("nets", xref.each_net_pair), ("devices", xref.each_device_pair),
                     ("pins", xref.each_pin_pair), ("subcircuits", xref.each_subcircuit_pair)):
        for p in it(cp):
            if p.status() not in ok:
                count[kind] += 1
for k, v in count.items():
    print(f"lvs_{k} = {v}")
print(f"lvs_errors = {sum(count.values())}")
