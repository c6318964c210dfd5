PYTHON ?= python3
BUILD := build
SWEEP := tests/cases/sweep.toml
SOURCES := $(shell find lizprim -name '*.py')

.PHONY: all sweep pytest check-rings lvs-klayout signoff sweep-random sizing test lock clean

all: sweep

sweep: $(BUILD)/sweep/cells.toml

$(BUILD)/sweep/cells.toml: $(SWEEP) $(SOURCES)
	$(PYTHON) -m lizprim sweep $(SWEEP) -o $(BUILD)

pytest:
	$(PYTHON) -m pytest -q

check-rings: sweep
	$(PYTHON) -m lizprim.rings $(BUILD)/sweep/cells.toml $(BUILD)/gds

lvs-klayout: sweep
	$(PYTHON) -m lizprim.lvs_klayout $(BUILD)/sweep/cells.toml --views $(BUILD) -o $(BUILD)/lvs-klayout --pending signoff/pending

signoff: sweep
	signoff run signoff/primitives.toml

# A score outside CI, never a gate
sweep-random:
	$(if $(SEED),,$(error give the draw a seed: make sweep-random SEED=n))
	$(PYTHON) -m lizprim.random_sweep --seed $(SEED) -o $(BUILD)/random/$(SEED)

# Rewrites blocks/sicell/sizing.toml and doc/sizing.rst, about a quarter of an hour at 3 runs
sizing:
	$(PYTHON) blocks/sicell/sizing.py --work $(BUILD)/sizing

test: sweep pytest check-rings lvs-klayout signoff

# Copies the locked specification into the repository; never called from CI
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD)
