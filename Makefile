# ORATA: build, main job and tests
PYTHON ?= python3
INTERVAL ?= 2.5n
CORNER ?= tt
STEP ?= 30p
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ff_hot

.PHONY: all layout implants layout-plot layout-delay convert unit signoff pending test review supply cpu stepcap clean

all: $(CORNERS:%=build/corners/%.spice) layout

build/corners/%.spice: char/corner.py signoff/orata.limits.toml
	@mkdir -p $(@D)
	$(PYTHON) char/corner.py $* > $@

# Drawn amplifier cells, one GDS each (doc/layout.md)
layout:
	$(PYTHON) layout/tda_core.py build/layout

# Implant enclosure of diffusion and tap (nsd.5a, psd.5a) on each drawn cell, a rule that the
# kit's KLayout deck here does not hold (doc/layout.md)
implants: layout
	$(PYTHON) layout/implants.py build/layout/*.gds

# Picture of the drawn chain for the docs (doc/plots/tda_chain_layout.png)
layout-plot: layout
	$${PYTHON_EXE:-$(PYTHON)} layout/plot.py orata_tda_chain doc/plots/tda_chain_layout.png

# Stage delay of the drawn chain against its schematic at tt, one ngspice run
layout-delay: layout build/corners/tt.spice
	signoff extract signoff/orata_tda_core.toml orata_tda_chain
	sed 's/orata_tda_chain/orata_tda_chain_drawn/' build/extracted/orata_tda_chain.spice > build/layout/orata_tda_chain_drawn.spice
	ngspice -b layout/chain_delay.sp

# One conversion at one corner, with the trim and LSB of that corner's calibration
convert:
	ORATA_INTERVAL=$(INTERVAL) signoff sim signoff/orata.toml convert --corner $(CORNER) --samples 0 --out build/convert/$(CORNER)

unit:
	PYTHONPATH=model $(PYTHON) -m pytest -q tests

# A whole-channel ngspice run holds about 3.4 GB of memory, so six side by side stay inside
# the machine's 23 GB; with eight and no swap, the kernel's out-of-memory killer ended one.
JOBS ?= 6

signoff:
	@status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

# The pending list is printed whatever the verdict, and a failed sign-off still fails the target.
test: all unit implants
	@status=0; $(MAKE) --no-print-directory signoff || status=1; $(MAKE) --no-print-directory pending; exit $$status

# Rows too long for CI, judged from review/orata.toml (doc/review.md): the arming and window
# sweeps and the start-up from a supply ramp at each corner, and both amplifier benches at
# the two supply crossings, ss_cold at 1.9 V and ff_hot at 1.7 V
REVIEW := review/orata.toml

review:
	@status=0; for corner in $(CORNERS); do \
	    signoff sim $(REVIEW) arming window wake_ramp --corner $$corner --samples 0 --out build/review/$$corner || status=1; \
	done; exit $$status

supply:
	@status=0; \
	signoff sim $(REVIEW) tda_fine tda_wide --corner ss_cold --samples 0 --at vdd=1.9 --out build/supply/ss_cold_1v9 || status=1; \
	signoff sim $(REVIEW) tda_fine tda_wide --corner ff_hot --samples 0 --at vdd=1.7 --out build/supply/ff_hot_1v7 || status=1; \
	exit $$status

# Transistor-ns of each job of the last sign-off (or of the runs under SIGNOFF_OUT)
SIGNOFF_OUT ?= build/signoff
cpu:
	PYTHONPATH=model $(PYTHON) -m orata.cpu $(SIGNOFF_OUT)

# Every figure of tda_fine, tda_gain and linearity at tt at the 20 ps step cap and at STEP,
# too long for CI (doc/stepcap.md)
stepcap: build/corners/tt.spice
	PYTHONPATH=model $(PYTHON) -m orata.stepcap $(STEP)

clean:
	rm -rf build
