# Fukari receiver lane
PYTHON := .venv/bin/python
CONFIG := signoff/fukari.toml
CONFIGS := signoff/fukari.toml signoff/clocking.toml
CORNER ?= tt
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: all venv tables test lane interp offset-corners crossed model rtl logic layout check plots plots-layout clean
.PHONY: corner-guard datasheet plots-jtol plots-eye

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

# a bad CORNER, PDK_ROOT or a missing tool stops here in one line, before anything is drawn
corner-guard:
	@python3 -m fukari.preflight --corner '$(CORNER)' --tools signoff,magic,ngspice --for 'make $(MAKECMDGOALS)' --kit

# the transistor lane at one corner (typical by default), printing its figures
lane: corner-guard venv layout
	signoff sim $(CONFIG) lane --corner $(CORNER) --out build/lane/$(CORNER) -j 1

interp: corner-guard venv layout
	signoff sim $(CONFIG) interp --corner $(CORNER)

# the offset bench's 20 mismatch samples at ss_cold and ff_cold, recorded in doc/notes/sampler.md
offset-corners: venv layout
	signoff sim $(CONFIG) offset --corner ss_cold,ff_cold -j 2 --out build/offset_corners

# every block deck at the crossed corners of benches/crossed.toml, outside CI
crossed: venv layout
	signoff run benches/crossed.toml

# the GetWave library with the four corner parameter sets built in, and its .ibs and .ami beside it
MODEL_SOURCES := $(wildcard model/*.cpp)
MODEL_CORNERS := $(foreach corner,tt ss_hot ss_cold ff_cold,model/corners/$(corner).params)
model: build/model/libfukari_ami.so build/model/fukari.ibs build/model/fukari.ami

build/model/libfukari_ami.so: $(MODEL_SOURCES) $(MODEL_CORNERS) model/model.hpp model/fukari_lane.h
	@mkdir -p $(@D)
	g++ -std=c++17 -O2 -fPIC -shared -fvisibility=hidden -Wall -Wextra -o $@ $(MODEL_SOURCES)

build/model/fukari.ibs build/model/fukari.ami: build/model/%: model/%
	@mkdir -p $(@D)
	cp $< $@

# rx_digital to generic cells, failing on any warning. ABC runs its default
# script without scorr, which warns on every purely combinational network.
rtl:
	@python3 -m fukari.preflight --tools yosys --for 'make rtl'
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

# rx_digital through the stock OpenROAD flow into build/flow, and its routed
# slack with one corner loaded at a time
.PHONY: flow logic-gates
flow:
	flow/run.sh build/flow

# the flow's synthesis of rx_digital timed without placement at both corners,
# with the setup slack of every recurrence (flow/unplaced.sh, about a minute)
.PHONY: timing
timing:
	@python3 -m fukari.preflight --tools yosys,openroad --for 'make timing'
	flow/unplaced.sh build/timing

# the routed netlist in the logic bench: the reset test and one lock case
FLOW_NETLIST := build/flow/results/sky130hd/rx_digital/base/6_final.v
logic-gates: venv model flow
	@mkdir -p build/logic_gates
	$(PYTHON) benches/logic/runner.py --netlist $(FLOW_NETLIST) --build build/logic_gates --cases lane_settings \
	  > build/logic_gates/result.txt; status=$$?; cat build/logic_gates/result.txt; test $$status -eq 0
	@grep -qx 'failures = 0' build/logic_gates/result.txt && grep -qx 'reset_unknown_bits = 0' build/logic_gates/result.txt

# channel loss, and the eye of the last lane run at $(CORNER)
plots: venv
	$(PYTHON) scripts/plot_channel.py
	$(PYTHON) scripts/plot_eye.py build/lane/$(CORNER)/spec/lane/$(CORNER) doc/img/eye_$(CORNER).png

# jitter tolerance against SJ frequency on the model, typical parameters
plots-jtol: venv model
	$(PYTHON) scripts/plot_jtol.py doc/img/jtol_tt.png

# eyes at the slow corners from the lane runs of a sign-off run: make plots-eye RUN=COMMIT [SIGNOFF_RUN=DIR]
SIGNOFF_RUN ?= build/signoff
plots-eye: venv
	@test -n '$(RUN)' || { echo 'error: give RUN=COMMIT, the commit that $(SIGNOFF_RUN) was run at'; exit 2; }
	for corner in ss_hot ss_cold; do \
	  $(PYTHON) scripts/plot_eye.py $(SIGNOFF_RUN)/fukari/spec/lane/$$corner doc/img/eye_$$corner.png --run '$(RUN)' || exit 1; \
	done

# the datasheet from a sign-off run of both configurations: make datasheet RUN=COMMIT [SIGNOFF_RUN=DIR]
datasheet: venv
	@test -n '$(RUN)' || { echo 'error: give RUN=COMMIT, the commit that $(SIGNOFF_RUN) was run at'; exit 2; }
	$(PYTHON) scripts/datasheet.py --run '$(RUN)' --fukari $(SIGNOFF_RUN)/fukari --clocking $(SIGNOFF_RUN)/clocking

# pictures of the drawn blocks from their GDS
plots-layout: venv layout
	$(PYTHON) scripts/plot_layout.py $(DRAWN)

# tests, then every sign-off check of every configuration at every corner
check: test rtl layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
