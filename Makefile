PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCH ?= lobuf

.PHONY: typ test pytest signoff block modeswitch kick layout pex model sweep-if p1db-full datasheet clean

# whole mixer as schematic at typical, both modes, 0.5, 2 and 4 GHz IF
# the sim judges every run against the wide-mode 0.5 GHz rows and exits 1 on the narrow 4 GHz gain,
# so its status is left to the table, which fails unless all six runs gave a figure
typ:
	-$(SIGNOFF) sim signoff/mixer.toml conv --corner tt --schematic --at wide=1,0 --at fif=0.5g,2g,4g
	$(PYTHON) -m jacmix.tables typ

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# every configuration to its last line; SIGNOFF OPEN passes only with the pending list below
signoff:
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# one block testbench or the mode-change run at one corner, outside signoff
block:
	$(PYTHON) -m jacmix.blocks $(BENCH) $(CORNER)

modeswitch:
	$(PYTHON) -m jacmix.blocks modeswitch ss_cold
	$(PYTHON) -m jacmix.blocks modeswitch ff

kick:
	$(PYTHON) -m jacmix.blocks kick ff

layout pex:
	@echo "make $@: the core layout (layout/core.py), its DRC, LVS and extraction are not built yet; see signoff/pending" >&2
	@exit 1

model:
	@echo "make model: the Python model (jacmix.model) is not built yet; see signoff/pending" >&2
	@exit 1

sweep-if p1db-full datasheet:
	@echo "make $@: the long sweeps and the datasheet are not built yet; see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
