IVERILOG ?= iverilog
OPENVAF ?= openvaf
SIGNOFF ?= signoff
MAGIC ?= magic
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl model logic flow layout layout-check layout-png test signoff oscillator crystal-loss crossings reenable working-amplitude clean

all: rtl model

rtl: build/rtl/duty_cycle_fsm.vvp build/rtl/fsm_checked.vvp

# Compiled for d_cosim (simulation = "ivlng"), which loads it through libvvp
build/rtl/duty_cycle_fsm.vvp: rtl/duty_cycle_fsm.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ -s duty_cycle_fsm $<

# The same with its checker beside it, for the self-checking bench around the model
build/rtl/fsm_checked.vvp: rtl/duty_cycle_fsm.sv tests/logic/duty_cycle_checker.sv tests/logic/fsm_checked.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ -s fsm_checked $^

# Verilog-A model of amp_core for the model benches
model: build/model/amp_core.osdi

build/model/amp_core.osdi: model/amp_core.va
	mkdir -p build/model
	$(OPENVAF) $< -o $@

layout: build/layout/amp_core.gds

# Magic runs inside build/layout, so anything it writes stays under build
build/layout/amp_core.gds: layout/amp_core.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/amp_core.tcl < /dev/null > magic.log 2>&1
	test -s $@

# latch-up distances part by part, and the planted test bug that must fail them
layout-check: build/layout/amp_core.gds
	PYTHON_EXE=$(PYTHON_EXE) MAGIC=$(MAGIC) MAGICRC=$(MAGICRC) sh tests/layout/run.sh

# not run in CI
layout-png: build/layout/amp_core.gds
	$(PYTHON_EXE) layout/plot.py $< doc/amp_core_layout.png

logic:
	sh tests/logic/run.sh

# state machine through the stock OpenROAD flow
flow:
	sh flow/run.sh

# whole circuit on transistors, typical corner (about 6 minutes)
oscillator: rtl model layout
	$(SIGNOFF) sim signoff/buntick.toml oscillator --corner typical --out build/signoff/oscillator

# loss that the oscillator bench's integration adds to the bare crystal (outside CI)
crystal-loss:
	cd benches && ngspice -b crystal_loss.sp | grep _kohm

# the specification's crossings, each block's shortest benches (outside CI)
crossings: rtl layout
	sh runs/crossings.sh

# re-enable steps with the crystal near 50 mV, three corners (outside CI)
reenable: rtl layout
	$(SIGNOFF) sim runs/outside.toml reenable --corner typical --out build/signoff/reenable-typical & \
	$(SIGNOFF) sim runs/outside.toml reenable --corner slow_cold --out build/signoff/reenable-slow_cold & \
	wait
	$(SIGNOFF) sim runs/outside.toml reenable --corner fast_hot --out build/signoff/reenable-fast_hot

# the working amplitude from starts below and above it, three corners (outside CI)
working-amplitude: rtl layout
	sh runs/working_amplitude.sh

signoff: rtl model layout
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

.PHONY: measure-test
measure-test:
	tclsh tests/measure/run.tcl

test: rtl model logic layout layout-check measure-test signoff

clean:
	rm -rf build

# Comparator runs outside CI (results in the design notes, Comparators)
REVIEW_RUNS := runs/outside.toml

.PHONY: amplitude-steps trip-200 threshold-graze trip-crossings duty-codes scaled-loop lost-clock

# trip points against XI's true mean, amplifier and crystal, about 20 minutes a corner
amplitude-steps:
	$(SIGNOFF) sim $(REVIEW_RUNS) amplitude_steps --schematic --corner slow_cold,fast_hot,typical -j 2 --out build/signoff/amplitude_steps

# duty-cycled power at codes 001 and 111, model, typical (about 10 minutes)
duty-codes: rtl model layout
	$(SIGNOFF) sim $(REVIEW_RUNS) duty_cycled_001 duty_cycled_111 --corner typical -j 2 --out build/signoff/duty_codes

# 200 mismatch samples of the trip difference at typical
trip-200:
	$(SIGNOFF) sim signoff/buntick.toml trip --schematic --corner typical --samples 200 -j 2 --out build/signoff/trip_200

# comparator edges into kit cells, amplitude across each threshold by 0.2 mV a cycle
threshold-graze:
	$(SIGNOFF) sim $(REVIEW_RUNS) threshold_graze --schematic --corner typical,slow_cold,fast_hot -j 2 --out build/signoff/threshold_graze

# the specification's supply crossings of the trip bench, one sample each
trip-crossings:
	$(SIGNOFF) sim signoff/buntick.toml trip --schematic --samples 0 -j 1 --corner slow_cold --at vdd=0.6 --at vddh=1.32 --out build/signoff/trip_cross_1
	$(SIGNOFF) sim signoff/buntick.toml trip --schematic --samples 0 -j 1 --corner slow_cold --at vddh=1.32 --out build/signoff/trip_cross_2
	$(SIGNOFF) sim signoff/buntick.toml trip --schematic --samples 0 -j 1 --corner fast_hot --at vdd=0.5 --at vddh=1.08 --out build/signoff/trip_cross_3

# the duty-cycled loop on transistors with a crystal scaled to Lm/20, about two and a half
# hours a corner (outside CI); the script reads each raw file
# the duty-cycled model run with CLK held for 1.5 s inside an OFF (outside CI)
lost-clock: rtl model layout
	$(SIGNOFF) sim runs/outside.toml lost_clock --corner typical --out build/signoff/lost_clock

scaled-loop: rtl model layout
	$(SIGNOFF) sim runs/outside.toml scaled_loop --corner typical,slow_cold -j 2 --out build/signoff/scaled_loop
	for raw in build/signoff/scaled_loop/*/scaled_loop.raw; do echo "== $$raw"; tclsh runs/scaled_loop.tcl $$raw; done

# Datasheet curves (outside CI): the sweeps and their CSV files, then the plots
.PHONY: datasheet-runs datasheet-plots

datasheet-runs: rtl model layout
	sh runs/datasheet.sh

# The stamp is written only once matplotlib has installed, so a failed install is retried.
build/venv/matplotlib.stamp:
	$(PYTHON_EXE) -m venv build/venv
	build/venv/bin/pip install matplotlib
	touch $@

datasheet-plots: build/venv/matplotlib.stamp
	build/venv/bin/python doc/plots.py doc/data doc
