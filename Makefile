# Kayfold: make runs the whole circuit at tt, make test runs what CI runs

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/kayfold.toml
DRAWN := lna_core aux_replica

.PHONY: all whole tables rtl gds png search pytest signoff test study decompose law law_check seed_check branch crossings clean

all: whole

tables: build/gmid/sg13_lv_nmos_tt.csv

build/gmid/sg13_lv_nmos_tt.csv: scripts/gmid_tables.py kayfold/corners.py signoff/kayfold.limits.toml
	$(PYTHON) scripts/gmid_tables.py --out build/gmid

rtl: build/rtl/sar.vvp

build/rtl/sar.vvp: rtl/sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

search: rtl/sar.sv rtl/tb_sar_search.sv
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/tb_sar_search.vvp rtl/sar.sv rtl/tb_sar_search.sv
	vvp -n build/rtl/tb_sar_search.vvp

# the drawn blocks: GDS from their layout scripts, and the small pictures in doc/
gds: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/kit.py
	$(PYTHON) $<

png: gds
	for cell in $(DRAWN); do $(PYTHON) layout/png.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; done

whole: tables rtl gds
	$(SIGNOFF) sim $(CONFIG) whole --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# The drawn blocks' runs are short and go beside the whole design's, whose planted
# faults leave most cores idle at its end; each prints its log once it is done.
signoff: tables rtl gds
	mkdir -p build/logs
	status=0; \
	for cell in $(DRAWN); do ($(SIGNOFF) run signoff/$$cell.toml > build/logs/$$cell.log 2>&1; echo $$? > build/logs/$$cell.status) & done; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	wait; \
	for cell in $(DRAWN); do echo "--- signoff run signoff/$$cell.toml"; cat build/logs/$$cell.log; \
	  [ "$$(cat build/logs/$$cell.status)" = 0 ] || status=1; done; \
	exit $$status

test: tables rtl gds pytest
	@echo "--- signoff/pending"
	@cat signoff/pending
	$(MAKE) signoff

study: rtl
	$(SIGNOFF) sim benches/study/study.toml study
	$(PYTHON) benches/study/table.py

decompose: rtl
	$(SIGNOFF) sim -j 1 benches/decompose/decompose.toml decompose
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
