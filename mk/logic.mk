# Calibration logic targets

# Keep the including Makefile's default goal
logic_default_goal := $(.DEFAULT_GOAL)

IVERILOG   ?= iverilog
VVP        ?= vvp
NGSPICE_LIB ?= /usr/local/lib/ngspice

LOGIC_RTL  := $(ROOT)/rtl/rajamp_cal.sv
LOGIC_TB   := $(ROOT)/tb/rajamp_cal_tb.sv
COSIM_VVP  := $(ROOT)/build/cosim/rajamp_cal.vvp
LOGIC_DIR  := $(ROOT)/build/logic
LOGIC_SIM  := $(LOGIC_DIR)/rajamp_cal_tb.vvp
LOGIC_LOG  := $(LOGIC_DIR)/rajamp_cal_tb.log

.PHONY: cosim logic-sim logic-test logic-tools cosim-libs

# Stop on a missing source
$(LOGIC_RTL) $(LOGIC_TB):
	@echo "logic: missing source $@" >&2; exit 1

logic-tools:
	@command -v $(IVERILOG) >/dev/null || { echo "logic: $(IVERILOG) not found" >&2; exit 1; }
	@command -v $(VVP) >/dev/null || { echo "logic: $(VVP) not found" >&2; exit 1; }

# d_cosim loads these when a deck starts the logic
cosim-libs:
	@for lib in ivlng.so ivlng.vpi; do \
	  test -f $(NGSPICE_LIB)/$$lib || { echo "logic: $(NGSPICE_LIB)/$$lib not found" >&2; exit 1; }; \
	done

# Compiled RTL for d_cosim
cosim: $(COSIM_VVP) | cosim-libs

$(COSIM_VVP): $(LOGIC_RTL) | logic-tools
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s rajamp_cal -o $@ $(LOGIC_RTL)

# Self-checking testbench
$(LOGIC_SIM): $(LOGIC_TB) $(LOGIC_RTL) | logic-tools
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s rajamp_cal_tb -o $@ $(LOGIC_TB) $(LOGIC_RTL)

# Compiled testbench, for the logic bench of the sign-off
logic-sim: $(LOGIC_SIM)

# Pass only on zero failures and zero unknowns
logic-test: $(LOGIC_SIM)
	@$(VVP) -n $(LOGIC_SIM) > $(LOGIC_LOG); status=$$?; cat $(LOGIC_LOG); \
	if [ $$status -ne 0 ]; then echo "logic-test: vvp exited with $$status" >&2; exit 1; fi; \
	if [ "$$(grep '^failures = ' $(LOGIC_LOG))" != "failures = 0" ] || \
	   [ "$$(grep '^unknowns = ' $(LOGIC_LOG))" != "unknowns = 0" ]; then \
	  echo "logic-test: FAIL" >&2; exit 1; \
	fi; \
	echo "logic-test: PASS"

.DEFAULT_GOAL := $(logic_default_goal)
