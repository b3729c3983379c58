VENV := build/venv
PYTHON := $(VENV)/bin/python3
READY := $(VENV)/.ready
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PKG := $(shell find ugateslice -name '*.py')
CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))
GDS := $(CELLS:%=build/gds/%.gds)
TYPICAL_LIB := lib/ugateslice_typ_1p20V_27C.lib

# every recipe, signoff's fault commands and command benches included, finds the environment's python3 first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all views update-views gds extract lib update-lib step-check ring-step-check test pytest signoff sizing \
	clean check-kit

all: views gds

# ---- PYTHON ENVIRONMENT ----
# Nothing is trusted until .ready exists, so a failed or stopped install is made again from the start.
$(READY): requirements.txt
	@rm -rf $(VENV)
	@command -v python3.11 >/dev/null || { echo "error: make needs python3.11 on PATH to build $(VENV) (README section 3)"; exit 1; }
	python3.11 -m venv --system-site-packages $(VENV) || { rm -rf $(VENV); exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt || { rm -rf $(VENV); exit 1; }
	@touch $@

# the leaf cells, read from the library once the environment stands
ifeq ($(filter clean,$(MAKECMDGOALS)),)
include build/leaf.mk
endif
build/leaf.mk: $(READY) $(PKG)
	$(PYTHON) -c 'from ugateslice.library import CELLS; print("LEAF :=", *CELLS)' > $@.part
	@mv $@.part $@
EXTRACTED := $(LEAF:%=build/extracted/%.spice)

check-kit:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2"; exit 1; }
	@test -f "$(MAGICRC)" || { echo "error: kit file missing: $(MAGICRC)"; exit 1; }

# generated views
views: build/views/.stamp
build/views/.stamp: $(READY) $(PKG) $(TYPICAL_LIB) | check-kit
	rm -rf build/views
	$(PYTHON) -m ugateslice.views build/views
	@touch $@

update-views: views
	for d in layout lef cells verilog signoff; do cp build/views/$$d/* $$d/; done

# GDS from the committed Magic Tcl
gds: $(GDS)
build/gds/%.gds: layout/%.tcl | check-kit
	@mkdir -p build/gds build/mag build/logs
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/logs/magic_$*.log 2>&1 < /dev/null
	@test -s $@ || { echo "error: Magic wrote no $@ (build/logs/magic_$*.log)"; exit 1; }

# netlists that are characterised, extracted by the sign-off tool
extract: $(EXTRACTED)
build/extracted/%.spice: build/gds/%.gds signoff/ugateslice.toml
	signoff extract signoff/ugateslice.toml $*
	@test -s $@ || { echo "error: signoff extract wrote no $@"; exit 1; }

# Liberty at every corner of the specification; nothing is written unless every run passed
lib: build/lib/.stamp
build/lib/.stamp: $(EXTRACTED) $(READY) $(PKG) signoff/ugateslice.limits.toml | check-kit
	rm -rf build/lib
	$(PYTHON) -m ugateslice.liberty build/lib
	@touch $@

update-lib: lib
	cp build/lib/ugateslice_*.lib lib/

# the characteriser's time step against a 0.5 ps reference
step-check: $(EXTRACTED) $(READY)
	$(PYTHON) -m ugateslice.study.step

# sizing decks, one folder each with the kit's .spiceinit and one ngspice thread
SIZING := $(patsubst benches/sizing/%.sp,build/sizing/%.log,$(wildcard benches/sizing/*.sp))
sizing: $(SIZING)
	@grep -h "_um =" $^
build/sizing/%.log: benches/sizing/%.sp | check-kit
	@mkdir -p build/sizing/$*
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/sizing/$*/
	echo "set num_threads=1" >> build/sizing/$*/.spiceinit
	cp $< build/sizing/$*/
	cd build/sizing/$* && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $(notdir $<) > ../$*.log 2>&1
	@! grep -i "error" $@

# the metastability report, from the last signoff run (its meta_* benches simulate every figure)
reports/metastability.md: build/signoff/ugateslice/report.json $(PKG)
	$(PYTHON) -m ugateslice.study.meta_report build/signoff/ugateslice $@

# the ring predictions, from the last signoff run's ring benches and the committed Liberty
reports/predictions.md: build/signoff/ugateslice/report.json $(wildcard lib/*.lib) $(READY) $(PKG)
	$(PYTHON) -m ugateslice.study.predictions build/signoff/ugateslice $@

# the ring benches at their own maximum step and at half of it, on the cells of the last signoff run
RINGS := ring_nand2 ring_nor2
ring-step-check: build/signoff/ugateslice/report.json $(READY)
	for r in $(RINGS); do \
		$(PYTHON) -m ugateslice.study.ring_step $$r build/signoff/ugateslice/spec/$$r/typ_1p20V_m40C/cells.spice \
			--corner typ_1p20V_m40C || exit 1; \
	done

# the tests' run folders stay apart from the characteriser's, which may run at the same time
pytest: $(READY) extract
	UGATESLICE_RUNS=$(CURDIR)/build/runs/pytest $(PYTHON) -m pytest -q tests

test: pytest all

signoff: all lib
	signoff run signoff/ugateslice.toml

clean:
	rm -rf build

# our cells against the kit's nearest cells, in one bench
KIT_COMPARED := sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_a21oi_1 sg13g2_o21ai_1 sg13g2_nand3_1 \
	sg13g2_inv_1 sg13g2_buf_1 sg13g2_dfrbp_1 sg13g2_sdfbbp_1
OWN_COMPARED := ugs_nand2_1 ugs_nor2_1 ugs_aoi21_1 ugs_oai21_1 ugs_nand3_1 ugs_inv_1 ugs_buf_1 \
	ugs_dffsr_a ugs_dffsr_b
# KIT_WORKERS=n runs n ngspice runs at once in place of the generator's own WORKERS
KIT_EXTRACTED := $(KIT_COMPARED:%=build/extracted/%.spice)
.PHONY: kit-comparison
kit-comparison: reports/kit-comparison.md
$(KIT_EXTRACTED): build/extracted/%.spice: signoff/ugateslice.toml | check-kit
	signoff extract signoff/ugateslice.toml $*
	@test -s $@ || { echo "error: signoff extract wrote no $@"; exit 1; }
reports/kit-comparison.md: $(KIT_EXTRACTED) $(OWN_COMPARED:%=build/extracted/%.spice) \
		signoff/ugateslice.limits.toml $(READY) $(PKG) | check-kit
	@mkdir -p reports
	$(PYTHON) -m ugateslice.study.kit_compare $@ $(if $(KIT_WORKERS),--workers $(KIT_WORKERS))
