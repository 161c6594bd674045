# Ebemix make targets

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
BENCHES_TT := conv loft ripple vbloop startup noise gainterms switching \
	lo_buffer_block vb_bias_block if_buffer_block

.PHONY: all tt test layout rules picture signoff unit lock clean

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
