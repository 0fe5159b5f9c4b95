# ragexc: logic netlist, drawn core, tests, benches and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/ragexc.toml

include mk/python.mk
include mk/logic.mk
include mk/crossings.mk
include mk/layout.mk
include mk/model.mk
include mk/datasheet.mk

.PHONY: all test function signoff results clean

all: logic

# pytest cases of the measurement package
test: python-packages
	$(PYTHON) -m pytest -q tests

# main job: the whole IP at the typical corner, with the drawn core extracted
function: logic layout python-packages
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# every bench at every corner, against the specification's rows, on both configurations
signoff: logic layout python-packages
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) run $(CONFIG)

# results table of the README, from the last full sign-off run
results: python-packages
	$(PYTHON) scripts/results_table.py README.md \
	  signoff/core.toml=build/signoff/core/spec/values.csv \
	  signoff/ragexc.toml=build/signoff/ragexc/spec/values.csv

clean:
	rm -rf build
