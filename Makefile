PYTHON ?= python3
BUILD := build
SWEEP := tests/cases/sweep.toml
SOURCES := $(shell find lizprim -name '*.py')

.PHONY: all sweep pytest signoff test lock clean

all: sweep

sweep: $(BUILD)/sweep/cells.toml

$(BUILD)/sweep/cells.toml: $(SWEEP) $(SOURCES)
	$(PYTHON) -m lizprim sweep $(SWEEP) -o $(BUILD)

pytest:
	$(PYTHON) -m pytest -q

signoff: sweep
	signoff run signoff/primitives.toml

test: sweep pytest signoff

# Copies the locked specification into the repository; never called from CI
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD)
