"""Set-up of the tests: the project's modules on the path, dummy SIGNOFF_* values for the benches' imports."""
import importlib.util
import os
import sys
from pathlib import Path

import pytest

sys.dont_write_bytecode = True          # no byte-code of the project's modules in the tree
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))

for name, value in (("SIGNOFF_HEADER", "/nonexistent/header.sp"), ("SIGNOFF_NETLIST", "/nonexistent/netlist.sp"),
                    ("SIGNOFF_DIR", "/nonexistent/run"), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_VCC", "2.5"),
                    ("SIGNOFF_TEMP", "27")):
    os.environ[name] = value


def _load(rel, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / rel)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.fixture(scope="session")
def run():
    return _load("model/run.py", "model_run")


@pytest.fixture(scope="session")
def readout():
    return _load("benches/readout.py", "bench_readout")


@pytest.fixture(scope="session")
def tdc():
    return _load("benches/tdc.py", "bench_tdc")


@pytest.fixture(scope="session")
def dco():
    return _load("benches/dco.py", "bench_dco")
