KIT_MODELS = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
CFG ?= bazlc
CORNER ?= tt
PYTHON_EXE ?= python3
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all models layout extracted typ pn trim fm-mim model-check signoff datasheet rules test clean

all: models

# kit varicap with tlevc = 1 on its well diode, which otherwise fails above about 60 C.
# It keeps a name of its own, because every corner header loads the kit's varicap under the kit's name first.
models: build/models/svaricap_tlevc.lib

build/models/svaricap_tlevc.lib: $(KIT_MODELS)/sg13g2_svaricaphv_mod.lib
	mkdir -p $(dir $@)
	sed -e 's/^\.subckt sg13_hv_svaricap /.subckt sg13_hv_svaricap_tlevc /' \
	    -e 's/^\.ends sg13_hv_svaricap/.ends sg13_hv_svaricap_tlevc/' \
	    -e '/^\.model dsubw d /s/$$/ tlevc = 1/' $< > $@.tmp
	grep -q 'tlevc = 1' $@.tmp
	mv $@.tmp $@

# drawn cells, the varactor's netlist from magic's wiring with the schematic's varicaps, and for
# core.toml's lvs a copy of the varactor's schematic and netlist that names the varicaps as the kit does
layout:
	$(PYTHON_EXE) layout/core.py
	$(PYTHON_EXE) layout/bank.py
	$(PYTHON_EXE) layout/varactor_extracted.py build/layout/varactor.gds spice/varactor.spice build/layout/varactor_extracted.spice
	mkdir -p build/lvs
	sed 's/ sg13_hv_svaricap_tlevc / sg13_hv_svaricap /' spice/varactor.spice > build/lvs/varactor.spice
	sed 's/ sg13_hv_svaricap_tlevc / sg13_hv_svaricap /' build/layout/varactor_extracted.spice > build/lvs/varactor_extracted.spice
	test $$(grep -c ' sg13_hv_svaricap ' build/lvs/varactor_extracted.spice) -eq 4

# core and tail as magic extracts them, with their parallel fingers merged, for the simulations of bazlc.toml
extracted: layout
	signoff extract signoff/core.toml core tail
	python3 layout/merged.py build/extracted/core.spice build/layout/core_merged.spice
	python3 layout/merged.py build/extracted/tail.spice build/layout/tail_merged.spice

doc/core_layout.png: layout/plot.py
	$(MAKE) layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/core.gds -rd png=$@

typ: models extracted
	signoff sim signoff/bazlc.toml typ --corner tt

pn: models extracted
	signoff sim signoff/bazlc.toml pn --corner $(CORNER)

# model fitted from block runs at CORNER and checked against the whole oscillator
model-check: models extracted
	signoff sim signoff/bazlc.toml model --corner $(CORNER)

# the typical fit that the logic bench runs the model with
model/bazlc_vco_tt.params: benches/model.py model/bazlc_vco.sv | models extracted
	signoff sim signoff/bazlc.toml model --corner tt
	cp build/signoff/bazlc.sim.model/spec/model/tt/bazlc_vco.params $@

trim: models extracted
	signoff sim signoff/bazlc.toml dc --corner tt --samples 0
	signoff sim signoff/bazlc.toml trim --corner tt

# fm bench on a copy whose varicaps are replaced by equal fixed MIM in both cores, on the schematics of every cell
fm-mim: models
	rm -rf build/fm_mim
	mkdir -p build/fm_mim/build
	git ls-files | tar -cf - -T - | tar -xf - -C build/fm_mim
	cp -r build/models build/fm_mim/build/
	sed -i -e '/^\[\[cell\]\]/,/^$$/d' build/fm_mim/signoff/bazlc.toml
	sed -i -e '/^xvar1 /c\xvm tp tn cap_cmim w=14.6u l=14.6u' -e '/^xvar[234] /d' build/fm_mim/spice/varactor.spice
	sed -i -e '/^xvar1 /c\xvm tp tn cap_cmim w=10.3u l=10.3u' -e '/^xvar2 /d' build/fm_mim/benches/ref_core.spice
	cd build/fm_mim && git init -q && signoff sim signoff/bazlc.toml fm --corner tt

signoff: models extracted
	signoff run signoff/$(CFG).toml

# doc/datasheet.md and its plots from a sign-off run of signoff/bazlc.toml (the model runs again in Icarus)
RUN ?= build/signoff/bazlc
datasheet: models extracted
	python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check -e ".[plot]"
	python3 doc/datasheet.py $(RUN)

rules:
	@test -n "$(wildcard build/layout/*.gds)" || { echo "rules: no GDS in build/layout" >&2; exit 1; }
	python3 layout/rules.py $(wildcard build/layout/*.gds)

test:
	python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check -e ".[test]"
	python3 -m pytest -q

clean:
	rm -rf build
