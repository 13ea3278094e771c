# vanxo: make run (the whole circuit at typical), make test (the tests and the sign-off).
# signoff (`signoff help`) is a tool the project needs; only its last line SIGNOFF PASS is signed off.
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: run test pytest signoff sim crossings compare agc-settle osc-logic model-records load-curves plots layout-png layout clean

# Drawn cells: each Magic Tcl script writes build/layout/CELL.gds (never committed)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
layout: $(LAYOUTS)
build/layout/%.gds: layout/%.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) $<

# The drawn core as the macro's benches simulate it: Magic's extraction (signoff extract) with its
# 269 parallel MOS fingers merged into 15 devices, all of its capacitance kept; six times faster.
layout: build/merged/xo_core.spice
build/merged/xo_core.spice: build/layout/xo_core.gds tools/merge_fingers.py ip/xo_core.sp signoff/xo_core.toml
	signoff extract signoff/xo_core.toml xo_core
	mkdir -p build/merged
	$(PYTHON) tools/merge_fingers.py build/extracted/xo_core.spice $@

# The clock-ready logic as the transistor benches simulate it: rtl/clkready.sv mapped to kit cells
# by Yosys, written as the SPICE subcircuit clkready (never committed)
KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
layout: build/logic/clkready.sp build/logic/clkready_ckraw.sp build/logic/clkready_clock.sp
build/logic/clkready.sp: rtl/clkready.sv flow/clkready_spice.tcl
	mkdir -p build/logic
	yosys -q -l build/logic/clkready_spice.log -c flow/clkready_spice.tcl

# Its pins' Liberty capacitance on CKRAW, the load of the sustaining circuit's own benches
build/logic/clkready_ckraw.sp: build/logic/clkready.sp tools/ckraw_load.py
	$(PYTHON) tools/ckraw_load.py $< $(KIT_HD)/spice/sky130_fd_sc_hd.spice \
	  $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $@

# The clock root's load but the root and the gate, which the held-ready decks draw in kit cells
# (benches/clkready_held.sp)
build/logic/clkready_clock.sp: build/logic/clkready.sp tools/ckraw_load.py
	$(PYTHON) tools/ckraw_load.py $< $(KIT_HD)/spice/sky130_fd_sc_hd.spice \
	  $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $@ clock \
	  sky130_fd_sc_hd__clkbuf_16 sky130_fd_sc_hd__and2_0

# The whole macro oscillating in both ranges at the typical corner.
run: layout
	signoff sim signoff/vanxo.toml osc --corner tt

# pytest (measurement code, the passive-crystal decay), then signoff run on each configuration.
# pytest's failure does not keep the configurations from running; either fails the make at the end
test:
	@status=0; $(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs, the drawn cells' first; each verdict (the last line) and time is printed
# and kept in build/signoff-times.txt; the make fails at the end if any configuration failed.
DRAWN := $(filter-out signoff/vanxo.toml %.limits.toml,$(CONFIGS))
LOGS ?= build
signoff: layout
	@cat signoff/pending
	@failed=0; mkdir -p $(LOGS); : > $(LOGS)/signoff-times.txt; \
	for c in $(DRAWN) signoff/vanxo.toml; do \
	  name=$$(basename $$c .toml); start=$$(date +%s); \
	  echo "== signoff run $$c"; \
	  signoff run $$c 2>&1 | tee $(LOGS)/signoff-$$name.log; rc=$${PIPESTATUS[0]}; \
	  verdict=$$(tail -n 1 $(LOGS)/signoff-$$name.log); \
	  line="$$c: $${verdict:-no verdict} (exit $$rc) in $$(( $$(date +%s) - start )) s"; \
	  echo "== $$line"; echo "$$line" >> $(LOGS)/signoff-times.txt; \
	  [ $$rc -eq 0 ] || failed=1; done; \
	echo "== signoff, every configuration:"; cat $(LOGS)/signoff-times.txt; \
	[ $$failed -eq 0 ] || { echo "== signoff: a configuration failed"; exit 1; }

# One bench at one corner while designing: make sim BENCH=sustain_ac CORNER=tt
BENCH ?= sustain_ac
CORNER ?= tt
sim: layout
	signoff sim signoff/vanxo.toml $(BENCH) --corner $(CORNER)

# Each block's shortest bench once at four crossing corners, outside CI: doc/crossings.md
crossings: layout
	$(PYTHON) tools/crossings.py

# The transient frequency against the AC figure, 41 runs of 1500 cycles, outside CI (about an hour
# on four cores): build/records/compare, summed up in doc/design-notes.md
compare: layout
	signoff sim benches/records.toml compare --corner tt --samples 0 --out build/records/compare

# The amplitude loop from +-20 % of its regulated state, 6,000 cycles a run, at tt, ss and ff, outside
# CI (four runs at a time, about 25 minutes a corner)
agc-settle: layout
	signoff sim benches/records.toml agc_settle --corner tt,ss,ff -j 1 --samples 0 --out build/records/agc_settle

# The model bench at tt, ss and ff (about an hour on three cores), then the model's start-up,
# RDY_SEL and code-space records from its parameter files, outside CI: doc/model-records.md
model-records: layout
	$(PYTHON) tools/model_records.py

# The whole circuit with the clock-ready logic in kit cells at tt, ss and ff, outside CI (about 45
# minutes on six cores): build/records/osc_logic, summed up in signoff/pending osc_logic
osc-logic: layout
	signoff sim benches/records.toml osc_logic --corner tt,ss,ff --samples 0 --out build/records/osc_logic

# Rn and CL of the sustaining circuit against VCTRL at tt, for the plots (about two minutes)
load-curves: layout
	signoff sim benches/records.toml load_curves --corner tt --samples 0 --out build/records/load_curves

# The datasheet's plots from those two records (needs matplotlib), and the drawn cells' pictures
plots: layout-png
	$(PYTHON) tools/plots.py

layout-png: layout
	"$${PYTHON_EXE:?set PYTHON_EXE to a Python with the klayout module}" tools/layout_png.py

clean:
	rm -rf build
