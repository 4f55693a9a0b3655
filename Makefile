SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typ_1p20V_27C

.PHONY: test pytest signoff typical ladder crossings layout routed plots

test: layout pytest signoff

pytest:
	python3 -m pytest -q tests

# Every configuration runs whole. The last line of each log is its verdict.
signoff:
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

typical: layout
	signoff sim signoff/kimladder.toml tones --corner $(CORNER)

# Integrator 4 as drawn, with its own latch-up and wide-line checks.
layout:
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/kl_integrator4.py

ladder:
	python3 circuit/ladder.py > circuit/kl_ladder.txt

# Each block's shortest bench at the crossings that the corners leave out, outside CI. It
# takes about an hour on two cores and rewrites doc/crossings.rst.
crossings:
	python3 -m kimladder.crossings

# The phase generator through the kit's OpenROAD flow, then its routed netlist with wire
# capacitance, which circuit/kl_phases_routed.spice holds.
routed:
	python3 -m kimladder.flow --work build/flow
	python3 flow/routed_netlist.py --pdk-root $$PDK_ROOT

# The datasheet's plots from the out folder of a whole signoff run of signoff/kimladder.toml.
RUN ?= build/signoff/kimladder
plots:
	python3 doc/plots.py --run $(RUN)
