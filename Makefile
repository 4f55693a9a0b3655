SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typ_1p20V_27C

.PHONY: test pytest signoff typical ladder crossings

test: pytest signoff

pytest:
	python3 -m pytest -q tests

# Every configuration runs whole. The last line of each log is its verdict.
signoff:
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

typical:
	signoff sim signoff/kimladder.toml tones --corner $(CORNER)

ladder:
	python3 circuit/ladder.py > circuit/kl_ladder.txt
