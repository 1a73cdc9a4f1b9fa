PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# the crossings and the block benches, outside CI
CROSSINGS := benches/crossings.toml
CORNER ?= tt
BENCH ?= lobuf
TYP_FIF ?= 0.5g,2g,4g
MODE ?= wide
JOBS ?= 4
# make typ's six runs, two at a time unless given
TYP_JOBS ?= 2
WIDE_wide := 1
WIDE_narrow := 0
SWEEP_CORNERS := tt,ss,ff
SWEEP_FIF := 0.1g,0.25g,0.5g,1g,2g,3g,4g
P1DB_CORNERS := tt,ss,ss_cold,ss_bcs,ff
P1DB_POWERS := -30,-24,-20,-17,-14,-12,-10,-7,-4,0

.PHONY: typ test pytest signoff block modeswitch kick layout-gds layout extract pex model sweep-if p1db-full record datasheet clean

# whole mixer as schematic at typical, both modes, conversion gain at each IF of TYP_FIF
# signoff sim holds every run to conv's rows, narrow mode and other IFs included, so its lines go to
# build/typ.log under a note; the table judges only the wide-mode 0.5 GHz run, and fails when any run
# gave no figure or the sim could not start
typ:
	@$(PYTHON) -m jacmix.arguments typ TYP_FIF="$(TYP_FIF)" TYP_JOBS="$(TYP_JOBS)"
	@mkdir -p build
	@rm -rf build/signoff/mixer.sim.conv
	@echo "make typ: conv at tt in both modes at $(TYP_FIF) IF, $(TYP_JOBS) runs at a time, about 12 minutes for the default six; the sim's own lines go to build/typ.log"
	@$(PYTHON) -m jacmix.tables typ-note > build/typ.log
	@$(SIGNOFF) sim signoff/mixer.toml conv --corner tt --schematic --samples 0 --at wide=1,0 --at fif=$(TYP_FIF) -j $(TYP_JOBS) \
		>> build/typ.log 2>&1; status=$$?; \
	if [ $$status -gt 1 ]; then tail -n 20 build/typ.log >&2; exit $$status; fi
	@$(PYTHON) -m jacmix.tables typ $(TYP_FIF)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# every configuration to its last line: mixer and core on the drawn and extracted core, startup on
# the schematic; SIGNOFF OPEN passes only with the pending list below
signoff: extract
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# one bench of $(CROSSINGS) (a block bench, or any bench of signoff/mixer.toml) at one of its
# corners: the locked ones or the crossings
block:
	@$(PYTHON) -m jacmix.arguments block BENCH="$(BENCH)" CORNER="$(CORNER)"
	$(SIGNOFF) sim $(CROSSINGS) $(BENCH) --corner $(CORNER) --schematic --samples 0

# WIDE toggled both ways with the LO running, at ss_cold and ff
modeswitch:
	$(SIGNOFF) sim $(CROSSINGS) modeswitch --corner ss_cold,ff --schematic -j 2

kick:
	$(SIGNOFF) sim $(CROSSINGS) kick --corner ff --schematic

# the drawn core: layout/core.py draws build/layout/core.gds from IHP's PCells, with the sizes of ip/*.spice
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KIT_DRC := $(KIT_KLAYOUT)/tech/drc/run_drc.py

# IHP's PCell library writes its preprocessed modules under fixed names in the temporary folder, so
# two layout runs at once (the builds of two faults) remove each other's files; each run takes a
# temporary folder of its own
layout-gds:
	tmp=$$(mktemp -d) && KLAYOUT_PATH=$(KIT_KLAYOUT) TMPDIR=$$tmp klayout -zz -r layout/core.py; \
	status=$$?; rm -rf "$$tmp"; exit $$status

# and the kit's KLayout DRC, main and extra rules, on one thread, without the density rules of a whole
# die; the deck exits 1 on any violation (report in build/layout/drc)
layout: layout-gds
	rm -rf build/layout/drc
	$(PYTHON) $(KIT_DRC) --path=build/layout/core.gds --topcell=core --run_dir=build/layout/drc --mp=1 --density_thr=1 --no_density

# Magic's C-only extraction of the core through signoff (layout/extract.toml, which judges nothing),
# with each transistor's fingers merged back into one device (build/layout/core.pex.spice): the
# netlist that signoff/core.toml and signoff/mixer.toml simulate and match against the schematic
extract: layout-gds
	$(SIGNOFF) extract layout/extract.toml core
	$(PYTHON) -m jacmix.pexmerge build/extracted/core.spice build/layout/core.pex.spice

