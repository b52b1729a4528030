# Kayfold: make runs the whole circuit at tt, make test runs what CI runs

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/kayfold.toml
DRAWN := lna_core aux_replica

.PHONY: all whole tables rtl gds drawn png sar_bench sar_flow pytest signoff test sweep plots contribution study decompose law law_check seed_check branch crossings sensitivity clean

all: whole

tables: build/gmid/sg13_lv_nmos_tt.csv

build/gmid/sg13_lv_nmos_tt.csv: scripts/gmid_tables.py kayfold/corners.py signoff/kayfold.limits.toml
	$(PYTHON) scripts/gmid_tables.py --out build/gmid

rtl: build/rtl/sar.vvp

build/rtl/sar.vvp: rtl/sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the SAR's self-checking testbench and reset test in Icarus
sar_bench:
	$(PYTHON) benches/sar/sar_bench.py

# the SAR through the stock OpenROAD flow, and the flow's own picture of it in doc/
sar_flow:
	$(PYTHON) benches/sar/sar_flow.py
	cp build/sar_flow/flow/reports/ihp-sg13g2/sar/base/final_all.webp.png doc/sar_layout.png

# the drawn blocks: GDS from their layout scripts, and the small pictures in doc/
gds: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/kit.py
	$(PYTHON) $<

# the core's drawn view: signoff's extraction with its RF fingers regrouped into the drawn
# PCells, which the sign-off and every bench simulate (signoff/lna_core.toml, extracted)
drawn: gds build/drawn/lna_core.spice

build/drawn/lna_core.spice: build/gds/lna_core.gds circuits/lna_core.spice kayfold/drawn.py layout/extract.toml
	$(SIGNOFF) extract layout/extract.toml lna_core
	$(PYTHON) -m kayfold.drawn build/extracted/lna_core.spice circuits/lna_core.spice lna_core $@

png: gds
	for cell in $(DRAWN); do $(PYTHON) layout/png.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; done

whole: tables rtl drawn
	$(SIGNOFF) sim $(CONFIG) whole --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# The drawn blocks' runs are short and go beside the whole design's, whose planted
# faults leave most cores idle at its end; each prints its log once it is done.
signoff: tables rtl drawn
	mkdir -p build/logs
	status=0; \
	for cell in $(DRAWN); do ($(SIGNOFF) run signoff/$$cell.toml > build/logs/$$cell.log 2>&1; echo $$? > build/logs/$$cell.status) & done; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	wait; \
	for cell in $(DRAWN); do echo "--- signoff run signoff/$$cell.toml"; cat build/logs/$$cell.log; \
	  [ "$$(cat build/logs/$$cell.status)" = 0 ] || status=1; done; \
	exit $$status

test: tables rtl drawn pytest
	@echo "--- signoff/pending"
	@cat signoff/pending
	$(MAKE) signoff

# the model's code and temperature sweep on the drawn view, and its record doc/model_sweep.rst;
# a failed condition is written into the record before the target fails
sweep: drawn
	status=0; \
	$(SIGNOFF) sim -j 3 --out build/sweep/model benches/sweep/sweep.toml model || status=1; \
	$(SIGNOFF) sim -j 3 --out build/sweep/trip benches/sweep/sweep.toml trip || status=1; \
	$(PYTHON) benches/sweep/table.py || status=1; \
	exit $$status

# the datasheet's curves doc/datasheet_*.png; every run goes ahead so that a missed row
# (whole's cal_code at present) still leaves its plot, and the target fails at its end
plots: sweep rtl
	status=0; \
	SWEEP_STEP=1 SWEEP_WORKERS=3 $(SIGNOFF) sim -j 1 --out build/datasheet/twotone --corner tt benches/sweep/sweep.toml twotone || status=1; \
	$(SIGNOFF) sim -j 3 --out build/datasheet/sparam --corner tt,ss_cold,ss_hot,ff_cold,ff_hot $(CONFIG) sparam || status=1; \
	$(SIGNOFF) sim -j 3 --out build/datasheet/noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot $(CONFIG) noise || status=1; \
	$(SIGNOFF) sim -j 1 --out build/datasheet/whole --corner tt --samples 0 $(CONFIG) whole || status=1; \
	$(PYTHON) benches/datasheet/plots.py || status=1; \
	exit $$status

# the aux's contribution at -40 dBm a tone for the datasheet, at tt
contribution: drawn rtl
	$(SIGNOFF) sim -j 1 --out build/datasheet/contribution_tt --corner tt --samples 0 benches/datasheet/contribution.toml contribution

# the depth at one held code against the drawn core's parasitics and its Ct, Cc and Rs, at tt
sensitivity: gds drawn
	SENSITIVITY_WORKERS=4 $(SIGNOFF) sim -j 1 --out build/sensitivity --corner tt --samples 0 benches/sensitivity/sensitivity.toml sensitivity
	$(PYTHON) benches/sensitivity/table.py

study: rtl
	$(SIGNOFF) sim benches/study/study.toml study
	$(PYTHON) benches/study/table.py

# the native IM3 of the drawn core split into its parts, one corner on each of three cores
decompose: drawn
	$(SIGNOFF) sim -j 3 benches/decompose/decompose.toml decompose
	$(PYTHON) benches/decompose/table.py

# the reference law: the model's best code and the trip point at every condition of law.toml
law: rtl
	$(SIGNOFF) sim -j 4 --out build/law/law benches/law/law.toml law
	$(SIGNOFF) sim -j 4 --out build/law/trip benches/law/law.toml trip
	$(PYTHON) benches/law/table.py

# the law's check on transistors: two-tone sweeps at a cold, a hot and a process point
law_check: rtl
	for corner in tt_m40 tt_125 ff_cold; do \
	  SWEEP_WORKERS=2 $(SIGNOFF) sim -j 1 --out build/law/sweep_$$corner --corner $$corner benches/law/law.toml sweep || exit 1; \
	done

# the transistors' best code at the four fixed seeds of the sign-off run, at tt
seed_check: rtl
	SWEEP_WORKERS=2 $(SIGNOFF) sim -j 4 --out build/law/seed_tt --corner tt --samples 4 benches/law/law.toml sweep

# the branch currents' mismatch by group of devices, at tt over 30 fixed seeds
branch:
	$(SIGNOFF) sim -j 4 --out build/branch --corner tt --samples 30 benches/mismatch/branch.toml branch

# each block's shortest bench at the crossings of process, supply, temperature and passives
crossings: rtl
	$(SIGNOFF) sim -j 4 --out build/crossings benches/crossings/crossings.toml core_sp core_noise cal_dac cal_replica cal_comp cal_settle sar_cosim trip

clean:
	rm -rf build
