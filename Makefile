PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: main test unit signoff trim-sweep sizing array clean

main: array
	mkdir -p build
	$(PYTHON) bench/macro.py --corner $(CORNER) | tee build/macro_$(CORNER).txt
	$(PYTHON) bench/table.py build/macro_$(CORNER).txt

test: array unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

trim-sweep: array
	$(PYTHON) bench/trim_sweep.py --corner $(CORNER)

sizing:
	$(PYTHON) sizing/tables.py
	$(PYTHON) sizing/bitcell.py
	$(PYTHON) sizing/sense_amp.py
	$(PYTHON) sizing/periphery.py

array: netlist/array.sp

netlist/array.sp: netlist/gen_array.py
	$(PYTHON) netlist/gen_array.py

clean:
	rm -rf build
