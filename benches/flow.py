#!/usr/bin/env python3
"""SUSTEP logic flow bench: sustep_ctrl from rtl/*.sv to a routed layout on IHP SG13G2, and its checks.

1. OpenROAD-flow-scripts (flow/config.mk) to the final layout, on NUM_CORES cores (default 2).
2. flow/timing.tcl in openroad: setup at the slow corner, hold at the fast one, on the routed layout with
   OpenRCX parasitics; cell count and core area.
3. The kit's KLayout DRC (run_drc.py, the full deck) and LVS (run_lvs.py --run_mode=deep) on the final GDS, the
   LVS against the routed netlist written as CDL (the flow's `make lvs` fails as installed).

Prints setup_slack_ns, hold_slack_ns, drc_errors, lvs_errors, cells, core_area_um2 (and the worst paths, the
steps' wall times). Exits non-zero when a step fails or a report is missing: a check that cannot run is never
a zero. The run folder is $SIGNOFF_DIR, else build/flow/.
"""
import glob
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT_TECH = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "klayout", "tech")
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
PYTHON = os.environ.get("PYTHON_EXE", "python3")
CORES = os.environ.get("NUM_CORES", "2")
DESIGN = "sustep_ctrl"

run = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
os.makedirs(run, exist_ok=True)
results = os.path.join(run, "results", "ihp-sg13g2", DESIGN, "base")
objects = os.path.join(run, "objects", "ihp-sg13g2", DESIGN, "base")
platform = os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2")
times = {}


def fail(msg):
    print(f"FAIL {msg}")
    sys.exit(msg)


def step(name, cmd, log, cwd=run, env=None):
    t = time.time()
    with open(log, "w") as f:
        r = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT, env=env)
    times[name] = time.time() - t
    print(f"step {name}: exit {r.returncode}, {times[name] / 60:.1f} min, log {log}")
    if r.returncode != 0:
        with open(log) as f:
            sys.stdout.write(f.read()[-3000:])
        fail(f"{name} failed")


def need(path):
    if not os.path.exists(path) or os.path.getsize(path) == 0:
        fail(f"missing report or result {path}")
    return path


logs = os.path.join(run, "bench_logs")
os.makedirs(logs, exist_ok=True)
make = ["make", "-f", os.path.join(FLOW_HOME, "Makefile"), f"DESIGN_CONFIG={os.path.join(FLOW, 'config.mk')}",
        f"NUM_CORES={CORES}"]
env = dict(os.environ, TMPDIR="/tmp")           # yosys-abc hangs on a long TMPDIR

# ---- 1. the flow, and the routed netlist as CDL for LVS
step("orfs", make + ["finish"], os.path.join(logs, "orfs.log"), env=env)
gds = need(os.path.join(results, "6_final.gds"))
odb = need(os.path.join(results, "6_final.odb"))
spef = need(os.path.join(results, "6_final.spef"))
step("cdl", make + ["./objects/ihp-sg13g2/sustep_ctrl/base/6_final_concat.cdl"], os.path.join(logs, "cdl.log"), env=env)
cdl = need(os.path.join(objects, "6_final_concat.cdl"))

# ---- 2. timing at the slow and fast corners, size
rep = os.path.join(run, "timing")
os.makedirs(rep, exist_ok=True)
tenv = dict(os.environ, TIMING_ODB=odb, TIMING_SPEF=spef, TIMING_SDC=os.path.join(FLOW, "sustep_ctrl.sdc"),
            SLOW_LIB=os.path.join(platform, "lib", "sg13g2_stdcell_slow_1p08V_125C.lib"),
            FAST_LIB=os.path.join(platform, "lib", "sg13g2_stdcell_fast_1p32V_m40C.lib"), TIMING_REPORTS=rep)
tlog = os.path.join(logs, "timing.log")
step("timing", ["openroad", "-no_init", "-exit", os.path.join(FLOW, "timing.tcl")], tlog, env=tenv)
tim = dict(re.findall(r"^(\w+) = (.+)$", open(tlog).read(), re.M))
for k in ("setup_slack_ns", "hold_slack_ns", "cells", "core_area_um2"):
    if k not in tim:
        fail(f"timing.tcl printed no {k}")
for r in ("setup_slow.rpt", "hold_fast.rpt"):
    need(os.path.join(rep, r))

# ---- 3. DRC and LVS on a copy of the GDS whose pin shapes are also on the pin datatype (2) the decks read
drc_gds = os.path.join(run, "drc_lvs", f"{DESIGN}.gds")
os.makedirs(os.path.dirname(drc_gds), exist_ok=True)
step("gds_pins", [PYTHON, os.path.join(FLOW, "gds_pins.py"), gds, drc_gds], os.path.join(logs, "gds_pins.log"))
need(drc_gds)

