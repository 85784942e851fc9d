# ---------------------------------------------------------------------------
# Makefile  REAPIA main job, tests and recorded runs
# ---------------------------------------------------------------------------
SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SLOTRUN := build/signoff/reapia.sim.slot/spec/slot/tt
HEADER  := build/header_tt.spice

.PHONY: slot test unit signoff r3 clean

# one measurement slot at tt
slot:
	$(SIGNOFF) sim signoff/reapia.toml slot --corner tt --samples 0
	cp $(SLOTRUN)/slot.png build/slot_tt.png
	@echo "plot of both outputs: build/slot_tt.png"

# unit tests, then every configuration, then what is still open
test: unit signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	    echo "---- $(SIGNOFF) run $$config ----"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

# code change, then test entry, while enabled (plain ngspice at tt)
$(HEADER): benches/header.spice.in
	@mkdir -p build
	sed -e 's|@PDK_ROOT@|$(PDK_ROOT)|g' $< > $@

r3: $(HEADER)
	@mkdir -p build/r3
	cp benches/r3.sp build/r3/r3.sp
	cp benches/spiceinit build/r3/.spiceinit
	cd build/r3 && ngspice -b r3.sp > r3.log 2>&1 || { tail -20 r3.log; exit 1; }
	$(PYTHON) -m reapia.post r3 --dir build/r3 | tee build/r3/figures.txt

clean:
	rm -rf build
