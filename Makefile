# romslice: tables, channel simulation, mismatch and checks

VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
SEEDS ?= 40
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup tables sim mc crossings targets wires check test signoff gds drc lvs pex datasheet rtl-test flow

setup:
	bash tools/setup.sh

tables:
	$(PYTHON) tools/tables.py --out tables

sim:
	$(PYTHON) -m romslice.sim benches/channel.sp --process $(CORNER) --vdd $(VDD) --temp $(TEMP) \
		--post channel --folder build/sim/$(CORNER)_$(VDD)_$(TEMP)

mc:
	$(PYTHON) -m romslice.mc --seeds $(SEEDS)

# wire loads of the benches built on the core's sub-blocks, from the extraction
wires: pex
	$(PYTHON) tools/wires.py

# each block's shortest bench at the corner crossings, outside CI; writes doc/crossings.md
crossings: gds
	$(PYTHON) tools/crossings.py

# benches of design targets only, outside sign-off; writes doc/targets.md
targets: gds
	$(PYTHON) tools/targets.py

test:
	$(PYTHON) -m pytest -q tests

# trim search: the Icarus bench, and the stock flow into build/flow
rtl-test:
	$(PYTHON) -m romslice.trim_logic

flow:
	$(PYTHON) -m romslice.trim_flow

signoff: gds
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff

gds:
	$(PYTHON) layout/core.py --out build/gds/core.gds

drc: gds
	signoff run signoff/core.toml --only drc -j 1

lvs: gds
	signoff run signoff/core.toml --only lvs -j 1

pex: gds
	signoff run signoff/core.toml --only pex -j 1
	signoff extract signoff/core.toml core

# doc/datasheet.md and its plots, from the last make signoff
datasheet:
	$(PYTHON) tools/datasheet.py
