PYTHON ?= python3
IVERILOG ?= iverilog
JOBS ?= 8

GENERATED = ip/iref_core.spice ip/iref_outputs.spice ip/iref_sources.spice ip/iref_amp.spice benches/iref_top_loop.spice

.PHONY: all tables netlists check-netlists rtl layout layout-figure core core-rc test main logic flow signoff yield clean

all: tables check-netlists rtl layout

# gm/ID, PNP and resistor tables from the kit
tables:
	$(PYTHON) scripts/gmid_tables.py build/gmid

# regular netlists typed out by scripts
netlists:
	$(PYTHON) scripts/make_core.py ip/iref_core.spice
	$(PYTHON) scripts/make_outputs.py ip/iref_outputs.spice
	$(PYTHON) scripts/make_sources.py ip/iref_sources.spice
	$(PYTHON) scripts/make_amp.py ip/iref_amp.spice
	$(PYTHON) scripts/make_loop_top.py

check-netlists:
	mkdir -p build/generated/ip build/generated/benches
	$(PYTHON) scripts/make_core.py build/generated/ip/iref_core.spice
	$(PYTHON) scripts/make_outputs.py build/generated/ip/iref_outputs.spice
	$(PYTHON) scripts/make_sources.py build/generated/ip/iref_sources.spice
	$(PYTHON) scripts/make_amp.py build/generated/ip/iref_amp.spice
	$(PYTHON) scripts/make_loop_top.py build/generated/benches/iref_top_loop.spice
	for file in $(GENERATED); do cmp $$file build/generated/$$file || { echo "$$file is not what its script makes"; exit 1; }; done

# trim logic for ngspice's d_cosim
rtl: build/rtl/iref_trim_cosim.vvp

build/rtl/iref_trim_cosim.vvp: rtl/iref_trim_cosim.sv rtl/iref_trim.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -s iref_trim_cosim -o $@ rtl/iref_trim_cosim.sv rtl/iref_trim.sv

# drawn core, from the same constants as its netlist
layout: build/layout/iref_core.gds

build/layout/iref_core.gds: layout/draw_core.py layout/wiring.py scripts/make_core.py
	$(PYTHON) layout/draw_core.py $@

test: rtl
	$(PYTHON) -m pytest -q tests

# the whole circuit at the typical corner
main: rtl
	signoff sim signoff/iref.toml main --corner tt

# the trim logic's testbenches in Icarus
logic:
	signoff sim signoff/iref.toml logic

# the trim logic through the kit's OpenROAD flow, timed at the slow and fast corners
flow:
	$(PYTHON) -m measure.flow --out build/flow

signoff: all
	signoff run signoff/iref.toml -j $(JOBS)

layout-figure: layout
	$(PYTHON) layout/plot_core.py build/layout/iref_core.gds doc/figures/iref_core_layout.png

# the drawn core alone: DRC, LVS, extraction, its bench and its fault
core: layout
	signoff run signoff/iref_core.toml -j $(JOBS)

# Outside CI: the core bench over temperature on the resistance-and-capacitance extraction, then on
# the capacitance-only one that sign-off uses. Each RC point takes several minutes of ngspice.
CORE_TEMPS = -40,-15,10,35,60,85

core-rc: layout
	signoff sim layout/iref_core_rc.toml core --corner tt --at temp=$(CORE_TEMPS) --out build/core_rc -j $(JOBS)
	signoff sim signoff/iref_core.toml core --corner tt --at temp=$(CORE_TEMPS) --out build/core_c -j $(JOBS)

# Outside CI: the model bench at the three corners and the four crossings, then 1000 dies at each,
# every die trimmed at 27 C as the on-chip search does and held to 1.5 % from -40 to 85 C
YIELD = build/yield/spec/model
CROSSINGS = build/yield_crossings/spec/model
YIELD_RUNS = $(YIELD)/tt $(YIELD)/ss_cold $(YIELD)/ff_hot $(CROSSINGS)/ff_hot_res_high \
	$(CROSSINGS)/ss_cold_res_low $(CROSSINGS)/ff_hot_low_supply $(CROSSINGS)/ss_cold_high_supply

yield: layout
	signoff sim signoff/iref.toml model --corner tt,ss_cold,ff_hot --out build/yield -j $(JOBS)
	signoff sim crossings/crossings.toml model --out build/yield_crossings -j $(JOBS) \
		--corner ff_hot_res_high,ss_cold_res_low,ff_hot_low_supply,ss_cold_high_supply
	$(PYTHON) -m model.dies $(addsuffix /model.json,$(YIELD_RUNS)) --dies 1000 --seed 7 \
		--figure doc/figures/yield.png > build/yield/dies.txt; status=$$?; cat build/yield/dies.txt; exit $$status

clean:
	rm -rf build
