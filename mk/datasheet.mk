# Datasheet

# Keep the including Makefile's default goal
datasheet_default_goal := $(.DEFAULT_GOAL)

# Other run folders, for example --signoff build/x/signoff --signoff-log build/x/signoff.log
DATASHEET_ARGS ?=

.PHONY: datasheet

# Write doc/datasheet.md and its plots from the last runs and records
datasheet: setup
	$(PYTHON) $(ROOT)/scripts/datasheet.py --doc doc/datasheet.md $(DATASHEET_ARGS)

.DEFAULT_GOAL := $(datasheet_default_goal)
