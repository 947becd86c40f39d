# SUSTEP: all-digital PLL on IHP SG13G2.
#   make setup   the pinned Python packages
#   make loop    the main job: the loop at typ by the specification's two runs, and its plot
#   make test    the tests: the measurement code's unit tests (tests/), then the sign-off of the whole
#                specification (signoff run signoff/sustep.toml)
#   make unit    the unit tests alone (seconds, no ngspice)
#   make loop-full   the whole transistor lock at typ (CORNER=...), outside the sign-off: about 75 CPU-minutes
#   make agreement   the loop bench with the microsecond of model against transistors (row agreement), outside the
#                sign-off: about 95 CPU-minutes at typ (CORNER=...)
# Everything else is a piece of those, for working on one block.

SIGNOFF ?= signoff
CONFIG  := signoff/sustep.toml

.PHONY: setup loop loop-full agreement test unit logic model bench-% plots results

setup:
	python3 -m pip install -r requirements.txt

loop:
	$(SIGNOFF) sim $(CONFIG) loop --corner typ --out build/loop
	python3 docs/plots.py lock build/loop/spec/loop/typ

loop-full:
	$(SIGNOFF) sim benches/loop/full.toml loop_full --corner $(CORNER) --out build/loop-full-$(CORNER)

agreement:
	$(SIGNOFF) sim benches/loop/full.toml loop_agree --corner $(CORNER) --out build/agreement-$(CORNER)

test:
	PYTHONDONTWRITEBYTECODE=1 python3 -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)

unit:
	PYTHONDONTWRITEBYTECODE=1 python3 -m pytest -q tests

# One bench at one corner, while working: make bench-dco (CORNER=slow)
CORNER ?= typ
bench-%:
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER)

logic:
	python3 benches/logic.py

include model/model.mk

model:
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

# The tuning-curve plot from the dco bench at typ, and the README's table from the last whole sign-off run.
plots:
	$(SIGNOFF) sim $(CONFIG) dco --corner typ
	python3 benches/dco.py --plot build/signoff/sustep.sim.dco/spec/dco/typ/tuning.csv docs/img/dco_tuning_typ.png

results:
	python3 docs/results.py build/signoff/sustep/report.json
