CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup irr check test signoff layout model logic picture crossings datasheet records

setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

# acceptance bench at typical
irr: setup
	signoff sim signoff/okefa.toml irr --corner tt --samples 0

# tests, the drawn section, the model and the logic, then sign-off of every configuration
check: setup test layout model logic signoff

# the section's Magic views, from its script
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/okefa_section.tcl

# the Verilog-A model, compiled from source
MODELS := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

model: $(MODELS)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

# the tune logic for Icarus: its testbench, and its d_cosim wrappers for the analog benches
LOGIC := rtl/okefa_tune_logic.sv
COSIM := build/logic/okefa_tune_cosim.vvp

logic: $(COSIM) build/logic/okefa_tune_tb.vvp

$(COSIM): build/logic/%.vvp: benches/logic/okefa_tune_cosim.sv $(LOGIC)
	@mkdir -p build/logic
	iverilog -g2012 -s $* -o $@ $^

build/logic/okefa_tune_tb.vvp: benches/logic/okefa_tune_tb.sv $(LOGIC)
	@mkdir -p build/logic
	iverilog -g2012 -s okefa_tune_tb -o $@ $^

# picture of the section for the docs, not run by CI
picture: layout
	QT_QPA_PLATFORM=offscreen klayout -zz -r layout/picture.py -rd gds=layout/okefa_section.gds -rd png=doc/okefa_section.png

test:
	python3 -m pytest -q tests

signoff:
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# every block's shortest bench at the crossings of the ranges, outside CI
crossings: setup layout
	benches/crossings.sh > doc/crossings.md

# datasheet curves from the last sign-off run, and the area estimate, outside CI
datasheet: setup
	python3 doc/plots.py
	python3 -m okefa.area

# long records on the model at three corners, written to doc/records.md, outside CI
RECORD_CORNERS := tt ss_cold ff_hot

records: setup layout model
	python3 benches/records.py run $(RECORD_CORNERS)
	python3 doc/record_plots.py $(RECORD_CORNERS)
	python3 benches/records.py write $(RECORD_CORNERS)
