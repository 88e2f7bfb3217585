# ============================================================================
# Makefile: Enacel build, simulation and sign-off
# ============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/enacel.toml
CORNER  ?= typ

.PHONY: all sim bench crossed layout budget gmid pytest signoff test clean

all: budget sim

# ----------------------------------------------------------------------------
# main job: the modulator at typical, three inputs
# ----------------------------------------------------------------------------
sim:
	$(SIGNOFF) sim $(CONFIG) modulator --corner $(CORNER) --at dcfs=-0.5,0,0.5 --samples 0

# one bench at one corner, for example: make bench BENCH=ota1_ac CORNER=slow
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every block's short bench once at the crossed corners, outside CI
CROSSED := slow_cold_high,fast_hot_low,slow_mos_fast_rc,fast_mos_slow_rc,sf,fs
crossed:
	$(SIGNOFF) sim benches/crossed.toml ota1_ac ota2_ac clockgen comparator drivers \
	  dac2_timing bias integ2_step integ1 noise --corner $(CROSSED) --out build/crossed
	$(SIGNOFF) sim benches/crossed.toml offset --corner $(CROSSED) --samples 0 \
	  --at dcfs=0 --out build/crossed_offset

# ----------------------------------------------------------------------------
# drawn OTA1 core
# ----------------------------------------------------------------------------
layout: build/layout/ota_rfc.gds

build/layout/ota_rfc.gds: layout/ota_rfc.py
	$(PYTHON) layout/ota_rfc.py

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

signoff: layout
	$(SIGNOFF) run signoff/ota_rfc.toml
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
