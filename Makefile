SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
CONFIG := signoff/rotiq.toml
BENCH ?= packet
CORNER ?= tt
PYTHON ?= python3

.PHONY: all deps rtl synth bench trim pytest signoff test clean

all: rtl synth

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

rtl:
	$(MAKE) -C rtl vvp

synth:
	$(MAKE) -C rtl synth

bench: deps rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

trim: deps rtl
	signoff sim $(CONFIG) trim --corner $(CORNER)

pytest: deps
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: deps all
	start=$$(date +%s); status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=$$?; done; \
	echo "signoff wall time: $$(( $$(date +%s) - start )) s"; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

test: pytest signoff

clean:
	rm -rf build
