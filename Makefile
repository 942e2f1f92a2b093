SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
CONFIG := signoff/rotiq.toml
BENCH ?= packet
CORNER ?= tt
PYTHON ?= python3

.PHONY: all deps rtl synth bench trim overload headroom crossings layout layout-plot pytest signoff test clean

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

bench: deps all layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

trim: deps all layout
	signoff sim $(CONFIG) trim --corner $(CORNER)

# outside CI: bursts at tt and ss_cold and en held low at tt, on the schematic netlists
overload: deps rtl
	$(PYTHON) -m rotiq.overload

headroom: deps
	$(PYTHON) -m rotiq.headroom

# outside CI: each block's shortest bench at the crossings of the specification's ranges, with the drawn core extracted
crossings: deps all layout
	signoff extract signoff/core.toml removal replica
	$(PYTHON) -m rotiq.crossings

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout:
	mkdir -p build/layout
	$(KLAYOUT) -r layout/core.py -rd out=build/layout

layout-plot: layout
	$(KLAYOUT) -r layout/plot.py -rd out=build/layout -rd png=doc/plots/removal_layout.png
	$(KLAYOUT) -r layout/plot.py -rd out=build/layout -rd cell=replica -rd png=doc/plots/replica_layout.png

pytest: deps
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: deps all layout
	start=$$(date +%s); status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=$$?; done; \
	echo "signoff wall time: $$(( $$(date +%s) - start )) s"; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

test: pytest signoff

clean:
	rm -rf build
