# petal-clamp

SIGNOFF ?= signoff
CONFIG  := signoff/petal_clamp.toml
PYTHON  ?= python3

KV     ?= 2
CORNER ?= tt
TEMP   ?=
VDD    ?= 5.5
TRISE  ?= 1us

include mk/logic.mk
include mk/layout.mk

.PHONY: all setup build sim hbm ramp selftest rsource-sweep crossings layout extract model-check flow test test-measure signoff pending

all: build

# system and Python packages that the targets use
setup:
	bash scripts/setup.sh

# build everything that the benches load
build: logic-build layout-build
	$(PYTHON) scripts/gen_top.py --output build/petal_clamp.generated.spice
	@cmp -s build/petal_clamp.generated.spice spice/petal_clamp.spice \
		|| { echo "build: spice/petal_clamp.spice differs from what scripts/gen_top.py types out"; exit 1; }

# whole clamp, 2 kV zap at typical
sim: build
	$(SIGNOFF) sim $(CONFIG) hbm2kv --corner tt $(SIGNOFF_SIM_ARGS)

# value checks and corner choice for hbm, ramp and selftest
PICK := $(PYTHON) scripts/pick_corner.py --config signoff/petal_clamp.limits.toml

# more options for signoff sim, such as -j 2 or --out
SIGNOFF_SIM_ARGS ?=

# zap at any kV through hbm2kv's kv parameter, at the corner of a process nearest TEMP
hbm: build
	@settings=$$($(PICK) --target "make hbm" --corner='$(CORNER)' $(if $(TEMP),--temp='$(TEMP)') --kv='$(KV)') || exit 1; \
	echo "$(SIGNOFF) sim $(CONFIG) hbm2kv $$settings $(SIGNOFF_SIM_ARGS)"; \
	$(SIGNOFF) sim $(CONFIG) hbm2kv $$settings $(SIGNOFF_SIM_ARGS)

# power-up at typical, a ramp of TRISE and one ten times longer
ramp: build
	@settings=$$($(PICK) --target "make ramp" --corner=tt --vdd='$(VDD)' --trise='$(TRISE)') || exit 1; \
	echo "$(SIGNOFF) sim $(CONFIG) ramp $$settings $(SIGNOFF_SIM_ARGS)"; \
	$(SIGNOFF) sim $(CONFIG) ramp $$settings $(SIGNOFF_SIM_ARGS)

# tester sequence at the corner of a process nearest TEMP
selftest: build
	@settings=$$($(PICK) --target "make selftest" --corner='$(CORNER)' $(if $(TEMP),--temp='$(TEMP)')) || exit 1; \
	echo "$(SIGNOFF) sim $(CONFIG) selftest $$settings $(SIGNOFF_SIM_ARGS)"; \
	$(SIGNOFF) sim $(CONFIG) selftest $$settings $(SIGNOFF_SIM_ARGS)

# self-test over the source path's resistance at tt and ss_hot, into doc/rsource_sweep.md
RSOURCE_SWEEP_ARGS ?=

rsource-sweep: build
	$(PYTHON) scripts/rsource_sweep.py $(RSOURCE_SWEEP_ARGS)

# each block's short bench at the crossings of the ranges, outside sign-off
crossings: build
	$(PYTHON) scripts/crossings.py

# draw every cell, then extract each through its own configuration
layout: layout-build

extract: layout-build
	@test -n "$(LAYOUT_CELLS)" || { echo "make extract: no cell is drawn"; exit 1; }
	@for cell in $(LAYOUT_CELLS); do \
		echo "== signoff extract signoff/$$cell.toml"; \
		$(SIGNOFF) extract signoff/$$cell.toml || exit 1; \
	done

# the model against the blocks and the transistors, every corner
model-check: build
	$(SIGNOFF) sim $(CONFIG) model $(SIGNOFF_SIM_ARGS)

# the logic through the kit's OpenROAD flow, routed and timed at slow and fast
flow:
	$(SIGNOFF) sim $(CONFIG) flow $(SIGNOFF_SIM_ARGS)

# measurement scripts' own tests
test-measure:
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff: build
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml|*/corners.toml) continue;; esac; \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log; \
		tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: build logic-test logic-synth test-measure signoff pending
