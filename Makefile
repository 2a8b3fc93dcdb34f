PYTHON ?= python3
CORNER ?= tt
CELLS := mux2 mux4 clkbuf segment replica refdiv chopper ppdet strongarm
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LOGIC_SOURCES := rtl/tutla_prbs7.sv rtl/tutla_serialiser.sv rtl/tutla_trim_decode.sv rtl/tutla_registers.sv rtl/tutla_sequencer.sv rtl/tutla_logic.sv

.PHONY: all requirements netlist lane model calibration channel rtl-test unit signoff test calibration-checks trim-table clean synth logic strongarm-record serialiser-window k-scan lane-pair best-k-ss

all: netlist

requirements:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

netlist: $(NETLISTS) build/netlist/kitcells.spice

build/netlist/%.spice: cells/%.sch xschem/xschemrc $(wildcard xschem/tutla/*.sym) tutla/netlist.py
	$(PYTHON) -m tutla.netlist $*

build/netlist/kitcells.spice: tutla/netlist.py
	$(PYTHON) -m tutla.netlist --kit-only

lane: requirements netlist
	$(PYTHON) benches/lane.py lane --corner $(CORNER) --plots

model: netlist
	$(PYTHON) benches/lane.py model --corner $(CORNER)

calibration: netlist
	$(PYTHON) benches/calibration.py --corner $(CORNER)

channel:
	$(PYTHON) channel/bench.py --plots

rtl-test:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/tb_bit_order tests/rtl/tb_bit_order.sv rtl/tutla_prbs7.sv rtl/tutla_serialiser.sv rtl/tutla_lane.sv
	vvp -n build/rtl/tb_bit_order
	iverilog -g2012 -o build/rtl/tb_reset tests/rtl/tb_reset.sv $(LOGIC_SOURCES)
	vvp -n build/rtl/tb_reset +strict=1

synth:
	mkdir -p build/synth
	yosys -q -l build/synth/tutla_logic.log -p "read_slang rtl/*.sv --top tutla_logic; synth -top tutla_logic; check -assert; stat"
	! grep -i "warning" build/synth/tutla_logic.log | grep -v -e "ABC: Warning: The network is combinational" -e "0 warnings"

logic:
	$(PYTHON) benches/logic.py --plots

trim-table: netlist
	$(PYTHON) -m tutla.trimtable

calibration-checks: netlist
	$(PYTHON) benches/calibration.py --corner $(CORNER) --open-line

.PHONY: frontend frontend-record ppdet-record refdiv-record refdiv-pad

frontend: netlist
	$(PYTHON) benches/frontend.py --corner $(CORNER) --jobs 3

frontend-record: netlist
	$(PYTHON) -m tutla.record doc/records/frontend.txt --target $@ $(foreach corner,tt ss ff,--run "$(PYTHON) benches/frontend.py --corner $(corner) --jobs 3")

# the detector pair at the seven PVT points, two runs side by side; at a crossing the common-mode error and the reset
# are held to a quarter of the driver's code step there, from the crossing's own segment sweep
ppdet-record: netlist
	$(PYTHON) -m tutla.record doc/records/ppdet.txt --target $@ --jobs 2 \
		$(foreach corner,tt ss ff,--run "$(PYTHON) -m tutla.spice benches/ppdet_tb.sp --corner $(corner) --out build/runs/ppdet_$(corner)") \
		$(foreach crossing,ss-cold ff-hot-low ss-rc-low ff-rc-high,--run "$(PYTHON) -m tutla.crossed ppdet --crossing $(crossing) --out build/runs/ppdet_crossed")

# refdiv at the seven PVT points, two runs side by side: the reference against pad P (its crossing within a quarter
# of a code of the design's) and the transient bench
refdiv-record: netlist
	$(PYTHON) -m tutla.record doc/records/refdiv.txt --target $@ --jobs 2 \
		$(foreach point,tt ss ff ss-cold ff-hot-low ss-rc-low ff-rc-high,--run "$(PYTHON) benches/refdiv_pad.py --point $(point) --transient --out build/runs/refdiv_$(point)")

# the reference against pad P alone at one point (POINT=tt, ss, ff or a crossing)
POINT ?= $(CORNER)
refdiv-pad: netlist
	$(PYTHON) benches/refdiv_pad.py --point $(POINT)

lane-pair: netlist
	$(PYTHON) -m tutla.record doc/records/lane_pair.txt --target $@ --run "$(PYTHON) -m tutla.lane_pair --corner tt"

# the comparator at the seven PVT points, STRONGARM_JOBS sweeps side by side, each on one ngspice
STRONGARM_JOBS ?= 3
strongarm-record: netlist
	$(PYTHON) -m tutla.record doc/records/strongarm.txt --target $@ --jobs $(STRONGARM_JOBS) $(foreach corner,tt ss ff,--run "$(PYTHON) -m tutla.strongarm_sweep --corner $(corner) --vcm 0.5 --pad --out build/runs/measure_strongarm/$(corner)") $(foreach crossing,ss-cold ff-hot-low ss-rc-low ff-rc-high,--run "$(PYTHON) -m tutla.crossed strongarm --crossing $(crossing) --out build/runs/measure_strongarm/crossed")

# the window at the lane's de-emphasis code, and the line at k = 0, where every segment loads main
SERIALISER_K ?= 5
serialiser-window: netlist
	$(PYTHON) -m tutla.record doc/records/serialiser_window.txt --target $@ $(foreach corner,tt ss ff,--run "$(PYTHON) -m tutla.serialiser_check --corner $(corner) --window --jobs 2 --set k=$(SERIALISER_K) --out build/runs/measure_serialiser/$(corner)_k$(SERIALISER_K)" --run "$(PYTHON) -m tutla.serialiser_check --corner $(corner) --set k=0 --out build/runs/measure_serialiser/$(corner)_k0")

k-scan:
	$(PYTHON) -m tutla.record doc/records/k_scan.txt --target $@ $(foreach corner,tt ss,$(foreach k,3 4 5 6 7,--run "env SIGNOFF_DIR=build/runs/measure_kscan/$(corner)_k$(k) $(PYTHON) benches/lane.py lane --behavioural --corner $(corner) --k $(k) --bits 456"))

# the transistor lane at ss at the model's best k (5 there) and one k either side, side by side
best-k-ss: requirements netlist
	$(PYTHON) -m tutla.record doc/records/best_k_ss.txt --target $@ --jobs 3 --run "env SIGNOFF_DIR=build/runs/best_k_ss/best $(PYTHON) benches/lane.py lane --corner ss" $(foreach k,4 6,--run "env SIGNOFF_DIR=build/runs/best_k_ss/k$(k) $(PYTHON) benches/lane.py lane --corner ss --k $(k)")

# the transistor lane at ss once, as signoff runs it
.PHONY: lane-ss
lane-ss: requirements netlist
	$(PYTHON) -m tutla.record doc/records/lane_ss.txt --target $@ --run "env SIGNOFF_DIR=build/runs/lane_ss $(PYTHON) benches/lane.py lane --corner ss --jobs 1"

# every block's shortest bench at the crossed corners, one ngspice run at a time; the front end (about 520 CPU s
# a crossing) runs at the two crossings that stress it most, slow and cold, and fast and hot at the low supply
.PHONY: crossed-corners
crossed-corners: netlist
	$(PYTHON) -m tutla.record doc/records/crossed_corners.txt --target $@ --run "$(PYTHON) -m tutla.crossed all --frontend ss-cold,ff-hot-low --out build/runs/X/crossed"

# zcal over the 16 mismatch seeds at each crossing, one crossing at a time with three seeds side by side (about
# 1,400 CPU s a crossing)
.PHONY: zcal-crossed
zcal-crossed: requirements netlist
	$(PYTHON) -m tutla.record doc/records/zcal_crossed.txt --target $@ --run "$(PYTHON) -m tutla.crossed zcal --out build/runs/zcal_crossed"

# the transistor front end at ff-hot-low and ss-rc-low side by side (about 520 CPU s each): its decisions at the
# logic's averaged code and its upper neighbour must straddle the crossing as the model says
.PHONY: frontend-crossed
frontend-crossed: netlist
	$(PYTHON) -m tutla.record doc/records/frontend_crossed.txt --target $@ --jobs 2 $(foreach crossing,ff-hot-low ss-rc-low,--run "$(PYTHON) -m tutla.crossed frontend --crossing $(crossing) --out build/runs/frontend_crossed")

# the cases that miss a limit or stop at a crossing, each on its own (block-crossing)
CROSSED_MISSES := segment-ss-cold segment-ff-rc-high refdiv-ff-hot-low refdiv-ff-rc-high strongarm-ff-hot-low \
	strongarm-ss-rc-low strongarm-ff-rc-high frontend-ff-hot-low
.PHONY: $(CROSSED_MISSES:%=crossed-%)
$(CROSSED_MISSES:%=crossed-%): crossed-%: netlist
	$(PYTHON) -m tutla.crossed $(firstword $(subst -, ,$*)) --crossing $(patsubst $(firstword $(subst -, ,$*))-%,%,$*)

# supply energy per bit at 16 Gb/s, split by supply group
.PHONY: energy
energy: netlist
	$(PYTHON) benches/energy.py --corner $(CORNER)

# de-emphasis at every k and launch swing at k = 0, near pad (the rows are at ss)
.PHONY: deemph swing
deemph: netlist
	$(PYTHON) benches/driver.py deemph --corner $(CORNER)

swing: netlist
	$(PYTHON) benches/driver.py swing --corner $(CORNER)

# the post path against the main path and pad P against pad N of the segment, at each corner
.PHONY: segment-paths
segment-paths: netlist
	for corner in tt ss ff; do $(PYTHON) benches/segment_paths.py --corner $$corner || exit 1; done

# differential return loss of the pads at tt's loaded code, aligned, beside the ideal 50 ohm and 200 fF a leg
.PHONY: return-loss
return-loss: requirements netlist
	$(PYTHON) -m tutla.record doc/records/return_loss.txt --target $@ --run "$(PYTHON) -m tutla.return_loss --corner tt --out build/runs/return_loss_tt --plot doc/plots/return_loss.png"

bench-%: netlist
	$(PYTHON) -m tutla.spice benches/$*_tb.sp --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/tutla.toml

test: requirements netlist unit rtl-test synth signoff

clean:
	rm -rf build

.PHONY: zcal offset-table

zcal: netlist
	$(PYTHON) benches/zcal.py --corner $(CORNER) --jobs 3

# the code offset from the driver's V-I at the seven PVT points, three at a time: the common part that refdiv's ratio
# carries and the CAL_CONFIG table; writes tutla/offset_table.py and the reset value
offset-table: netlist
	$(PYTHON) -m tutla.record doc/records/offset_table.txt --target $@ --run "$(PYTHON) -m tutla.offsets --write --jobs 3 --out build/runs/offset_table"

# layout stand-in: the lane at ss, zcal at every corner and the energy at tt, each at the corner's own wire load
# (0.15 fF a local net) and with every wire load doubled (cwire = 0.3 fF); the channel takes no cwire
WIRE_DOUBLED := 0.3e-15
WIRE_RUNS := build/runs/wire_loads
.PHONY: wire-loads wire-loads-lane wire-loads-zcal wire-loads-energy
wire-loads: wire-loads-lane wire-loads-zcal wire-loads-energy bathtub-ss

wire-loads-lane: requirements netlist
	$(PYTHON) -m tutla.record doc/records/wire_loads_lane.txt --target $@ --jobs 2 \
		--run "env SIGNOFF_DIR=$(WIRE_RUNS)/lane_ss_single $(PYTHON) benches/lane.py lane --corner ss" \
		--run "env SIGNOFF_DIR=$(WIRE_RUNS)/lane_ss_doubled $(PYTHON) benches/lane.py lane --corner ss --set cwire=$(WIRE_DOUBLED)"

wire-loads-zcal: netlist
	$(PYTHON) -m tutla.record doc/records/wire_loads_zcal.txt --target $@ --jobs 3 \
		$(foreach corner,tt ss ff,--run "env SIGNOFF_DIR=$(WIRE_RUNS)/zcal_$(corner)_single $(PYTHON) benches/zcal.py --corner $(corner) --jobs 2" \
		--run "env SIGNOFF_DIR=$(WIRE_RUNS)/zcal_$(corner)_doubled $(PYTHON) benches/zcal.py --corner $(corner) --jobs 2 --set cwire=$(WIRE_DOUBLED)")

wire-loads-energy: netlist
	$(PYTHON) -m tutla.record doc/records/wire_loads_energy.txt --target $@ --jobs 2 \
		--run "env SIGNOFF_DIR=$(WIRE_RUNS)/energy_tt_single $(PYTHON) benches/energy.py --corner tt" \
		--run "env SIGNOFF_DIR=$(WIRE_RUNS)/energy_tt_doubled $(PYTHON) benches/energy.py --corner tt --set cwire=$(WIRE_DOUBLED)"

# the model's estimated error rate against sampling phase at ss (1 mV rms noise, 1 ps rms jitter) beside the
# transistor eye's opening against phase, from one lane run at the model's best k and the logic's code, with its eye
.PHONY: bathtub-ss
bathtub-ss: requirements netlist
	$(PYTHON) -m tutla.record doc/records/bathtub_ss.txt --target $@ \
		--run "env SIGNOFF_DIR=build/runs/bathtub_ss $(PYTHON) benches/lane.py lane --corner ss --bathtub doc/plots/bathtub_ss.png --plots"

# tutla_logic through the kit's stock OpenROAD flow to a routed design, timed at the slow and fast corners
.PHONY: flow
flow:
	$(PYTHON) benches/flow.py

# records of a whole signoff run, read from its folder without rerunning anything: the CPU and wall time of every
# bench and fault run, and every figure with the revision; CI_LOG is the same .ci/run's console output, whose last
# lines give its whole wall and CPU time
SIGNOFF_RUN ?= build/signoff/tutla
.PHONY: ci-cost signoff-figures
ci-cost:
	$(PYTHON) -m tutla.cost $(SIGNOFF_RUN) --out doc/records/ci_cost.txt $(if $(CI_LOG),--ci-log $(CI_LOG))

signoff-figures:
	$(PYTHON) -m tutla.figures $(SIGNOFF_RUN) --out doc/records/signoff_figures.txt

# the model's eye at ss against the skew of ck4[1] and the duty-cycle error of all four 4 GHz phases, with the
# transistor launch bench and lane at ss with ck4[1] 10 ps late beside it (about 25 CPU minutes, one ngspice)
.PHONY: phase-margin-ss
phase-margin-ss: requirements netlist
	$(PYTHON) -m tutla.record doc/records/phase_margin_ss.txt --target $@ \
		--run "$(PYTHON) -m tutla.phase_margin --corner ss --out build/runs/phase_margin_ss --plot doc/plots/phase_margin_ss.png --transistor"
