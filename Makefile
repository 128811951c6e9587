# kapa build and checks

PYTHON ?= python3
CONFIG := signoff/kapa.toml
# the part of the macro's configuration that signoff/kapa_crossing.toml includes too
SHARED := signoff/kapa.shared.toml
CONFIGS := $(filter-out %.limits.toml $(SHARED),$(wildcard signoff/*.toml))
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)
BENCHES := $(shell awk '/^\[\[/ {section = $$0} section == "[[bench]]" && $$1 == "name" {gsub(/"/, "", $$3); print $$3}' $(CONFIG) $(SHARED))
CORNERS := tt slow_hot slow_cold fast_cold
BENCH ?= top
CORNER ?= tt

LAYOUT_CELLS := pa_driver bias_mirror bias_dac pa_out
PDK_TECH = $(PDK_ROOT)/ihp-sg13g2/libs.tech
MAGIC = magic -dnull -noconsole -rcfile $(PDK_TECH)/magic/ihp-sg13g2.magicrc

.PHONY: setup sar layout extracted plots-layout records plots main sim crossings test pytest signoff pending clean $(SIGNOFF_RUNS)

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p build && touch $@

sar: build/sar/sar_cal.vvp

build/sar/sar_cal.vvp: rtl/sar_cal.sv scripts/build_sar.sh
	scripts/build_sar.sh

# drawn blocks
layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	rm -f $@
	$(MAGIC) $< </dev/null
	@test -s $@ || { echo "layout: magic wrote no $@"; exit 1; }

build/gds/pa_driver.gds: build/gds/npn13G2_nx10.gds
build/gds/bias_mirror.gds: build/gds/npn13G2_nx1.gds build/gds/npn13G2_nx2.gds
build/gds/pa_out.gds: build/gds/npn13G2_nx1.gds build/gds/npn13G2_nx2.gds

# Magic's own npn13G2 fails the kit's DRC deck, so the drawn blocks take the kit's PCell.
# The kit's PCell library writes its preprocessed modules under fixed names in TMPDIR, so
# each PCell run gets a folder of its own to keep parallel runs apart.
build/gds/npn13G2_nx%.gds: scripts/npn_pcell.py
	@mkdir -p build/gds
	rm -f $@
	tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_TECH)/klayout klayout -zz -r scripts/npn_pcell.py -rd nx=$* -rd out=$@; status=$$?; rm -rf $$tmp; exit $$status
	@test -s $@ || { echo "layout: klayout wrote no $@"; exit 1; }

# Magic leaves EXTBlock off the rppd, so a script adds it to the DAC's GDS.
build/gds/bias_dac.gds: layout/bias_dac.tcl scripts/bias_dac_extblock.py
	@mkdir -p build/gds
	rm -f $@
	$(MAGIC) layout/bias_dac.tcl </dev/null
	$${PYTHON_EXE:-python3} scripts/bias_dac_extblock.py $@
	@test -s $@ || { echo "layout: magic wrote no $@"; exit 1; }

# merged extractions for the macro's benches
MERGED_CELLS := bias_dac bias_mirror
extracted: $(MERGED_CELLS:%=build/extracted/%.merged.spice)

build/extracted/%.merged.spice: build/gds/%.gds signoff/%.toml scripts/reduce_extracted.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) scripts/reduce_extracted.py build/extracted/$*.spice $@

plots-layout: layout
	for cell in $(LAYOUT_CELLS); do $${PYTHON_EXE:-python3} scripts/layout_png.py $$cell || exit 1; done

# model records and datasheet plots from a run of the model bench and of power28 at tt
# make test leaves both under build/signoff/kapa/spec; after make sim BENCH=model, set
# SPEC=build/signoff/kapa.sim.model/spec.
SPEC ?= build/signoff/kapa/spec
records: setup
	$(PYTHON) model/records.py $(SPEC)/model/tt build/records

plots: records plots-layout
	$(PYTHON) scripts/datasheet_plots.py $(SPEC) build/records

# whole macro at tt: start-up calibration, then 28 GHz drive
main:
	@echo "main: builds the SAR logic, draws and extracts the four drawn blocks (16 s on a fresh clone here),"
	@echo "main: then runs the whole macro at tt: supply ramp, start-up calibration and 15 ns of 28 GHz drive (about 6 minutes on one core, with signoff's extraction of pa_driver and pa_out)"
	@$(MAKE) --no-print-directory setup sar
	@echo "main: SAR logic built; drawing pa_driver, bias_mirror, bias_dac and pa_out"
	@$(MAKE) --no-print-directory layout
	@echo "main: layout done; extracting bias_dac and bias_mirror"
	@$(MAKE) --no-print-directory extracted
	@echo "main: extraction done; simulating the macro at tt (signoff extracts pa_driver and pa_out first, then prints its figures at the end)"
	signoff sim $(CONFIG) top --corner tt
	@echo "main: done; the run is in build/signoff/kapa.sim.top/spec/top/tt"

# one bench at one corner
sim:
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; *) echo "unknown bench '$(BENCH)'; benches: $(BENCHES)"; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)'; corners: $(CORNERS)"; exit 2;; esac
	$(MAKE) --no-print-directory setup sar layout extracted
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: setup sar layout extracted
	$(PYTHON) scripts/crossings.py

# EM solve of pa_out's TopMetal2 out bus over a Metal1 sheet, outside CI; solver files go to build/em
.PHONY: em
em: setup build/gds/pa_out.gds
	@echo "em: needs palace-solver, gmsh and klayout from PyPI (installed now), 2 MPI ranks and a few GB"
	$(PYTHON) -m pip install --quiet palace-solver gmsh klayout
	$(PYTHON) scripts/em_bus.py

test: pytest
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest: setup
	$(PYTHON) -m pytest -q tests

# Every configuration runs at once, and each prints its report when it ends.
signoff: setup sar layout extracted
	@echo "signoff: running $(CONFIGS) side by side"
	@$(MAKE) --no-print-directory -k -j$(words $(CONFIGS)) --output-sync=target $(SIGNOFF_RUNS)

# A static pattern, because make looks up no implicit rule for a phony target.
# The flow's own make must not inherit this one's -j and -k, so signoff runs without MAKEFLAGS.
$(SIGNOFF_RUNS): signoff-%:
	@echo "signoff run signoff/$*.toml"
	@env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run signoff/$*.toml

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
