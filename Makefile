# ==============================================================================
# Makefile  netlists, simulations and tests of zanli-polyphase
# ==============================================================================
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

PYTHON   ?= .venv/bin/python
CONFIG   := signoff/zanli_polyphase.toml
CORNER   ?= tt
CELLS    := zp_ota zp_ota_acc zp_bias zp_vboost zp_clkgen zp_boost zp_sumdelay zp_adb zp_acc
NETLISTS := $(CELLS:%=build/netlists/%.spice)

.PHONY: all setup netlists sim bench block tone test signoff main clean

all: netlists

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
setup: .venv/done

.venv/done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Netlists from the schematics
# ------------------------------------------------------------------------------
netlists: $(NETLISTS)

build/netlists/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch) tools/netlist.py
	python3 tools/netlist.py build/netlists $*

# generated bench and figure
benches/stability.sp: tools/gen_stability.py $(NETLISTS)
	python3 tools/gen_stability.py

doc/timing.png: tools/plot_timing.py | .venv/done
	$(PYTHON) tools/plot_timing.py doc/timing.png

# ------------------------------------------------------------------------------
# Simulation and tests
# ------------------------------------------------------------------------------
# one bench at one corner, e.g. make bench BENCH=sfdr CORNER=tt
bench: netlists setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# one block bench at one corner, e.g. make block BENCH=delay_line CORNER=ss_cold
block: netlists
	python3 tools/run_block.py $(BENCH) $(CORNER)

# the whole-core tone run at one corner without the sign-off time limit, e.g.
# make tone CORNER=ss_cold (about two hours of CPU a corner)
tone: netlists setup
	python3 tools/run_block.py benches/sfdr.sp $(CORNER) --post "$(PYTHON) benches/sfdr_post.py"

# the whole core at typical, with its output spectrum
main: CORNER = tt
main: tone
	$(PYTHON) tools/plot_spectrum.py build/blocks/sfdr/tt doc/spectrum_tt.png

test: netlists setup
	$(PYTHON) -m pytest -q

signoff: netlists setup
	signoff run $(CONFIG)

clean:
	rm -rf build
