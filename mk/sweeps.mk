# Sweeps outside CI

.PHONY: crossings calsweep

# Shortest bench of each block, the macro and the input range at the crossings
crossings: build
	$(PYTHON) $(ROOT)/sweeps/crossings.py --signoff $(SIGNOFF) --jobs $(JOBS) \
	  --out build/sweeps/crossings --doc doc/crossings.rst

# Calibration with a forced input offset at tt and slow_cold
calsweep: build
	$(PYTHON) $(ROOT)/sweeps/calsweep.py --signoff $(SIGNOFF) --jobs $(JOBS) \
	  --out build/sweeps/calsweep --doc doc/calsweep.rst --image doc/calsweep.png
