# ---------------------------------------------------------------------------
# Makefile  REAPIA main job, tests and recorded runs
# ---------------------------------------------------------------------------
SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SLOTRUN := build/signoff/reapia.sim.slot/spec/slot/tt
HEADER  := build/header_tt.spice

.PHONY: slot test unit signoff r3 duty clean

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

# chop-clock duty study (second review, case S1), plain ngspice at tt: the chop
# bench on a copy of the netlist with 1 mV in series with one OTA input gate,
# the clock at 49, 50 and 51% duty; the offset moves by the duty term alone
DUTIES := 49 50 51
duty: $(HEADER)
	@rm -rf build/duty && mkdir -p build/duty/net
	cp netlist/*.spice build/duty/net/
	sed -i -e 's|^xm1    fa    vgp   tail|xm1    fa    vgpo  tail|' \
	    -e '/^xm1    fa    vgpo/a vosx   vgpo  vgp   1m' build/duty/net/reapia_ota.spice
	@grep -q '^vosx' build/duty/net/reapia_ota.spice || { echo "duty: OTA offset not inserted"; exit 1; }
	@for d in $(DUTIES); do \
	    mkdir -p build/duty/d$$d; cp benches/spiceinit build/duty/d$$d/.spiceinit; \
	    sed -e 's|^.include ../netlist/reapia.spice|.include ../../header_tt.spice\n.include ../net/reapia.spice|' \
	        -e "s|2n 2n 498n 1u)|2n 2n $$((10 * d - 2))n 1u)|" benches/chop.sp > build/duty/d$$d/chop.sp; \
	    grep -q "$$((10 * d - 2))n 1u)" build/duty/d$$d/chop.sp || { echo "duty: clock not set"; exit 1; }; \
	done
	@pids=; for d in $(DUTIES); do \
	    (cd build/duty/d$$d && ngspice -b chop.sp > chop.log 2>&1) & pids="$$pids $$!"; \
	done; failed=0; for p in $$pids; do wait $$p || failed=1; done; \
	[ $$failed = 0 ] || { tail -n 20 build/duty/d*/chop.log; echo "duty: ngspice failed"; exit 1; }
	@for d in $(DUTIES); do \
	    echo "duty $$d%:"; $(PYTHON) -m reapia.post chop --dir build/duty/d$$d || exit 1; \
	done > build/duty/figures.txt
	@cat build/duty/figures.txt

clean:
	rm -rf build
