# Behavioural model against the transistors

.PHONY: model

MODEL_RUNS := build/model/sim
MODEL_COMMAND := signoff sim $(CONFIG) model --corner tt,slow_cold,fast_hot --samples 5
MODEL_FAULT := tests/faults/trim_groups_one_unit_short.patch
MODEL_FAULT_COPY := build/model/fault
MODEL_FAULT_RUNS := build/model/fault_sim
MODEL_FAULT_COMMAND := signoff sim $(CONFIG) model --corner slow_cold --samples 2

# Fit and compare at 5 samples at each corner, as CI runs the bench
# The page and the table are written even when a sample misses the row, so
# the miss can be read, and the target still fails on it.
model: build
	@rm -rf $(MODEL_RUNS) $(MODEL_FAULT_COPY) $(MODEL_FAULT_RUNS) && mkdir -p build/model
	@echo "model: $(MODEL_COMMAND) -j $(JOBS)"
	@$(SIGNOFF) sim $(CONFIG) model --corner tt,slow_cold,fast_hot --samples 5 -j $(JOBS) \
	  --out $(MODEL_RUNS) < /dev/null 2>&1 | tee build/model/sim.log; \
	status=$${PIPESTATUS[0]}; \
	[ $$status -eq 0 ] || echo "model: signoff sim exited with $$status" >&2; \
	echo "model: $(MODEL_FAULT) on a copy in $(MODEL_FAULT_COPY)"; \
	mkdir -p $(MODEL_FAULT_COPY)/build && git ls-files | rsync -a --files-from=- ./ $(MODEL_FAULT_COPY)/ \
	  && cp -r build/layout build/cosim $(MODEL_FAULT_COPY)/build/ \
	  && (cd $(MODEL_FAULT_COPY) && patch -s -p1 < $(MODEL_FAULT) && python3 analog/gen_trimdac.py && export PYTHONPATH=$(ROOT)/$(MODEL_FAULT_COPY) \
	    && $(SIGNOFF) sim $(CONFIG) model --corner slow_cold --samples 2 -j 2 --out $(ROOT)/$(MODEL_FAULT_RUNS) \
	    < /dev/null > $(ROOT)/build/model/fault_sim.log 2>&1) \
	  || { echo "model: the run with the planted fault failed, see build/model/fault_sim.log" >&2; exit 1; }; \
	$(PYTHON) -m model.report $(MODEL_RUNS) --values build/model/values.csv --doc doc/model.rst \
	  --image doc/model_residual.png --command "$(MODEL_COMMAND)" \
	  --fault-runs $(MODEL_FAULT_RUNS) --fault-patch $(MODEL_FAULT) --fault-command "$(MODEL_FAULT_COMMAND)" || exit 1; \
	[ $$status -eq 0 ] || exit 1
