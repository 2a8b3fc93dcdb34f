PYTHON ?= python3
CORNER ?= tt
CELLS := mux2 mux4 clkbuf segment refdiv chopper ppdet strongarm
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist lane calibration channel rtl-test unit signoff test calibration-checks trim-table clean

all: netlist

netlist: $(NETLISTS) build/netlist/kitcells.spice

build/netlist/%.spice: cells/%.sch xschem/xschemrc $(wildcard xschem/tutla/*.sym) tutla/netlist.py
	$(PYTHON) -m tutla.netlist $*

build/netlist/kitcells.spice: tutla/netlist.py
	$(PYTHON) -m tutla.netlist --kit-only

lane: netlist
	$(PYTHON) benches/lane.py --corner $(CORNER) --plots

calibration: netlist
	$(PYTHON) benches/calibration.py --corner $(CORNER)

channel:
	$(PYTHON) channel/bench.py --plots

rtl-test:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/tb_bit_order tests/rtl/tb_bit_order.sv rtl/tutla_prbs7.sv rtl/tutla_serialiser.sv rtl/tutla_lane.sv
	vvp -n build/rtl/tb_bit_order

trim-table: netlist
	$(PYTHON) -m tutla.trimtable

calibration-checks: netlist
	$(PYTHON) benches/calibration.py --corner $(CORNER) --front-end --open-line

bench-%: netlist
	$(PYTHON) -m tutla.spice benches/$*_tb.sp --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/tutla.toml

test: netlist unit rtl-test signoff

clean:
	rm -rf build
