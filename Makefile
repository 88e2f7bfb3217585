# ============================================================================
# Makefile: Enacel build, simulation and sign-off
# ============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/enacel.toml
CORNER  ?= typ

.PHONY: all sim bench budget gmid pytest signoff test clean

all: budget sim

# ----------------------------------------------------------------------------
# main job: the modulator at typical, three inputs
# ----------------------------------------------------------------------------
sim:
	$(SIGNOFF) sim $(CONFIG) modulator --corner $(CORNER) --at dcfs=-0.5,0,0.5 --samples 0

# one bench at one corner, for example: make bench BENCH=ota1_ac CORNER=slow
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ----------------------------------------------------------------------------
# design tables
# ----------------------------------------------------------------------------
budget:
	$(PYTHON) -m enacel.budget

gmid:
	$(PYTHON) -m enacel.gmid

# ----------------------------------------------------------------------------
# tests and sign-off
# ----------------------------------------------------------------------------
pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
