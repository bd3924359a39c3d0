# Gotlume

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := build/signoff/gotlume.sim.burst/spec/burst/tt

.PHONY: sim test pytest signoff nodes

# Run the burst at the typical corner
sim:
	signoff sim signoff/gotlume.toml burst --corner tt --samples 0
	$(PYTHON) -m gotlume.plot $(SIM)/burst.txt doc/burst_tt.png

# Run the measurement tests and every sign-off configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# Write the node, tail current and device voltage tables
nodes:
	signoff sim signoff/gotlume.toml nodes --corner tt,ss_cold,ss_hot,ff_hot --samples 0
	$(PYTHON) -m gotlume.nodes doc/nodes.rst
