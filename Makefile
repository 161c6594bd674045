# Ebemix make targets

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
BENCHES_TT := conv loft ripple vbloop startup noise gainterms switching \
	lo_buffer_block vb_bias_block if_buffer_block

.PHONY: all tt test layout rules picture signoff unit lock clean crossings

all: tt

# the mixer at the typical corner, one bench at a time
tt:
	@for bench in $(BENCHES_TT); do \
	  signoff sim signoff/ebemix.toml $$bench --corner tt || exit 1; \
	done

# CI: the quad's layout and its two-rule check, sign-off on every configuration, then
# the unit tests, whose summary ends the log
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

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec

# crossings, once outside CI; the log is read into doc/crossings.rst
CROSS := crossings/ebemix.toml
JOBS ?= 8
CROSS_CORNERS := fs_cold,fs_hot,sf_cold,sf_hot,ff_hot_low,ss_cold_bcs,ff_cold_wcs
crossings: layout
	mkdir -p build/crossings
	signoff sim $(CROSS) conv lo_buffer_block vb_bias_block if_buffer_block \
	  --corner $(CROSS_CORNERS) --samples 0 -j $(JOBS) --out build/crossings/blocks 2>&1 | tee build/crossings/blocks.log
	signoff sim $(CROSS) conv --corner ss_hot --samples 16 -j $(JOBS) \
	  --out build/crossings/seeds 2>&1 | tee build/crossings/seeds.log
	for ramp in 10n 1u; do \
	  signoff sim $(CROSS) startup --corner tt --at ramp=$$ramp --out build/crossings/ramp_$$ramp \
	    2>&1 | tee build/crossings/ramp_$$ramp.log; \
	done
	signoff sim $(CROSS) startup --corner tt --at lo_delay=500n --out build/crossings/late_lo \
	  2>&1 | tee build/crossings/late_lo.log
