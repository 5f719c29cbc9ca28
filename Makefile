SHELL := bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup main test unit signoff trim-sweep energy stretch crossings sizing array layout extract layout-picture clean

setup:
	bash scripts/setup.sh

main: setup array extract
	mkdir -p build
	$(PYTHON) bench/macro.py --corner $(CORNER) | tee build/macro_$(CORNER).txt
	$(PYTHON) bench/table.py build/macro_$(CORNER).txt

test: setup array layout unit signoff

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

trim-sweep: setup array extract
	$(PYTHON) bench/trim_sweep.py --corner $(CORNER)

energy: setup array extract
	mkdir -p build
	$(PYTHON) bench/energy.py --corner $(CORNER) | tee build/energy_$(CORNER).txt

# 250 MHz at every corner; CI runs it at tt and fs only
stretch: setup array layout
	mkdir -p build
	signoff sim signoff/gulch_ram.toml macro --corner tt,ss,ff,sf,fs --at tclk_ns=4.0 -j 3 --out build/stretch \
		| tee build/stretch.txt

# each block's shortest bench at the crossings of the ranges; a failed bench is recorded and fails the target at the end
CROSSINGS := ss_hot,sf_hot,ff_low,ss_res_low,ff_res_high
CROSSING_BENCHES := snm offset trim back_to_back
crossings: setup array layout
	mkdir -p build/crossings
	rm -f build/crossings/failed.txt
	for bench in $(CROSSING_BENCHES); do \
		signoff sim bench/crossings.toml $$bench --corner $(CROSSINGS) -j 3 --out build/crossings/$$bench \
			| tee build/crossings/$$bench.txt || echo $$bench >> build/crossings/failed.txt; \
	done
	@if [ -s build/crossings/failed.txt ]; then echo "failed: $$(cat build/crossings/failed.txt)"; exit 1; fi

sizing:
	$(PYTHON) sizing/tables.py
	$(PYTHON) sizing/bitcell.py
	$(PYTHON) sizing/sense_amp.py
	$(PYTHON) sizing/periphery.py
	$(PYTHON) sizing/precharge.py
	$(PYTHON) sizing/column.py
	$(PYTHON) sizing/timing.py

array: netlist/array.sp netlist/delay_chain.sp

# the drawn sense row, and the schematic that LVS holds it to: the row without its estimated wire loads
layout: build/gds/sense_row.gds build/lvs/sense_row.sp

build/gds/sense_row.gds: layout/sense_row.py
	$(PYTHON) layout/sense_row.py --out $@

build/lvs/sense_row.sp: netlist/sense_row.sp netlist/col_mux.sp netlist/sense_amp.sp
	mkdir -p $(dir $@)
	grep -hv '^Cwire_est' $^ > $@

# its extracted netlist, for the macro benches run outside signoff (signoff extracts its own)
extract: build/extracted/sense_row.spice

build/extracted/sense_row.spice: build/gds/sense_row.gds build/lvs/sense_row.sp signoff/sense_row.toml
	signoff extract signoff/sense_row.toml sense_row

layout-picture: build/gds/sense_row.gds
	klayout -zz -r layout/picture.py -rd gds=build/gds/sense_row.gds -rd png=doc/sense_row.png

netlist/array.sp: netlist/gen_array.py
	$(PYTHON) netlist/gen_array.py

netlist/delay_chain.sp: netlist/gen_delay_chain.py
	$(PYTHON) netlist/gen_delay_chain.py

clean:
	rm -rf build
