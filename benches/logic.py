#!/usr/bin/env python3
"""SUSTEP logic bench: compiles rtl/ with benches/logic/sustep_tb.sv in Icarus and runs it.

Prints every check's line, then the figures `failures` (all failed checks, plus any shortfall of checks run
against the bench's plan), `case4_failures` (the failed checks of review case 4, LOCK cleared by STANDBY and by
the watchdog, plus any of them that did not run), `checks_run` (the check lines printed) and `checks_expected`
(the plan's count, printed by the bench from its constants) and `reset_unknown_outputs` (the outputs found
unknown after the first RESET_N, review R38; each is also one of the checks). Exits non-zero when the bench does
not compile or does not run to its end.
"""
import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
os.makedirs(work, exist_ok=True)
vvp = os.path.join(work, "sustep_tb.vvp")
sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv"))) + [os.path.join(ROOT, "benches", "logic", "sustep_tb.sv")]
build = subprocess.run(["iverilog", "-g2012", "-o", vvp, "-s", "sustep_tb", *sources], capture_output=True, text=True)
if build.returncode != 0:
    sys.stdout.write(build.stdout + build.stderr)
    sys.exit("iverilog could not compile the logic bench")
run = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=work)
text = run.stdout
checks = [line for line in text.splitlines() if line.startswith(("pass ", "FAIL "))]
done = re.search(r"^failures = (\d+)$", text, re.M)
expected = re.search(r"^checks_expected = (\d+)$", text, re.M)
case4_expected = re.search(r"^case4_expected = (\d+)$", text, re.M)
unknown = re.search(r"^reset_unknown_outputs = (\d+)$", text, re.M)
for line in checks:
    print(line)
if run.returncode != 0 or not done or not expected or not case4_expected or not unknown:
    sys.stdout.write(text[-2000:])
    sys.exit("the logic bench did not run to its end")
expected = int(expected.group(1))
failed = [line for line in checks if line.startswith("FAIL ")]
short = max(0, expected - len(checks))
if short:
    print(f"FAIL checks: {len(checks)} ran of the {expected} the plan expects")
print(f"reset_unknown_outputs = {unknown.group(1)}")
print(f"checks_run = {len(checks)}")
print(f"checks_expected = {expected}")
print(f"failures = {len(failed) + short}")
case4 = [line for line in checks if "case 4" in line]
case4_short = max(0, int(case4_expected.group(1)) - len(case4))
if case4_short:
    print(f"FAIL case 4: {len(case4)} of its checks ran of the {case4_expected.group(1)} the plan expects")
print(f"case4_failures = {sum('case 4' in line for line in failed) + case4_short}")
