# ---------------------------------------------------------------------------
# Makefile  REAPIA main job, tests and recorded runs
# ---------------------------------------------------------------------------
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SLOTRUN := build/signoff/reapia.sim.slot/spec/slot/tt
HEADER  := build/header_tt.spice
SEQDIR  := build/testmode
SEQLIB  := $(SEQDIR)/testmode_seq.so
SEQSRC  := benches/testmode_seq.sv rtl/reapia_seq.sv

# signoff's parallel runs: one a core, at most four. The clean-clone CI of
# commit dba2844 summed 198 core-minutes of ngspice runs (chop 95, gain 34,
# testmode 18, wake 15, slot 12, startup 11) in 51 minutes of wall time at four
# at once on this 8-core machine; at two at once that is about 100 minutes, near
# CI's limit of 120. Its gain runs took 73 s each at four at once, 85 s at two
# in a stopped run of 84d489d, so four at once spend no more core-minutes here.
# On a 2-core machine the CI takes two at once.
JOBS := $(shell n=$$(nproc 2>/dev/null || echo 1); [ $$n -gt 4 ] && n=4; echo $$n)

# python packages in a venv of the project's own; the bench posts that signoff
# starts find its python3 first on PATH
VENV       := build/venv
BASEPYTHON := $(shell command -v python3)
PYTHON     := $(CURDIR)/$(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: slot test unit signoff r3 duty sens sampler crossings tol stress clean layout layout-plot plots seq flow testmode-lib gain-mismatch

$(VENV)/installed: requirements.txt
	@[ -n "$(BASEPYTHON)" ] || { echo "python3 is not installed"; exit 1; }
	$(BASEPYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# one measurement slot at tt (with the drawn core, so make layout first)
slot: $(VENV)/installed layout
	$(SIGNOFF) sim signoff/reapia.toml slot --corner tt --samples 0
	cp $(SLOTRUN)/slot.png build/slot_tt.png
	@echo "plot of both outputs: build/slot_tt.png"

# unit tests, then every configuration, then what is still open
test: unit signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

unit: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/installed layout $(SEQLIB)
	@for config in $(CONFIGS); do \
	    echo "---- $(SIGNOFF) run $$config ----"; \
	    $(SIGNOFF) run -j $(JOBS) $$config || exit 1; \
	done

# the sequencer's RTL bench and reset test in Icarus
seq:
	sh benches/seq.sh seqtb
	sh benches/seq.sh seqreset

# full-scale gain error under mismatch (design review D5, fresh review F4), not in
# CI: the gain bench at codes 0 and 5, 30 samples at ss_cold and at ss_hot on
# the drawn core (120 runs of about 80 s, about 160 core-minutes), then mean and
# mean +/- 3 sigma of the gain error and the output common mode
GMMJOBS ?= $(JOBS)
gain-mismatch: $(VENV)/installed layout
	rm -rf build/gain_mismatch
	$(SIGNOFF) sim mismatch/gain.toml gain --corner ss_cold,ss_hot --at code=0,5 --samples 30 \
	    --out build/gain_mismatch -j $(GMMJOBS) > build/gain_mismatch.log 2>&1 || \
	    { tail -n 20 build/gain_mismatch.log; echo "gain-mismatch: signoff sim failed"; exit 1; }
	$(PYTHON) -m reapia.spread build/gain_mismatch/spec/gain --samples 30 \
	    --figure gain_error_db --figure out_cm_mv > build/gain_mismatch_figures.txt; \
	    st=$$?; cat build/gain_mismatch_figures.txt; exit $$st

# the sequencer through OpenROAD on sky130hd (about 1.7 CPU-minutes)
flow:
	sh flow/run.sh

# the sequencer as the testmode bench's d_cosim library, which the deck loads
# from $$ROOT/build/testmode. vlnggen names its library after the first .v
# source (with .sv sources only it writes ".so"), and ngspice exits with 0 when
# Verilator fails, so the target checks for the library and renames it.
testmode-lib: $(SEQLIB)

$(SEQLIB): $(SEQSRC)
	@mkdir -p $(SEQDIR)
	rm -rf $(SEQDIR)/_obj_dir $(SEQDIR)/.so $@
	cd $(SEQDIR) && ngspice vlnggen -- --top-module testmode_seq $(addprefix $(CURDIR)/,$(SEQSRC)) \
	    > vlnggen.log 2>&1 || { tail -n 20 vlnggen.log; exit 1; }
	@[ -s $(SEQDIR)/.so ] || { tail -n 20 $(SEQDIR)/vlnggen.log; echo "testmode-lib: vlnggen wrote no library"; exit 1; }
	mv $(SEQDIR)/.so $@

# code change, then test entry, while enabled (plain ngspice at tt)
$(HEADER): benches/header.spice.in
	@mkdir -p build
	sed -e 's|@PDK_ROOT@|$(PDK_ROOT)|g' $< > $@

r3: $(HEADER) $(VENV)/installed
	@mkdir -p build/r3
	cp benches/r3.sp build/r3/r3.sp
	cp benches/spiceinit build/r3/.spiceinit
	cd build/r3 && ngspice -b r3.sp > r3.log 2>&1 || { tail -20 r3.log; exit 1; }
	$(PYTHON) -m reapia.post r3 --dir build/r3 | tee build/r3/figures.txt

# gain with a 2 pF sampler reset to vcm every cycle (review B1), gains 1 and 32,
# plain ngspice at tt
sampler: $(HEADER) $(VENV)/installed
	@pids=; for code in 0 5; do \
	    d=build/sampler$$code; mkdir -p $$d; cp benches/spiceinit $$d/.spiceinit; \
	    sed -e "s|^.param code = 5|.param code = $$code|" benches/sampler.sp > $$d/sampler.sp; \
	    grep -q "^.param code = $$code" $$d/sampler.sp || { echo "sampler: code not set"; exit 1; }; \
	    (cd $$d && ngspice -b sampler.sp > sampler.log 2>&1) & pids="$$pids $$!"; \
	done; failed=0; for p in $$pids; do wait $$p || failed=1; done; \
	[ $$failed = 0 ] || { tail -n 20 build/sampler*/sampler.log; echo "sampler: ngspice failed"; exit 1; }
	@for code in 0 5; do \
	    echo "code $$code:"; $(PYTHON) -m reapia.post sampler --dir build/sampler$$code || exit 1; \
	done | tee build/sampler_figures.txt

# each block's shortest bench at the range crossings beyond the sign-off corners
CROSSJOBS ?= 4
crossings: $(VENV)/installed
	$(SIGNOFF) sim crossings/crossings.toml slot pm cmpm startup sleep \
	    --corner ss_cold_hv,ff_hot_lv,ff_hot_rchigh,ss_cold_rclow \
	    --out build/crossings -j $(CROSSJOBS) | tee build/crossings_figures.txt

# device voltages of capnet's switch cells (design review D2, D3), plain ngspice
# outside CI: benches/stress.sp at gains 1 and 32 (codes 0 and 5), input common
# mode 0.3 and 1.1 V, at ff_hot and ss_cold, reltol 1e-5 and a 5 ns step limit.
# Each corner's header is the tt header with the locked corner's process,
# passives, supply and temperature, made as signoff makes its own (the kit's
# process section with its passive corner swapped in). reapia.stress reads the
# devices from the netlist, writes the save list into each run's deck and reads
# its waveforms; a violation is a figure, a failed run or parse fails the target.
# One run folder a run, STRESSJOBS at once; each run's wall time is in seconds.txt.
# Halving the step limit (STRESSSTEP=2.5n) at ff_hot, code 0, 1.1 V moved no
# device's peak by more than 1.3 mV (commit 573428d). The eight runs took 22.6
# core-minutes (commit 8c017a9).
STRESSDIR  ?= build/stress
STRESSNET  ?= netlist
STRESSJOBS ?= 2
STRESSSTEP ?= 5n
# corner:process:passives:vdd:temp, from signoff/reapia.limits.toml
STRESSCORNERS := ff_hot:ff:low:1.98:85 ss_cold:ss:high:1.62:-40
# corner:code:vicm
STRESSCASES ?= $(foreach c,ff_hot ss_cold,$(foreach k,0 5,$(foreach v,0.3 1.1,$(c):$(k):$(v))))
stress: $(VENV)/installed
	@rm -rf $(STRESSDIR) && mkdir -p $(STRESSDIR)
	@for c in $(STRESSCORNERS); do \
	    set -- $$(echo $$c | tr : ' '); h=$(STRESSDIR)/header_$$1.spice; \
	    sed -e 's|@PDK_ROOT@|$(PDK_ROOT)|g' -e "s|parameters_fet_tt|parameters_fet_$$2|" \
	        -e "s|corners/tt|corners/$$2|g" -e "s|res_nom|res_$$3|" -e "s|cap_nom|cap_$$3|" \
	        -e "s|res_typical__cap_typical|res_$$3__cap_$$3|g" \
	        -e "s|^\.temp 27$$|.temp $$5|" -e "s|^\.param vdd=1.8$$|.param vdd=$$4|" benches/header.spice.in > $$h; \
	    [ $$(grep -c -e "_$$2\.spice" -e "corners/$$2\.spice" -e "corners/$$2/" -e "res_$$3" -e "cap_$$3" -e "^\.temp $$5$$" -e "^\.param vdd=$$4$$" $$h) = 9 ] && \
	    ! grep -q -e '_tt' -e '/tt' -e 'nom' -e 'typical' $$h || { echo "stress: header $$1 not made"; exit 1; }; \
	done
	@for c in $(STRESSCASES); do \
	    set -- $$(echo $$c | tr : ' '); d=$(STRESSDIR)/$$1_code$$2_vicm$$3; mkdir -p $$d; \
	    cp benches/spiceinit $$d/.spiceinit; \
	    sed -e 's|^\.include ../netlist/reapia.spice|.include $(CURDIR)/$(STRESSDIR)/header_'$$1'.spice\n.include $(CURDIR)/$(STRESSNET)/reapia.spice|' \
	        -e "s|^\.param code = 0$$|.param code = $$2|" -e "s|^\.param vicm = 0.9$$|.param vicm = $$3|" \
	        -e "s|^\.tran 1n {tend} 0 5n$$|.tran 1n {tend} 0 $(STRESSSTEP)|" benches/stress.sp > $$d/stress.sp; \
	    [ $$(grep -c -e "header_$$1.spice" -e "^\.param code = $$2$$" -e "^\.param vicm = $$3$$" \
	        -e "^\.tran 1n {tend} 0 $(STRESSSTEP)$$" $$d/stress.sp) = 4 ] || { echo "stress: $$d/stress.sp not set"; exit 1; }; \
	    $(PYTHON) -m reapia.stress saves $$d/stress.sp $(STRESSNET)/reapia.spice > $$d/saves.log || \
	        { cat $$d/saves.log; exit 1; }; \
	done
	@for c in $(STRESSCASES); do set -- $$(echo $$c | tr : ' '); echo $$1_code$$2_vicm$$3; done | \
	    xargs -P $(STRESSJOBS) -I{} sh -c 'cd $(STRESSDIR)/{} && s=$$(date +%s.%N) && \
	        ngspice -b stress.sp > stress.log 2>&1; st=$$?; \
	        echo "$$(date +%s.%N) $$s" | awk "{ printf \"%.1f\n\", \$$1 - \$$2 }" > seconds.txt; \
	        [ $$st = 0 ] && [ -s stress.txt ] || { tail -n 20 stress.log; echo "stress: ngspice failed in {}"; exit 1; }' || \
	    { echo "stress: a run failed"; exit 1; }
	@for c in $(STRESSCASES); do \
	    set -- $$(echo $$c | tr : ' '); n=$$1_code$$2_vicm$$3; d=$(STRESSDIR)/$$n; \
	    echo "---- $$n: $$1, code $$2, vicm $$3 V, reltol 1e-5, step limit $(STRESSSTEP), schematic, $$(cat $$d/seconds.txt) s"; \
	    $(PYTHON) -m reapia.stress report $$d/stress.sp $(STRESSNET)/reapia.spice $$d/stress.txt --out $$d || exit 1; \
	done > $(STRESSDIR)/cases.txt; st=$$?; cat $(STRESSDIR)/cases.txt; [ $$st = 0 ] || { echo "stress: a parse failed"; exit 1; }
	@{ echo "---- worst over the cases"; \
	   $(PYTHON) -m reapia.stress worst $$(for c in $(STRESSCASES); do set -- $$(echo $$c | tr : ' '); echo $(STRESSDIR)/$$1_code$$2_vicm$$3; done) && \
	   cat $(STRESSDIR)/*/seconds.txt | awk '{ s += $$1 } END { printf "ngspice runs: %d, %.1f core-minutes\n", NR, s / 60 }'; \
	} > $(STRESSDIR)/worst.txt; st=$$?; cat $(STRESSDIR)/worst.txt; exit $$st

# tolerance check (design review C2): the chop bench (mismatch sample 1 of two at
# tt, deck at 1e-4) and the wake bench (ss_cold, deck at 1e-4) as signoff runs
# them, then each run.sp again at ten times tighter reltol, with the same ngspice
# start-up lines as signoff's runs
# (benches/spiceinit: sky130's hsa compatibility, one thread); a figure that moves
# by a tenth of its row's limit (offset 50 uV, ripple 50 mV, wake-up 60 us) or
# more fails the target
TOLDIR ?= build/tol
# bench:corner:samples:tighter reltol:figure:limit, ...
TOLCASES := chop:tt:1:1e-5:offset_uv:50 chop:tt:1:1e-5:ripple_mv:50 wake:ss_cold:0:1e-5:t_wake_us:60
tol: $(VENV)/installed layout
	@rm -rf $(TOLDIR) && mkdir -p $(TOLDIR)
	$(SIGNOFF) sim signoff/reapia.toml chop --corner tt --samples 2 --out $(TOLDIR)/chop -j 2 > $(TOLDIR)/chop.log
	$(SIGNOFF) sim signoff/reapia.toml wake --corner ss_cold --samples 0 --out $(TOLDIR)/wake -j 1 > $(TOLDIR)/wake.log
	@for b in chop:tt_sample_1:1e-5 wake:ss_cold:1e-5; do \
	    set -- $$(echo $$b | tr : ' '); run=$(TOLDIR)/$$1/spec/$$1/$$2; tight=$(TOLDIR)/$$1_tight; \
	    [ -f $$run/run.sp ] || { echo "tol: no run in $$run"; exit 1; }; \
	    rm -rf $$tight && cp -r $$run $$tight && rm -f $$tight/$$1.txt; \
	    cp benches/spiceinit $$tight/.spiceinit; \
	    sed -i -e "s|^\.control|.options reltol=$$3\n.control|" $$tight/run.sp; \
	    grep -q "^\.options reltol=$$3" $$tight/run.sp || { echo "tol: reltol not set"; exit 1; }; \
	done
	@pids=; for b in chop wake; do \
	    (cd $(TOLDIR)/$${b}_tight && ngspice -b run.sp > run.log 2>&1) & pids="$$pids $$!"; \
	done; failed=0; for p in $$pids; do wait $$p || failed=1; done; \
	[ $$failed = 0 ] || { tail -n 20 $(TOLDIR)/*_tight/run.log; echo "tol: ngspice failed"; exit 1; }
	@for c in $(TOLCASES); do \
	    set -- $$(echo $$c | tr : ' '); \
	    if [ $$3 = 0 ]; then run=$(TOLDIR)/$$1/spec/$$1/$$2; else run=$(TOLDIR)/$$1/spec/$$1/$$2_sample_$$3; fi; \
	    [ -d $$run ] || { echo "tol: no run in $$run"; exit 1; }; \
	    a=$$($(PYTHON) -m reapia.post $$1 --dir $$run | sed -n "s/^$$5 = //p"); \
	    b=$$($(PYTHON) -m reapia.post $$1 --dir $(TOLDIR)/$${1}_tight | sed -n "s/^$$5 = //p"); \
	    [ -n "$$a" ] && [ -n "$$b" ] || { echo "tol: no $$5 for $$1"; exit 1; }; \
	    echo "$$1 $$2 $$5 $$a $$b $$4 $$6"; \
	done > $(TOLDIR)/figures.txt
	@awk '{ move = $$5 - $$4; if (move < 0) move = -move; ok = (move < $$7 / 10); bad += !ok; \
	    printf "%-5s %-8s %-10s %12.4f at the deck, %12.4f at reltol %s, moved %.4f, a tenth of the limit %.1f: %s\n", \
	        $$1, $$2, $$3, $$4, $$5, $$6, move, $$7 / 10, ok ? "holds" : "FAILS" } \
	    END { if (NR != 3) { print "tol: " NR " figures, 3 expected"; exit 1 }; exit bad > 0 }' \
	    $(TOLDIR)/figures.txt > $(TOLDIR)/table.txt; st=$$?; cat $(TOLDIR)/table.txt; exit $$st

# chop-clock duty study (second review, case S1), plain ngspice at tt: the chop
# bench on a copy of the netlist with 1 mV in series with one OTA input gate,
# the clock at 49, 50 and 51% duty; the offset moves by the duty term alone
DUTIES := 49 50 51
duty: $(HEADER) $(VENV)/installed
	@rm -rf build/duty && mkdir -p build/duty/net
	cp netlist/*.spice build/duty/net/
	sed -i -e 's|^xm1    da    vgp   tail|xm1    da    vgpo  tail|' \
	    -e '/^xm1    da    vgpo/a vosx   vgpo  vgp   1m' build/duty/net/reapia_ota.spice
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

# one-gate offset sensitivity (design review C1), plain ngspice at tt: the chop
# bench without mismatch on copies of the netlist, each with 1 mV in series with
# the gate of one device (or one side's units) of a matched pair; the offset per
# mV is read against the copy with no source, and the share is that figure times
# sigma(Vt) of one side times sqrt(2), from the kit's Avt over sqrt(W L)
# A case whose instances hold a slash names a path from the file's own
# subcircuit down to one device (xap/xs5/xm: the array xap, its select xs5, that
# select's xm; each step a regular expression, whose matches at one step are
# instances of one subcircuit): each subcircuit on the path is copied under the
# name NAME_sens, the matched devices in the last copy get the source, and only
# the matched instances point at the copies, so the other members of the pair
# keep the original; units counts the devices so reached on one side. A
# boot cap (type c) gets no source: its width grows by 1% of its drawn width
# plus the kit's MIM edge (0.15 um), so its capacitance grows by exactly 1%, and
# its row reads offset per 1% of C and sigma(C) in %, from the kit's MIM
# matching over sqrt(W L) of the drawn width and length plus that edge.
# Kit values (models_global.spice, matching constants): nfet 3.356, pfet 5.856
# mV um; MIM 4.7e-3 um (0.47% um); MIM edge
# (parameters_cap_nom.spice, sw_cap_mim_dw) 0.15 um.
SENSDIR  ?= build/sens
SENSNET  ?= netlist
SENSJOBS ?= 3
AVT_N    := 3.36
AVT_P    := 5.86
AC_MIM   := 0.47
MIM_DW   := 0.15
# case:file:instances (regular expression, or a path):gate net:n, p or c
SENSCASES := \
	none:reapia_ota:-:-:n \
	input_pair:reapia_ota:xm1:vgp:n \
	pmos_sources:reapia_ota:xm3_[0-9]+:cmfb:p \
	pmos_cascode:reapia_ota:xm5:vcp:p \
	nmos_cascode:reapia_ota:xm7:vcn:n \
	nmos_sinks:reapia_ota:xm9_[0-9]+:ns:n \
	input_cascode:reapia_ota:xm11:vbc:n \
	ch3_switch:reapia_ota:xs1:qb:p \
	cmfb_sense:reapia_cmfb:xma2:vcm:n \
	ch1_pin_a:reapia_capnet:xch1/xm:g:n \
	ch1_pin_b:reapia_capnet:xch3/xm:g:n \
	ch1_boot_a:reapia_capnet:xch1/xcb:-:c \
	ch2_nfet_a:reapia_capnet:xcf1/xn:on:n \
	ch2_pfet_a:reapia_capnet:xcf1/xp:onb:p \
	ch2_nfet_b:reapia_capnet:xcf2/xn:on:n \
	ch2_pfet_b:reapia_capnet:xcf2/xp:onb:p \
	select_5:reapia_capnet:xap/xs5/xm:g:n \
	feedback_cap:reapia_capnet:xfp/xc:-:c \
	input_caps:reapia_capnet:xap/xu[0-9a-z]+/xc:-:c
sens: $(HEADER) $(VENV)/installed
	@rm -rf $(SENSDIR) && mkdir -p $(SENSDIR)
	@for c in $(SENSCASES); do \
	    set -- $$(echo "$$c" | tr : ' '); d=$(SENSDIR)/$$1; \
	    mkdir -p $$d/net; cp $(SENSNET)/*.spice $$d/net/; cp benches/spiceinit $$d/.spiceinit; \
	    case $$3 in */*) \
	        awk -v path=$$3 -v gate=$$4 -v type=$$5 -v top=$$2 -v dw=$(MIM_DW) -v out=$$d/devices.txt ' \
	            { line[NR] = $$0; code = $$0; sub(/;.*/, "", code); nf[NR] = split(code, f, " "); \
	              for (i = 1; i <= nf[NR]; i++) field[NR, i] = f[i] } \
	            /^\.subckt/ { cur = $$2; first[cur] = NR } \
	            /^\.ends/ && cur != "" { last[cur] = NR; cur = "" } \
	            END { \
	                depth = split(path, p, "/"); sub_[0] = top; \
	                if (!(top in last)) { print "no subcircuit " top > "/dev/stderr"; exit 1 } \
	                units = 1; \
	                for (k = 1; k <= depth; k++) { \
	                    count = 0; \
	                    for (i = first[sub_[k - 1]] + 1; i < last[sub_[k - 1]]; i++) \
	                        if (field[i, 1] ~ "^(" p[k] ")$$") { at[i] = k; count++; dev = i; \
	                            if (k < depth && sub_[k] != "" && field[i, nf[i]] != sub_[k]) { \
	                                print p[k] " names two subcircuits" > "/dev/stderr"; exit 1 } \
	                            if (k < depth) sub_[k] = field[i, nf[i]] } \
	                    if (!count) { print "no " p[k] " in " sub_[k - 1] > "/dev/stderr"; exit 1 } \
	                    if (k < depth && !(sub_[k] in last)) { print "no subcircuit " sub_[k] > "/dev/stderr"; exit 1 } \
	                    units *= count; \
	                } \
	                w = 0; l = 0; m = 1; \
	                for (i = 2; i <= nf[dev]; i++) { \
	                    if (field[dev, i] ~ /^w=/) { w = substr(field[dev, i], 3); wat = i } \
	                    if (field[dev, i] ~ /^l=/) l = substr(field[dev, i], 3); \
	                    if (field[dev, i] ~ /^mult=/) m = substr(field[dev, i], 6); \
	                } \
	                if (!(w > 0 && l > 0)) { print "no w and l on " path > "/dev/stderr"; exit 1 } \
	                area = (type == "c" ? (w + dw) * (l + dw) : w * l) * m * units; \
	                for (i = first[sub_[depth - 1]] + 1; i < last[sub_[depth - 1]]; i++) if (at[i] == depth) { \
	                    if (field[i, 2 + (type != "c")] == "") { print "no device line " i > "/dev/stderr"; exit 1 } \
	                    if (type == "c") { for (j = 2; j <= nf[i]; j++) if (field[i, j] ~ /^w=/) \
	                        field[i, j] = "w=" sprintf("%.6g", substr(field[i, j], 3) + 0.01 * (substr(field[i, j], 3) + dw)) } \
	                    else if (field[i, 3] != gate) { print path " has no gate " gate > "/dev/stderr"; exit 1 } \
	                    else field[i, 3] = "sens_" gate } \
	                for (i = 1; i <= NR; i++) \
	                    if (at[i] == 1) print join(i, sub_[1] "_sens"); else print line[i]; \
	                for (k = 1; k < depth; k++) { \
	                    field[first[sub_[k]], 2] = sub_[k] "_sens"; print join(first[sub_[k]], ""); \
	                    for (i = first[sub_[k]] + 1; i < last[sub_[k]]; i++) \
	                        if (at[i] == k + 1 && k + 1 < depth) print join(i, sub_[k + 1] "_sens"); \
	                        else if (at[i] == depth) print join(i, ""); else print line[i]; \
	                    if (k == depth - 1 && type != "c") print "vsens  sens_" gate " " gate " 1m"; \
	                    print ".ends"; \
	                } \
	                print units, area, w "/" l > out; \
	            } \
	            function join(i, name,   j, s) { \
	                if (name != "") field[i, nf[i]] = name; s = field[i, 1]; \
	                for (j = 2; j <= nf[i]; j++) s = s " " field[i, j]; return s }' \
	            $(SENSNET)/$$2.spice > $$d/net/$$2.spice || { echo "sens: $$1 not inserted"; exit 1; }; \
	        n=$$(echo $$3 | tr / ' ' | wc -w); \
	        [ $$(grep -c '^\.subckt [a-z0-9_]*_sens ' $$d/net/$$2.spice) = $$((n - 1)) ] && \
	        grep -q "^$${3%%/*} .*_sens$$" $$d/net/$$2.spice && \
	        { [ $$5 = c ] || grep -q "^vsens  sens_$$4 $$4 1m" $$d/net/$$2.spice; } && \
	        { [ $$5 != c ] || ! cmp -s $(SENSNET)/$$2.spice $$d/net/$$2.spice; } || \
	            { echo "sens: $$1 not inserted"; exit 1; } ;; \
	    *) if [ $$1 != none ]; then \
	        awk -v pattern="^($$3)$$" -v gate=$$4 -v out=$$d/devices.txt ' \
	            $$1 ~ pattern && $$3 == gate { \
	                w = 0; l = 0; k = 1; \
	                for (i = 4; i <= NF; i++) { \
	                    if ($$i ~ /^w=/) w = substr($$i, 3); \
	                    if ($$i ~ /^l=/) l = substr($$i, 3); \
	                    if ($$i ~ /^mult=/) k = substr($$i, 6); \
	                } \
	                $$3 = "sens_" gate; n++; area += w * l * k; wl = w "/" l; \
	            } \
	            /^\.ends/ && n && !done { print "vsens  sens_" gate " " gate " 1m"; done = 1 } \
	            { print } \
	            END { print n, area, wl > out }' $(SENSNET)/$$2.spice > $$d/net/$$2.spice; \
	        grep -q "^vsens  sens_$$4 $$4 1m" $$d/net/$$2.spice || { echo "sens: $$1 not inserted"; exit 1; }; \
	    fi ;; esac; \
	    sed -e 's|^.include ../netlist/reapia.spice|.include $(CURDIR)/$(HEADER)\n.include net/reapia.spice|' \
	        benches/chop.sp > $$d/chop.sp; \
	    grep -q '^\.options.*reltol=1e-[4-9]' $$d/chop.sp || \
	        sed -i -e 's|^\.include net/reapia.spice|&\n.options reltol=1e-4|' $$d/chop.sp; \
	    grep -q '^\.include net/reapia.spice' $$d/chop.sp || { echo "sens: netlist copy not included"; exit 1; }; \
	done
	@for c in $(SENSCASES); do echo $${c%%:*}; done | \
	    xargs -P $(SENSJOBS) -I{} sh -c 'cd $(SENSDIR)/{} && ngspice -b chop.sp > chop.log 2>&1' || \
	    { tail -n 20 $(SENSDIR)/*/chop.log; echo "sens: ngspice failed"; exit 1; }
	@for c in $(SENSCASES); do \
	    set -- $$(echo "$$c" | tr : ' '); \
	    offset=$$($(PYTHON) -m reapia.post chop --dir $(SENSDIR)/$$1 | sed -n 's/^offset_uv = //p'); \
	    [ -n "$$offset" ] || { echo "sens: no offset for $$1"; exit 1; }; \
	    if [ $$1 = none ]; then echo "$$1 $$offset 0 0 -"; \
	    else [ -s $(SENSDIR)/$$1/devices.txt ] || { echo "sens: no device sizes for $$1"; exit 1; }; \
	        echo "$$1 $$offset $$(cat $(SENSDIR)/$$1/devices.txt) $$5"; fi; \
	done > $(SENSDIR)/figures.txt
	@awk -v cases=$(words $(SENSCASES)) -v avtn=$(AVT_N) -v avtp=$(AVT_P) -v acmim=$(AC_MIM) ' \
	    BEGIN { avt["n"] = avtn; avt["p"] = avtp; avt["c"] = acmim } \
	    $$1 == "none" { base = $$2; seen = 1; printf "offset with no source: %.2f uV\n", base; \
	        printf "%-14s %5s %10s %14s %16s %10s\n", "device", "units", "W/L", "offset uV/mV", "sigma(Vt) mV", "share uV"; next } \
	    !seen || !($$6 in avt) || !($$4 > 0) { print "sens: no base or no sizes before " $$1; bad = 1; exit 1 } \
	    { per = $$2 - base; sigma = avt[$$6] / sqrt($$4); caps += ($$6 == "c"); \
	      share = (per < 0 ? -per : per) * sigma * sqrt(2); sum += share * share; \
	      printf "%-14s %5d %10s %14.2f %16.3f %10.2f\n", $$1, $$3, $$5, per, sigma, share } \
	    END { if (bad) exit 1; if (NR != cases) { print "sens: " NR " figures, " cases " expected"; exit 1 }; \
	        if (caps) print "(type c rows: offset uV per 1% of C, sigma(C) in %)"; \
	        printf "root sum of squares of the shares: %.1f uV\n", sqrt(sum) }' \
	    $(SENSDIR)/figures.txt > $(SENSDIR)/table.txt; st=$$?; cat $(SENSDIR)/table.txt; exit $$st

# the drawn core: layout/core.tcl in Magic (batch) writes build/layout/
# reapia_core.gds and .mag, which signoff/core.toml reads
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	@mkdir -p build/layout
	rm -f build/layout/reapia_core.gds build/layout/reapia_core.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/core.log 2>&1 || \
	    { tail -n 20 build/layout/core.log; echo "layout: magic failed"; exit 1; }
	@grep -q '^reapia_core: ' build/layout/core.log && [ -s build/layout/reapia_core.gds ] || \
	    { grep -i -A3 'error' build/layout/core.log | head -n 20; echo "layout: not written"; exit 1; }
	@grep '^reapia_core: ' build/layout/core.log

# plot of the drawn layers for the README and datasheet: layout/plot.py
# (KLayout's python module) writes doc/core_layout.png, which is committed
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/reapia_core.gds doc/core_layout.png

# the datasheet's model plots at tt (model/plots.py: doc/model_staircase.png,
# model_noise.png and model_slots.png, from one run of the model bench) and the
# routed sequencer (doc/seq_layout.png, from the flow's GDS); all are committed
PLOTRUN := build/plots/model/spec/model/tt
SEQGDS  := build/flow/orfs/results/sky130hd/reapia_seq/base/6_final.gds
plots: $(VENV)/installed layout
	rm -rf build/plots
	$(SIGNOFF) sim signoff/reapia.toml model --corner tt --out build/plots/model -j 1
	$(PYTHON) -m model.plots $(PLOTRUN) doc
	sh flow/run.sh
	$(KLAYOUT_PYTHON) layout/plot.py $(SEQGDS) doc/seq_layout.png \
	    "make plots, from the GDS of the sequencer's OpenROAD flow, flow/run.sh"

clean:
	rm -rf build
