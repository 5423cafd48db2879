# ------------------------------------------------------------------------------
# Makefile
# Layouts, netlists, tests and sign-off of willow
# ------------------------------------------------------------------------------

SHELL   := /bin/bash
PYTHON  ?= python3
JOBS    ?= 2
KITS    := sky130 sg13g2
CONFIGS := primitives_sky130 primitives_sg13g2
# CI judges the conveyor by the short form of each table; the full tables
# (make full) take longer than CI allows and close every design change
SHORT   := ccii_sky130_short ccii_sg13g2_short
FULL    := ccii_sky130 ccii_sg13g2
DEPS    := build/.deps

.PHONY: all layouts schematics sizing benches checks signoff configurations full full-run forms study \
        test unit rules clean

all: signoff

$(DEPS): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# every cell is drawn in its own empty run folder under build/KIT/run; ccii_top
# draws its primitives again inside its own Magic session
layouts: $(DEPS)
	$(PYTHON) -m willow.build $(foreach kit,$(KITS),--kit $(kit)) --jobs $(JOBS)
	$(PYTHON) -m willow.blocks $(foreach kit,$(KITS),--kit $(kit)) --layout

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

# every configuration runs even after one fails, and each prints its wall and
# CPU time; the CPU time counts every ngspice that signoff ran, so half of it
# bounds the time on 2 cores from below
define SIGNOFF
	@mkdir -p build/times; exec 4>&2; status=0; TIMEFORMAT='%R %U %S'; \
	for config in $(1); do \
	    { time signoff run signoff/$$config.toml 2>&4; } 2> build/times/$$config || status=1; \
	    read wall user system < build/times/$$config; \
	    echo "$$config: wall time $$wall s, CPU time $$(awk "BEGIN {print $$user + $$system}") s"; \
	done; \
	exit $$status
endef

signoff: layouts schematics
	@$(MAKE) --no-print-directory configurations

# the two checks that tie the short forms to the last recorded full run
forms: layouts schematics
	@status=0; \
	$(PYTHON) -m willow.full digest || status=1; \
	$(PYTHON) -m willow.full coverage || status=1; \
	exit $$status

# both full tables on what is built now, recorded in doc/full_runs under the
# name FULL_RUN; the inputs are digested before each run and must not change during it
FULL_RUN ?= full-$(shell date -u +%Y%m%d-%H%M)
full: layouts schematics
	@status=0; \
	for config in $(FULL); do \
	    $(PYTHON) -m willow.full inputs signoff/$$config.toml --out build/full/$$config.inputs.json || exit 1; \
	    $(MAKE) --no-print-directory full-run CONFIG=$$config | tee build/full/$$config.out; \
	    [ "$${PIPESTATUS[0]}" = 0 ] || status=1; \
	    read wall user system < build/times/$$config; \
	    $(PYTHON) -m willow.full record signoff/$$config.toml --run $(FULL_RUN) \
	        --inputs build/full/$$config.inputs.json --output build/full/$$config.out \
	        --values build/signoff/$$config/spec/values.csv \
	        --wall $$wall --cpu $$(awk "BEGIN {print $$user + $$system}") || status=1; \
	done; \
	exit $$status

full-run:
	$(call SIGNOFF,$(CONFIG))

# the sizing study's runs and tables; name the run with RUN=...
RUN ?= study
study: schematics
	$(PYTHON) -m willow.study $(foreach kit,$(KITS),--kit $(kit)) --run-name $(RUN) --out doc/sizing_study_tables.rst

# every part runs even after one fails (make -k), and the run fails if any did
test: layouts schematics
	@$(MAKE) --no-print-directory -k unit rules configurations forms

# the unit tests run in JOBS processes (pytest-xdist), each test file in one of
# them, so that a file's module fixtures and the sweep tables that its tests
# share are computed once
unit:
	$(PYTHON) -m pytest -q -n $(JOBS) --dist loadfile

rules:
	$(CHECKS)

configurations:
	$(call SIGNOFF,$(CONFIGS) $(SHORT))

clean:
	rm -rf build
