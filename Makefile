# rota-logband

CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
BENCHES = element element_loop loops filter_ac filter_tran filter_thd filter_noise
CONFIG = signoff/rota_logband.toml
SIMCONFIG = build/sim/rota_logband_sim.toml

.PHONY: all sim element test signoff

all: test

# every bench once at one point
sim:
	tclsh tools/simconfig.tcl $(CORNER) $(VDD) $(TEMP) $(SIMCONFIG)
	for bench in $(BENCHES); do \
		echo "== $$bench at $(CORNER), $(VDD) V, $(TEMP) C"; \
		signoff sim $(SIMCONFIG) $$bench --corner sim || exit 1; \
	done

# one element and its loopless device at tt
element:
	signoff sim $(CONFIG) element --corner tt

test:
	python3 -m pytest -v tests

signoff:
	signoff run $(CONFIG)
