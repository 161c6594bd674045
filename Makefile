# Ebemix make targets

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
BENCHES_TT := conv loft ripple vbloop startup noise gainterms switching \
	lo_buffer_block vb_bias_block if_buffer_block

.PHONY: all tt test layout rules picture signoff unit lock clean crossings split times

all: tt

# the mixer at the typical corner, one bench at a time
tt:
	@for bench in $(BENCHES_TT); do \
	  signoff sim signoff/ebemix.toml $$bench --corner tt || exit 1; \
	done

# CI: the quad's layout and its two-rule check, sign-off on every configuration, then
# the unit tests; .ci/run then prints each bench's run time (make times)
test: layout rules signoff unit

# the quad's GDS from the kit's PCells
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout:
	klayout -zz -r layout/quad.py

rules: layout
	$(PYTHON) layout/check_rules.py build/layout/quad.gds

picture: layout
	klayout -zz -r doc/quad_layout.py

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

unit:
	$(PYTHON) -m pytest -q tests

# single-core run time of each bench in the last sign-off runs, and their sum
times:
	$(PYTHON) benches/bench_times.py build/signoff

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec

# crossings, once outside CI; the log is read into doc/crossings.rst
CROSS := crossings/ebemix.toml
JOBS ?= 8
CROSS_CORNERS := fs_cold,fs_hot,sf_cold,sf_hot,ff_hot_low,ss_cold_bcs,ff_cold_wcs,fs_cold_wcs
crossings: layout
	mkdir -p build/crossings
	signoff sim $(CROSS) conv ripple lo_buffer_block vb_bias_block if_buffer_block \
	  --corner $(CROSS_CORNERS) --samples 0 -j $(JOBS) --out build/crossings/blocks 2>&1 | tee build/crossings/blocks.log
	signoff sim $(CROSS) switching --corner ss_cold_high,ff_cold_wcs --samples 0 -j $(JOBS) \
	  --out build/crossings/ratings 2>&1 | tee build/crossings/ratings.log
	signoff sim $(CROSS) conv --corner ss_hot --samples 16 -j $(JOBS) \
	  --out build/crossings/seeds 2>&1 | tee build/crossings/seeds.log
	# the three start-up cases are single runs of about 13 minutes, so they run side by side
	signoff sim $(CROSS) startup --corner tt --at ramp=10n --out build/crossings/ramp_10n \
	  > build/crossings/ramp_10n.log 2>&1 & \
	signoff sim $(CROSS) startup --corner tt --at ramp=1u --out build/crossings/ramp_1u \
	  > build/crossings/ramp_1u.log 2>&1 & \
	signoff sim $(CROSS) startup --corner tt --at lo_delay=500n --out build/crossings/late_lo \
	  > build/crossings/late_lo.log 2>&1 & \
	wait; cat build/crossings/ramp_10n.log build/crossings/ramp_1u.log build/crossings/late_lo.log

# the supply split, once outside CI (doc/design_notes.rst): the ripple bench and the
# split deck with the tone on one path's supplies at a time, at ss_cold and fs_cold on
# the extracted quad. The ripple row misses at both, so signoff sim's exit 1 is let
# through; measure.py split fails when a run is missing or the all-toned case is more
# than 0.5 dB off the bench.
SPLIT := build/split
SPLIT_CORNERS := ss_cold fs_cold
SPLIT_CASES := all:31 lo_path:3 lo_buffer:1 kick_drivers:2 vb_bias:4 loads:8 if_buffer:16 \
  bias_and_buffer:20
SPLIT_JOBS ?= 4
comma := ,
empty :=
space := $(empty) $(empty)
split_label = $(word 1,$(subst :, ,$(1)))
split_code = $(word 2,$(subst :, ,$(1)))
split: SHELL := /bin/bash
split: layout
	mkdir -p $(SPLIT)
	signoff sim signoff/ebemix.toml ripple --corner $(subst $(space),$(comma),$(SPLIT_CORNERS)) \
	  -j $(SPLIT_JOBS) --out $(SPLIT)/bench 2>&1 | tee $(SPLIT)/bench.log; test $${PIPESTATUS[0]} -le 1
	signoff sim signoff/ebemix.toml split --corner $(subst $(space),$(comma),$(SPLIT_CORNERS)) \
	  --at toned=$(subst $(space),$(comma),$(foreach case,$(SPLIT_CASES),$(call split_code,$(case)))) \
	  -j $(SPLIT_JOBS) --out $(SPLIT)/cases 2>&1 | tee $(SPLIT)/cases.log; test $${PIPESTATUS[0]} -le 1
	$(MAKE) split_table

