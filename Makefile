# ------------------------------------------------------------------------------
# Makefile
# Layouts, netlists, tests and sign-off of willow
# ------------------------------------------------------------------------------

PYTHON  ?= python3
JOBS    ?= 2
KITS    := sky130 sg13g2
CONFIGS := primitives_sky130 primitives_sg13g2
# the conveyor runs on its schematic until its layout exists; its benches take
# longer than CI allows (doc/sizing_study.rst, section 6), so it has its own target
CONVEYOR := ccii_sky130 ccii_sg13g2
DEPS    := build/.deps

.PHONY: all layouts schematics sizing benches checks signoff conveyor study test clean

all: signoff

$(DEPS): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# every cell is drawn in its own empty run folder under build/KIT/run
layouts: $(DEPS)
	$(PYTHON) -m willow.build $(foreach kit,$(KITS),--kit $(kit)) --jobs $(JOBS)

# conveyor schematics rendered from the committed parameter files
schematics: $(DEPS)
	$(PYTHON) -m willow.blocks $(foreach kit,$(KITS),--kit $(kit))

# the parameter files are generated from the design choices and committed; this rewrites them
sizing: $(DEPS)
	$(PYTHON) -m willow.sizing $(foreach kit,$(KITS),--kit $(kit))

# the bench decks are generated and committed; this rewrites them
benches: $(DEPS)
	$(PYTHON) -m willow.build $(foreach kit,$(KITS),--kit $(kit)) --bench-only
	$(PYTHON) -m willow.decks $(foreach kit,$(KITS),--kit $(kit))

# own layout rules on every built cell that the catalog lists for them
CHECKS  = $(PYTHON) -m willow.checks all $(foreach kit,$(KITS),--kit $(kit)) --build build

checks: layouts
	$(CHECKS)

# every configuration runs even after one fails, and each prints its wall time
define SIGNOFF
	@status=0; \
	for config in $(1); do \
	    start=$$(date +%s); \
	    signoff run signoff/$$config.toml || status=1; \
	    echo "wall time of $$config: $$(( $$(date +%s) - start )) s"; \
	done; \
	exit $$status
endef

signoff: layouts schematics
	$(call SIGNOFF,$(CONFIGS))

conveyor: schematics
	$(call SIGNOFF,$(CONVEYOR))

# the sizing study's runs and tables; name the run with RUN=...
RUN ?= study
study: schematics
	$(PYTHON) -m willow.study $(foreach kit,$(KITS),--kit $(kit)) --run-name $(RUN) --out doc/sizing_study_tables.rst

test: layouts schematics
	$(PYTHON) -m pytest -q
	$(CHECKS)
	$(call SIGNOFF,$(CONFIGS))

clean:
	rm -rf build
