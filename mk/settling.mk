# Settling sweep outside CI

.PHONY: settling

# Follower step at every sign-off corner into 2 to 10 pF
settling: build
	$(PYTHON) $(ROOT)/sweeps/settling.py --signoff $(SIGNOFF) --jobs $(JOBS) \
	  --out build/sweeps/settling --image doc/datasheet_settling.png
