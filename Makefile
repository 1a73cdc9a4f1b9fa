PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCH ?= lobuf

.PHONY: typ test pytest signoff block modeswitch kick layout-gds layout pex model sweep-if p1db-full datasheet clean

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

# the drawn core: layout/core.py draws build/layout/core.gds from IHP's PCells, with the sizes of ip/*.spice
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KIT_DRC := $(KIT_KLAYOUT)/tech/drc/run_drc.py

layout-gds:
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/core.py

# and the kit's KLayout DRC, main and extra rules, on one thread, without the density rules of a whole
# die; the deck exits 1 on any violation (report in build/layout/drc)
layout: layout-gds
	rm -rf build/layout/drc
	$(PYTHON) $(KIT_DRC) --path=build/layout/core.gds --topcell=core --run_dir=build/layout/drc --mp=1 --density_thr=1 --no_density

# LVS and C-only extraction through signoff (build/signoff/core/netlists/core.spice), then conv and
# ifac at tt with the extracted core; the sim exits 1 on a missed row, which the redesign may give, so
# its status is left to the figures, which both runs must print
pex: layout-gds
	$(SIGNOFF) run signoff/core.toml --only lvs,pex
	rm -rf build/pex
	-$(SIGNOFF) sim signoff/core.toml conv --corner tt --out build/pex/conv
	-$(SIGNOFF) sim signoff/core.toml ifac --corner tt --out build/pex/ifac
	@grep -qs "^gain_db = " build/pex/conv/spec/conv/tt/post.log && grep -qs "^flat_db = " build/pex/ifac/spec/ifac/tt/post.log \
		|| { echo "make pex: conv or ifac printed no figures; see build/pex" >&2; exit 1; }

model:
	@echo "make model: the Python model (jacmix.model) is not built yet; see signoff/pending" >&2
	@exit 1

sweep-if p1db-full datasheet:
	@echo "make $@: the long sweeps and the datasheet are not built yet; see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