drc_dir = os.path.join(run, "drc_lvs", "drc")
shutil.rmtree(drc_dir, ignore_errors=True)
# run_drc.py exits 1 when it finds violations: a run counts if it reached its end and wrote its databases.
dlog = os.path.join(logs, "drc.log")
t = time.time()
with open(dlog, "w") as f:
    r = subprocess.run([PYTHON, os.path.join(KLAYOUT_TECH, "drc", "run_drc.py"), f"--path={drc_gds}",
                        f"--topcell={DESIGN}", f"--run_dir={drc_dir}", f"--mp={CORES}", f"--density_thr={CORES}"],
                       cwd=run, stdout=f, stderr=subprocess.STDOUT)
times["drc"] = time.time() - t
print(f"step drc: exit {r.returncode}, {times['drc'] / 60:.1f} min, log {dlog}")
dtext = open(dlog).read()
dbs = sorted(glob.glob(os.path.join(drc_dir, "*.lyrdb")))
if "Total DRC Run time" not in dtext or not dbs or r.returncode not in (0, 1):
    sys.stdout.write(dtext[-3000:])
    fail(f"run_drc.py did not run to its end (exit {r.returncode})")
m = re.search(r"Number of DRC errors for maximum rule set: (\d+)", dtext)
if not m:
    fail("run_drc.py's log has no count for the maximum rule set")
drc_maximal = int(m.group(1))
drc_errors = 0
drc_by_rule = {}
drc_density = {}
maximal_db = [db for db in dbs if db.endswith("_sg13g2_maximal.lyrdb")]
for db in dbs:
    tree = ET.parse(db)
    for item in tree.getroot().iter("item"):
        cat = (item.findtext("category") or "?").strip("'")
        drc_by_rule[cat] = drc_by_rule.get(cat, 0) + 1
        drc_errors += 1
        if db.endswith("_density.lyrdb"):
            drc_density[cat] = drc_density.get(cat, 0) + 1

lvs_dir = os.path.join(run, "drc_lvs", "lvs")
shutil.rmtree(lvs_dir, ignore_errors=True)
llog = os.path.join(logs, "lvs.log")
t = time.time()
with open(llog, "w") as f:
    r = subprocess.run([PYTHON, os.path.join(KLAYOUT_TECH, "lvs", "run_lvs.py"), f"--layout={drc_gds}",
                        f"--netlist={cdl}", f"--topcell={DESIGN}", f"--run_dir={lvs_dir}", "--run_mode=deep"],
                       cwd=run, stdout=f, stderr=subprocess.STDOUT)
times["lvs"] = time.time() - t
print(f"step lvs: exit {r.returncode}, {times['lvs'] / 60:.1f} min, log {llog}")
ltext = open(llog).read()
lvsdb = glob.glob(os.path.join(lvs_dir, "*.lvsdb"))
if not lvsdb:
    sys.stdout.write(ltext[-3000:])
    fail("run_lvs.py wrote no LVS database")
# LVS errors: the cross-reference's entries that are not a match (nets, devices, pins, subcircuits).
lvs_errors = 0
xref = subprocess.run([PYTHON, os.path.join(FLOW, "lvs_count.py"), lvsdb[0]], capture_output=True, text=True)
m = re.search(r"^lvs_errors = (\d+)$", xref.stdout, re.M)
if xref.returncode != 0 or not m:
    sys.stdout.write(xref.stdout + xref.stderr)
    fail("could not read the LVS database")
lvs_errors = int(m.group(1))
matched = "Congratulations! Netlists match" in ltext or "netlists match" in ltext.lower()
if (lvs_errors == 0) != matched:
    fail(f"LVS log and database disagree ({lvs_errors} mismatches counted, log says match: {matched})")

for k in ("setup_path", "setup_violations", "setup_tns_ns", "hold_path", "hold_violations", "hold_tns_ns",
          "fill_cells", "die_area_um2"):
    if k in tim:
        print(f"{k} = {tim[k]}")
# The maximum rule set writes no database when it finds nothing: its count comes from the log.
if not maximal_db:
    drc_errors += drc_maximal
elif drc_maximal != sum(1 for _ in ET.parse(maximal_db[0]).getroot().iter("item")):
    fail("run_drc.py's log and its maximum rule set's database disagree")
print(f"drc_maximal_rule_set_errors = {drc_maximal}")
for rule, n in sorted(drc_by_rule.items()):
    print(f"drc_rule {rule} = {n}")
# The deck's global density rules (AFil.g, GFil.g, Mn.j, ...) measure the block as if it were the whole die:
# shown apart, and counted in drc_errors all the same.
density = sum(drc_density.values())
print(f"drc_density_errors = {density}")
for k, v in times.items():
    print(f"minutes_{k} = {v / 60:.1f}")
print(f"setup_slack_ns = {tim['setup_slack_ns']}")
print(f"hold_slack_ns = {tim['hold_slack_ns']}")
print(f"drc_errors = {drc_errors}")
print(f"lvs_errors = {lvs_errors}")
print(f"cells = {tim['cells']}")
print(f"core_area_um2 = {tim['core_area_um2']}")
