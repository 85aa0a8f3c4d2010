# ============================================================================
# schematics.mk       redraws the cell schematics from their device lists
# ============================================================================

PYTHON ?= python3

# An include placed ahead of the Makefile's first rule would make this target
# the default goal, so the goal in force before it is put back afterwards.
SCHEMATICS_GOAL := $(.DEFAULT_GOAL)

.PHONY: schematics
schematics:
	$(PYTHON) tools/schematics/draw.py

.DEFAULT_GOAL := $(SCHEMATICS_GOAL)
