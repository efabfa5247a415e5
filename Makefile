# rota-logband

PDK_ROOT ?= /opt/pdk
CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
PASSIVES ?=
BENCHES = element element_loop loops filter_ac filter_tran filter_margins filter_thd filter_noise
CONFIG = signoff/rota_logband.toml
LAYOUT_CORNER ?= tt
BLOCK_BENCHES = bias_dc input_dc
SIMCONFIG = build/sim/rota_logband_sim.toml
BLOCKCONFIG = build/sim/rota_blocks_sim.toml

.PHONY: all sim blocks element layout lvs test signoff crossings

all: test

# run benches once at one point: $(1) configuration, $(2) extra bench file, $(3) benches
define run_point
	tclsh tools/simconfig.tcl $(CORNER) $(VDD) $(TEMP) $(1) "$(PASSIVES)" $(2)
	status=0; \
	for bench in $(3); do \
		echo "== $$bench at $(CORNER), $(VDD) V, $(TEMP) C"; \
		signoff sim $(1) $$bench --corner sim || status=1; \
	done; \
	exit $$status
endef

# every bench once at one point
sim:
	$(call run_point,$(SIMCONFIG),tb/margins.toml,$(BENCHES))

# the block benches once at one point
blocks:
	$(call run_point,$(BLOCKCONFIG),tb/blocks.toml,$(BLOCK_BENCHES))

# one element and its loopless device at tt
element:
	signoff sim $(CONFIG) element --corner tt

# draw the core from the kit's generators
# Magic exits 0 on a script error, so the old GDS is removed first and its absence fails the target.
layout:
	mkdir -p build/layout
	rm -f build/layout/rota_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/rota_core.tcl < /dev/null
	test -f build/layout/rota_core.gds

# DRC and LVS of the drawn core, and its extraction simulated at one corner
lvs:
	signoff run signoff/rota_core.toml --only drc,lvs,pex
	signoff sim signoff/rota_core.toml core_ac --corner $(LAYOUT_CORNER)

test:
	python3 -m pytest -v tests

signoff:
	signoff run $(CONFIG)

# the crossings of the ranges, outside sign-off
crossings:
	-$(MAKE) sim CORNER=ss VDD=1.62 TEMP=-40 > build/crossing_ss_cold.log
	-$(MAKE) sim CORNER=ff VDD=1.62 TEMP=85 > build/crossing_ff_hot_low_supply.log
	-$(MAKE) sim CORNER=ss VDD=1.8 TEMP=27 PASSIVES=low > build/crossing_ss_passives_low.log
	-$(MAKE) sim CORNER=ff VDD=1.8 TEMP=27 PASSIVES=high > build/crossing_ff_passives_high.log

# picture of the drawn core
.PHONY: plot-layout
plot-layout:
	klayout -zz -rd gds=build/layout/rota_core.gds -rd png=doc/rota_core_layout.png -r layout/plot.py
