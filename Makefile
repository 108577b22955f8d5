PYTHON ?= build/venv/bin/python
LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,build/cells/%.spice,$(LEAVES))

.PHONY: all netlists venv clean

all: netlists

venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r requirements.txt
	touch $@

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym scripts/netlist_leaf.py $(wildcard cells/asap7/*.sym)
	@mkdir -p build/cells
	python3 scripts/netlist_leaf.py $< $@

clean:
	rm -rf build/cells build/channel
