# Amplifier core layout targets

# Keep the including Makefile's default goal
layout_default_goal := $(.DEFAULT_GOAL)

LAYOUT_SCRIPT := $(ROOT)/layout/rajamp_core.py
LAYOUT_DIR    := $(ROOT)/build/layout
LAYOUT_CORE   := signoff/rajamp_core.toml
LAYOUT_SIM    := $(LAYOUT_DIR)/sim

.PHONY: layout layout-draw

# Draw both stages and their pictures
layout-draw:
	@test -n "$(PYTHON_EXE)" || { echo "layout: PYTHON_EXE is not set; it must name a Python with the klayout module" >&2; exit 1; }
	@"$(PYTHON_EXE)" -c "import klayout.db" 2>/dev/null || { echo "layout: $(PYTHON_EXE) has no klayout module" >&2; exit 1; }
	@echo "layout: drawing the amplifier core"
	"$(PYTHON_EXE)" $(LAYOUT_SCRIPT)

# Sign off the drawn core, then run the macro's ac and wake benches on it
layout: setup layout-draw
	@echo "layout: signoff run $(LAYOUT_CORE)"
	$(SIGNOFF) run $(LAYOUT_CORE) -j $(JOBS)
	@echo "layout: ac and wake benches on the extracted core"
	$(SIGNOFF) sim signoff/rajamp.toml ac wake --corner tt,slow_cold,fast_hot -j $(JOBS) --out $(LAYOUT_SIM)
	@echo "layout: figures from $(LAYOUT_SIM)/spec/values.csv"
	@column -s, -t < $(LAYOUT_SIM)/spec/values.csv

.DEFAULT_GOAL := $(layout_default_goal)
