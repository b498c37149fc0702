KIT_MODELS = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
CFG ?= bazlc
CORNER ?= tt

.PHONY: all models typ pn trim fm-mim signoff test clean

all: models

# kit varicap with tlevc = 1 on its well diode, which otherwise fails above about 60 C
models: build/models/svaricap_tlevc.lib

build/models/svaricap_tlevc.lib: $(KIT_MODELS)/sg13g2_svaricaphv_mod.lib
	mkdir -p $(dir $@)
	sed -e 's/^\.subckt sg13_hv_svaricap /.subckt sg13_hv_svaricap_tlevc /' \
	    -e 's/^\.ends sg13_hv_svaricap/.ends sg13_hv_svaricap_tlevc/' \
	    -e '/^\.model dsubw d /s/$$/ tlevc = 1/' $< > $@.tmp
	grep -q 'tlevc = 1' $@.tmp
	mv $@.tmp $@

typ: models
	signoff sim signoff/bazlc.toml typ --corner tt

pn: models
	signoff sim signoff/bazlc.toml pn --corner $(CORNER)

trim: models
	signoff sim signoff/bazlc.toml dc --corner tt --samples 0
	signoff sim signoff/bazlc.toml trim --corner tt

# fm bench on a copy whose varicaps are replaced by equal fixed MIM in both cores
fm-mim: models
	rm -rf build/fm_mim
	mkdir -p build/fm_mim/build
	git ls-files | tar -cf - -T - | tar -xf - -C build/fm_mim
	cp -r build/models build/fm_mim/build/
	sed -i -e '/^xvar1 /c\xvm tp tn cap_cmim w=14.6u l=14.6u' -e '/^xvar[234] /d' build/fm_mim/spice/varactor.spice
	sed -i -e '/^xvar1 /c\xvm tp tn cap_cmim w=10.3u l=10.3u' -e '/^xvar2 /d' build/fm_mim/benches/ref_core.spice
	cd build/fm_mim && git init -q && signoff sim signoff/bazlc.toml fm --corner tt

signoff: models
	signoff run signoff/$(CFG).toml

test:
	python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check -e ".[test]"
	python3 -m pytest -q

clean:
	rm -rf build
