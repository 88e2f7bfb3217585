# ============================================================================
# Makefile: Enacel build, simulation and sign-off
# ============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/enacel.toml
CORNER  ?= typ

.PHONY: all sim bench crossed model_sweep plots logic flow layout budget gmid pytest signoff test clean

all: budget sim

# ----------------------------------------------------------------------------
# main job: the modulator at typical, three inputs
# ----------------------------------------------------------------------------
sim: layout
	$(SIGNOFF) sim $(CONFIG) modulator --corner $(CORNER) --at dcfs=-0.5,0,0.5 --samples 0

# one bench at one corner, for example: make bench BENCH=ota1_ac CORNER=slow
bench: layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every block's short bench once at the crossed corners, outside CI
CROSSED := slow_cold_high,fast_hot_low,slow_mos_fast_rc,fast_mos_slow_rc,sf,fs
crossed: layout
	$(SIGNOFF) sim benches/crossed.toml ota1_ac ota2_ac clockgen comparator drivers \
	  dac2_timing bias integ2_step integ1 noise --corner $(CROSSED) --out build/crossed
	$(SIGNOFF) sim benches/crossed.toml offset --corner $(CROSSED) --samples 0 \
	  --at dcfs=0 --out build/crossed_offset

# model sweep at slow on parameters from the block benches, outside CI
SWEEP := build/sweep
model_sweep: layout
	$(SIGNOFF) sim $(CONFIG) model_sndr --corner slow --out $(SWEEP)
	$(PYTHON) -m enacel.model logged $(SWEEP)/spec/model_sndr/slow/command.log \
	  $(SWEEP)/model_sndr_slow.json
	$(PYTHON) -m enacel.model sweep $(SWEEP)/model_sndr_slow.json doc/model_sweep.rst \
	  --folder $(SWEEP)/runs

# datasheet plots: OTA1 loop gain, density against dC at typ, model spectrum,
# offset DAC transfer
plots: layout
	$(PYTHON) -m enacel.plot_loop doc/plots/ota1_loop_gain.png --rerun
	$(SIGNOFF) sim $(CONFIG) modulator --corner typ --at dcfs=-0.5,0,0.5 --samples 0 \
	  --out build/plots/density
	$(PYTHON) -m enacel.plot_model density build/plots/density doc/plots/density_typ.png
	$(SIGNOFF) sim $(CONFIG) model_sndr --corner slow --out build/plots/sndr
	$(PYTHON) -m enacel.plot_model spectrum build/plots/sndr/spec/model_sndr/slow/command.log \
	  doc/plots/model_spectrum_slow.png
	$(SIGNOFF) sim $(CONFIG) ofsdac --corner typ,slow,fast,slow_cold --out build/plots/ofsdac
	$(PYTHON) -m enacel.plot_dac build/plots/ofsdac/spec/ofsdac/*/ofsdac_transfer.txt \
	  --out doc/plots/ofs_dac_transfer.png

# decimator: reset test and bench around the model in Icarus, then the flow
logic:
	$(SIGNOFF) sim $(CONFIG) decimator_reset decimator_bench --corner typ --out build/logic

flow:
	$(PYTHON) -m enacel.logic flow

# ----------------------------------------------------------------------------
# drawn cells: OTA1 core, first integrator's network, OTA2
# ----------------------------------------------------------------------------
DRAWN := ota_rfc integ1_sc ota_fc

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py layout/kit.py spice/%.sp
	$(PYTHON) layout/$*.py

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
	$(SIGNOFF) run signoff/integ1_sc.toml
	$(SIGNOFF) run signoff/ota_fc.toml
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