# signoff names each swept run's folder by the value as a real number (toned_31.0)
.PHONY: split_table
split_table: SHELL := /bin/bash
split_table:
	for corner in $(SPLIT_CORNERS); do \
	  $(PYTHON) benches/measure.py split $(SPLIT)/bench/spec/ripple/$$corner/ripple.dat \
	    $(foreach case,$(SPLIT_CASES),$(call split_label,$(case))=$(SPLIT)/cases/spec/split/$${corner}_toned_$(call split_code,$(case)).0/split.dat) \
	    | tee $(SPLIT)/$$corner.txt; test $${PIPESTATUS[0]} -eq 0 || exit 1; \
	done

# the transistor two-tone, once outside CI (doc/twotone.rst): tt, ss_cold and fs_cold at -25
# dBm per tone, the level of the model bench's two-tone, and 6 dB lower, to show that level on
# the 3:1 slope (EMF per half 25.15 and 12.60 mV), each run in its own folder with its log;
# the two levels of a corner run side by side, so at most 2 jobs
.PHONY: twotone
TWOTONE_CORNERS := tt ss_cold fs_cold
TWOTONE_LEVELS := m25:25.15m m31:12.60m
twotone: SHELL := /bin/bash
twotone: .SHELLFLAGS := -o pipefail -c
twotone: layout
	mkdir -p build/twotone
	@failed=; \
	for corner in $(TWOTONE_CORNERS); do \
	  running=; \
	  for level in $(TWOTONE_LEVELS); do \
	    name=$${corner}_$${level%%:*}; \
	    command="signoff sim signoff/ebemix.toml twotone --corner $$corner --at rf_emf=$${level#*:} -j 1 --out build/twotone/$$name"; \
	    { echo "+ $$command"; date -u; time $$command; } 2>&1 | tee build/twotone/$$name.log & \
	    running="$$running $$!:$$name"; \
	  done; \
	  for job in $$running; do wait $${job%%:*} || failed="$$failed $${job#*:}"; done; \
	done; \
	if [ -n "$$failed" ]; then echo "twotone failed:$$failed"; exit 1; fi

# the datasheet's plots, outside CI (doc/datasheet.rst): the runs they read go to
# build/plots with their logs, then one script a plot; CORNER_VALUES is the values.csv
# of a sign-off run, and the two-tone plot reads the runs of make twotone
.PHONY: plots
PLOTS := build/plots
PLOT_JOBS ?= 3
RF_SWEEP := 825meg,850meg,875meg,900meg,925meg,950meg,975meg,1000meg
CORNER_VALUES ?= build/signoff/ebemix/spec/values.csv
# signoff sim exits 1 when a row misses its limit, as the sidebands at ss_cold and the
# start-up overshoot do, so 1 is let through; each plot script fails on a waveform that
# is missing or ends before its tran's stop time
PLOT_SIM = signoff sim signoff/ebemix.toml
PLOT_STATUS = test $${PIPESTATUS[0]} -le 1
plots: SHELL := /bin/bash
plots: picture
	$(PYTHON) doc/plots/conversion_gain_corners.py $(CORNER_VALUES)
	mkdir -p $(PLOTS)
	$(PLOT_SIM) conv --corner tt --at rf_hz=$(RF_SWEEP) -j $(PLOT_JOBS) --out $(PLOTS)/conv_sweep \
	  2>&1 | tee $(PLOTS)/conv_sweep.log; $(PLOT_STATUS)
	for corner in tt ss_cold; do \
	  $(PLOT_SIM) ripple --corner $$corner -j 1 --out $(PLOTS)/ripple_$$corner \
	    2>&1 | tee $(PLOTS)/ripple_$$corner.log; $(PLOT_STATUS) || exit 1; \
	done
	$(PLOT_SIM) startup --corner tt -j 1 --out $(PLOTS)/startup_tt \
	  2>&1 | tee $(PLOTS)/startup_tt.log; $(PLOT_STATUS)
	$(PYTHON) doc/plots/conversion_gain_frequency.py $(PLOTS)/conv_sweep
	$(PYTHON) doc/plots/if_spectrum.py tt=$(PLOTS)/ripple_tt/spec/ripple/tt/ripple.dat \
	  ss_cold=$(PLOTS)/ripple_ss_cold/spec/ripple/ss_cold/ripple.dat
	$(PYTHON) doc/plots/vb_startup.py $(PLOTS)/startup_tt/spec/startup/tt/startup.dat \
	  $(PLOTS)/startup_tt/spec/startup/tt/startup_reference.dat
	$(PLOT_SIM) model --corner ss_cold -j 1 --out $(PLOTS)/model_ss_cold 2>&1 \
	  | tee $(PLOTS)/model_ss_cold.log; $(PLOT_STATUS)
	$(PYTHON) doc/plots/two_tone.py $(PLOTS)/model_ss_cold/spec/model/ss_cold \
	  build/twotone/ss_cold_m25 build/twotone/ss_cold_m31 --corner ss_cold
