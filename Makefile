# Fukari receiver lane
PYTHON := .venv/bin/python
CONFIG := signoff/fukari.toml
CONFIGS := signoff/fukari.toml signoff/clocking.toml
CORNER ?= tt
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: all venv tables test lane interp offset-corners crossed model rtl logic layout check plots plots-layout clean

all: venv test

venv: .venv/done

.venv/done: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# gm/ID, ft, intrinsic gain and inverter delay at the four corners
tables: venv
	$(PYTHON) scripts/device_tables.py

test: venv model
	$(PYTHON) -m pytest -q tests

# the transistor lane at one corner (typical by default), printing its figures
lane: venv layout
	signoff sim $(CONFIG) lane --corner $(CORNER) --out build/lane/$(CORNER) -j 1

interp: venv layout
	signoff sim $(CONFIG) interp --corner $(CORNER)

# the offset bench's 20 mismatch samples at ss_cold and ff_cold, recorded in doc/notes/sampler.md
offset-corners: venv layout
	signoff sim $(CONFIG) offset --corner ss_cold,ff_cold -j 2 --out build/offset_corners

# every block deck at the crossed corners of benches/crossed.toml, outside CI
crossed: venv layout
	signoff run benches/crossed.toml

# the GetWave library, with its .ibs, .ami and typical parameters beside it
MODEL_SOURCES := $(wildcard model/*.cpp)
model: build/model/libfukari_ami.so build/model/fukari.ibs build/model/fukari.ami build/model/fukari_tt.params

build/model/libfukari_ami.so: $(MODEL_SOURCES) model/model.hpp model/fukari_lane.h
	@mkdir -p $(@D)
	g++ -std=c++17 -O2 -fPIC -shared -fvisibility=hidden -Wall -Wextra -o $@ $(MODEL_SOURCES) -ldl

build/model/fukari.ibs build/model/fukari.ami: build/model/%: model/%
	@mkdir -p $(@D)
	cp $< $@

build/model/fukari_tt.params: tests/cases/model_tt.params
	@mkdir -p $(@D)
	cp $< $@

# rx_digital to generic cells, failing on any warning. ABC runs its default
# script without scorr, which warns on every purely combinational network.
rtl:
	@mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -p 'read_slang rtl/*.sv --top rx_digital; synth -top rx_digital -noabc; abc -script +strash;&get,-n;&fraig,-x;&put;dc2;dretime;strash;&get,-n;&dch,-f;&nf,{D};&put; opt_clean; check -assert; stat; write_verilog -noattr build/rtl/rx_digital.v'
	@! grep -i 'warning:' build/rtl/synth.log
	@grep -E '^ +[0-9]+ +cells$$' build/rtl/synth.log | tail -1

# the drawn clocking blocks, each from its own Magic script. Magic ends with
# status 0 after a script error, so the GDS is removed first and must come back.
DRAWN := clkin_buf interp cml2cmos
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/$*.log 2>&1 </dev/null
	@test -s $@ || { echo "layout: $< wrote no $@ (see build/gds/$*.log)"; exit 1; }

# the logic bench around the model with the typical parameters, and the reset test
logic: venv model
	$(PYTHON) benches/logic.py

# channel loss, and the eye of the last lane run at $(CORNER)
plots: venv
	$(PYTHON) scripts/plot_channel.py
	$(PYTHON) scripts/plot_eye.py build/lane/$(CORNER)/spec/lane/$(CORNER) doc/img/eye_$(CORNER).png

# pictures of the drawn blocks from their GDS
plots-layout: venv layout
	$(PYTHON) scripts/plot_layout.py $(DRAWN)

# tests, then every sign-off check of every configuration at every corner
check: test rtl layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