# LVS and extraction through signoff, then conv and ifac at tt with the extracted core; the sim exits
# 1 on a missed row, so its status is left to the figures, which both runs must print
pex: extract
	$(SIGNOFF) run signoff/core.toml --only lvs,pex
	rm -rf build/pex
	-$(SIGNOFF) sim signoff/core.toml conv --corner tt --out build/pex/conv
	-$(SIGNOFF) sim signoff/core.toml ifac --corner tt --out build/pex/ifac
	@grep -qs "^gain_db = " build/pex/conv/spec/conv/tt/post.log && grep -qs "^flat_db = " build/pex/ifac/spec/ifac/tt/post.log \
		|| { echo "make pex: conv or ifac printed no figures; see build/pex" >&2; exit 1; }

# the model bench of signoff/mixer.toml at one corner and mode, with the core extracted: the model's
# IF response, compression, supply coupling and noise from block simulations at that corner, and its
# gain against the whole mixer's transient at 2 GHz IF (build/model.log, the plot in build/model)
model:
	@$(PYTHON) -m jacmix.arguments model MODE="$(MODE)" CORNER="$(CORNER)"
	@$(MAKE) --no-print-directory extract
	@rm -rf build/model
	@echo "make model: the model bench at $(CORNER) in $(MODE) mode, about 6 minutes after the extraction; the log is build/model.log"
	@$(SIGNOFF) sim $(CROSSINGS) model --corner $(CORNER) --samples 0 --at wide=$(WIDE_$(MODE)) --out build/model > build/model.log 2>&1; \
	status=$$?; if [ $$status -gt 1 ]; then tail -n 20 build/model.log >&2; exit $$status; fi
	@$(PYTHON) -m jacmix.modelbench show build/model "$(MODE)" "$(CORNER)"

# conversion gain by transient against IF in both modes at tt, ss and ff, with the core extracted;
# an hour or more on 4 workers. The table and plot are written even when a point fails, and then
# the target fails
SWEEP_IF_SIM := $(SIGNOFF) sim $(CROSSINGS) conv --corner $(SWEEP_CORNERS) --samples 0 --at wide=1,0 --at fif=$(SWEEP_FIF)
sweep-if:
	@$(PYTHON) -m jacmix.arguments sweep-if JOBS="$(JOBS)"
	@$(MAKE) --no-print-directory extract
	rm -rf build/sweep-if
	@mkdir -p results
	$(SWEEP_IF_SIM) --out build/sweep-if -j $(JOBS) > build/sweep-if.log 2>&1; \
	status=$$?; if [ $$status -gt 1 ]; then tail -n 20 build/sweep-if.log >&2; exit $$status; fi
	$(PYTHON) -m jacmix.sweeps if-response build/sweep-if $(SWEEP_CORNERS) $(SWEEP_FIF) results/sweep_if.csv doc/sweep_if.png \
		"$(SWEEP_IF_SIM)"

# conversion gain against RF input power at 0.5 GHz IF, wide mode, at the five corners, with the
# core extracted, and each corner's input 1 dB compression point
P1DB_SIM := $(SIGNOFF) sim $(CROSSINGS) conv --corner $(P1DB_CORNERS) --samples 0 --at fif=0.5g --at prf=$(P1DB_POWERS)
p1db-full:
	@$(PYTHON) -m jacmix.arguments p1db-full JOBS="$(JOBS)"
	@$(MAKE) --no-print-directory extract
	rm -rf build/p1db-full
	@mkdir -p results
	$(P1DB_SIM) --out build/p1db-full -j $(JOBS) > build/p1db-full.log 2>&1; \
	status=$$?; if [ $$status -gt 1 ]; then tail -n 20 build/p1db-full.log >&2; exit $$status; fi
	$(PYTHON) -m jacmix.sweeps compression build/p1db-full $(P1DB_CORNERS) $(P1DB_POWERS) results/p1db_full.csv doc/p1db_full.png \
		"$(P1DB_SIM)"

# the figures of the last signoff run of each configuration, into results/ for the datasheet
record:
	$(PYTHON) -m jacmix.datasheet record

# doc/datasheet.rst from the recorded run and sweeps in results/ and the plots in doc/
datasheet:
	$(PYTHON) -m jacmix.datasheet build

clean:
	rm -rf build
