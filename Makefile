# kapa build and checks

PYTHON ?= python3
CONFIG := signoff/kapa.toml
BENCHES := $(shell awk '/^\[\[/ {section = $$0} section == "[[bench]]" && $$1 == "name" {gsub(/"/, "", $$3); print $$3}' $(CONFIG))
CORNERS := tt slow_hot slow_cold fast_cold
BENCH ?= top
CORNER ?= tt

LAYOUT_CELLS := bias_dac
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: setup sar layout main sim test pytest signoff pending clean

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p build && touch $@

sar: build/sar/sar_cal.vvp

build/sar/sar_cal.vvp: rtl/sar_cal.sv scripts/build_sar.sh
	scripts/build_sar.sh

# drawn blocks, from their Magic scripts
layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

# Magic leaves EXTBlock off the rppd, so a script adds it to the GDS.
build/gds/bias_dac.gds: layout/bias_dac.tcl scripts/bias_dac_extblock.py
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bias_dac.tcl </dev/null
	$(PYTHON) scripts/bias_dac_extblock.py $@

# whole macro at tt: start-up calibration, then 28 GHz drive
main: setup sar layout
	signoff sim $(CONFIG) top --corner tt

# one bench at one corner
sim:
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; *) echo "unknown bench '$(BENCH)'; benches: $(BENCHES)"; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)'; corners: $(CORNERS)"; exit 2;; esac
	$(MAKE) --no-print-directory setup sar layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: pytest
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup sar layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
