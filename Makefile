PYTHON ?= python3
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PKG := $(shell find ugateslice -name '*.py')
CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))
GDS := $(CELLS:%=build/gds/%.gds)
STAMP := build/.requirements

.PHONY: all views update-views gds test pytest signoff sizing fit clean check-kit

all: views gds

check-kit:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2"; exit 1; }
	@test -f "$(MAGICRC)" || { echo "error: kit file missing: $(MAGICRC)"; exit 1; }

$(STAMP): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@touch $@

# generated views
views: build/views/.stamp
build/views/.stamp: $(STAMP) $(PKG) | check-kit
	rm -rf build/views
	$(PYTHON) -m ugateslice.views build/views
	@touch $@

update-views: views
	for d in layout lef cells verilog; do cp build/views/$$d/* $$d/; done

# GDS from the committed Magic Tcl
gds: $(GDS)
build/gds/%.gds: layout/%.tcl | check-kit
	@mkdir -p build/gds build/mag build/logs
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/logs/magic_$*.log 2>&1 < /dev/null
	@test -s $@ || { echo "error: Magic wrote no $@ (build/logs/magic_$*.log)"; exit 1; }

# sizing decks, one folder each with the kit's .spiceinit
SIZING := $(patsubst benches/sizing/%.sp,build/sizing/%.log,$(wildcard benches/sizing/*.sp))
sizing: $(SIZING)
	@grep -h "_um =" $^
build/sizing/%.log: benches/sizing/%.sp | check-kit
	@mkdir -p build/sizing/$*
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/sizing/$*/
	cp $< build/sizing/$*/
	cd build/sizing/$* && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $(notdir $<) > ../$*.log 2>&1
	@! grep -i "error" $@

# template fit study
fit: $(STAMP) | check-kit
	rm -rf build/fit
	$(PYTHON) -m ugateslice.study.fit build/fit
	@mkdir -p build/gds build/mag build/logs
	for f in build/fit/*.tcl; do c=$$(basename $$f .tcl); \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $$f > build/logs/magic_$$c.log 2>&1 < /dev/null || exit 1; \
	  test -s build/gds/$$c.gds || { echo "error: Magic wrote no build/gds/$$c.gds"; exit 1; }; done
	signoff run build/fit/fit.toml --only drc,lvs,lef,original

pytest: $(STAMP)
	$(PYTHON) -m pytest -q tests

test: pytest all fit

signoff: all
	signoff run signoff/ugateslice.toml

clean:
	rm -rf build
