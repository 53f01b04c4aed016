# korsense-adc

SHELL := bash
PYTHON ?= python3
SIGNOFF ?= signoff
RTL := rtl/oes_pointer.sv rtl/oes_rotator.sv rtl/korsense_logic.sv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/dac_array.gds
MODEL_SOURCES := model/model_parameters.sv $(RTL) model/gaussian_noise.sv model/sense_source.sv \
	model/loop_filter.sv model/analog_loop.sv model/flash_adc.sv model/current_dac.sv \
	model/korsense_model.sv
MODEL := build/model/korsense_model

.PHONY: all rtl layout layout-png logic-bench logic-flow model test sim plots crossed draws tables loop signoff check clean

all: rtl layout model

rtl: build/rtl/korsense_logic.vvp

build/rtl/korsense_logic.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(RTL)

# Real-number model of the modulator around the chip's OES logic. The model is small, so it is
# compiled as one file without precompiled headers to save build time. Verilator's run-time library
# runs on every evaluation and every recorded code, so it gets -O1, which costs 3 s of build and
# saves a twentieth of a run. GCC's partial redundancy elimination (-ftree-pre) keeps the loop
# filter's nodes in registers across steps, after which the vectorizer no longer pairs the two
# integrators and a run takes 1.4 times as long, so it is turned off. Neither flag changes a result.
model: $(MODEL)

$(MODEL): $(MODEL_SOURCES) model/korsense_model_main.cpp
	@mkdir -p $(@D)
	verilator --cc --exe --build -j 2 -Wall -O3 --top-module korsense_model -Mdir build/model/obj \
		-o ../korsense_model -MAKEFLAGS "VM_PARALLEL_BUILDS=0 OPT_FAST=-O2 OPT_GLOBAL=-O1" -CFLAGS -fno-tree-pre \
		$(MODEL_SOURCES) model/korsense_model_main.cpp >build/model/build.log 2>&1 \
		|| { tail -30 build/model/build.log; exit 1; }

# DAC unit array GDS from its Magic script. Magic ends at the end of its input even after a
# script error, so the target checks that the GDS was written.
layout: $(LAYOUT)

$(LAYOUT): layout/dac_array.tcl
	@mkdir -p $(@D) && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dac_array.tcl </dev/null >build/layout.log 2>&1 || true
	@test -s $@ || { tail -20 build/layout.log; echo "layout: $@ was not written" >&2; exit 1; }

# picture of the array for the docs
layout-png: $(LAYOUT)
	klayout -zz -r layout/plot_layout.py -rd gds=$(LAYOUT) -rd png=doc/dac_array_layout.png

# self-checking logic testbench; prints failures = N
logic-bench:
	@mkdir -p build/rtl
	@iverilog -g2012 -o build/rtl/korsense_logic_tb.vvp tests/logic/korsense_logic_tb.sv $(RTL)
	@vvp -n build/rtl/korsense_logic_tb.vvp

# routed logic on sky130hd through the OpenROAD flow, in build/logic_flow
logic-flow:
	$(PYTHON) benches/logic_flow.py

test: model
	$(PYTHON) -m pytest -q tests

# Whole modulator at tt: DC inputs and a -6 dBFS sine, with a plot of the sine record.
# The plot is made from whatever sine record the run left, then the target exits with signoff
# sim's status, so a row that is unmet or has no figure fails it. A progress line comes every
# minute and counts the four transistor records of this run only.
# signoff sim refuses an output folder that holds files of others, so its run folder sits below
# the target's own folder, beside the log and the plot.
SIM_DIR := build/sim
SIM_OUT = $(SIM_DIR)/signoff
SIM_PLOT = $(SIM_DIR)/sine_tt.png
SIM_TITLE := whole modulator on transistors, schematic with the extracted DAC array, tt, -6 dBFS at 40 kHz (make sim)
SIM_RECORDS = $(SIM_OUT)/spec/dc_transfer/*/codes.txt $(SIM_OUT)/spec/sine/*/codes.txt

sim: rtl layout model
	@echo "sim: dc_transfer at three DC inputs and sine, tt, four ngspice runs of about three CPU-minutes each"
	@echo "sim: run folders in $(SIM_OUT)/spec"
	@mkdir -p $(SIM_DIR)
	@( minutes=0; while sleep 60 >/dev/null 2>&1; do minutes=$$((minutes + 1)); \
		done_runs=$$(ls $(SIM_RECORDS) 2>/dev/null | wc -l); \
		echo "sim: $$minutes min, $$done_runs of 4 runs done"; done ) & ticker=$$!; \
	$(SIGNOFF) sim signoff/korsense.toml dc_transfer sine --corner tt --out $(SIM_OUT) \
		2>&1 | tee $(SIM_DIR)/signoff.log; status=$${PIPESTATUS[0]}; \
	kill $$ticker; \
	plotted=0; if [ -f $(SIM_OUT)/spec/sine/tt/codes.txt ]; then \
		$(PYTHON) scripts/plot_sine.py $(SIM_OUT)/spec/sine/tt/codes.txt $(SIM_PLOT) "$(SIM_TITLE)" \
			&& plotted=1 && echo "sim: plot in $(SIM_PLOT)"; \
	else echo "sim: no sine record, no plot"; fi; \
	if [ $$status -eq 0 ] && [ $$plotted -eq 1 ]; then echo "sim: every row met"; exit 0; fi; \
	echo "sim: FAILED, signoff sim exit status $$status; rows missed or without a figure:"; \
	grep '^row ' $(SIM_DIR)/signoff.log | grep -v ', met ' || echo "sim: (signoff sim printed no row line)"; \
	exit 1

# Datasheet plots from the bench folders of a sign-off run: the model's worst spectrum, the DC
# transfer of transistors and model, the input noise density, the start-up and the sine record.
PLOT_RUN ?= build/signoff/korsense
PLOT_LABEL ?= signoff run
plots:
	$(PYTHON) scripts/plot_datasheet.py $(PLOT_RUN) doc "$(PLOT_LABEL)"
	$(PYTHON) scripts/plot_sine.py $(PLOT_RUN)/spec/sine/tt/codes.txt doc/sine_tt.png \
		"whole modulator on transistors, schematic with the extracted DAC array, tt, -6 dBFS at 40 kHz ($(PLOT_LABEL))"

# Each block's shortest bench at the crossings of the specification's ranges, outside CI. The
# crossing corners live in their own configuration, which `make check` does not run. Only the
# threshold and unit-current benches take mismatch samples: the loop and noise benches have no DC
# path round their integrators and rail under mismatch. The unit-current row is a sigma, which two
# samples cannot pin down, so it takes the thirty of its row (about 110 CPU-s for the four corners).
CROSSED := ff_hot_low,ss_cold_rclow,ss_hot_rclow,ff_cold_rchigh
CROSSED_BENCHES := opamp1_loop opamp2_loop ladder_loop input_range noise

crossed: rtl layout
	-$(SIGNOFF) sim signoff/crossed/korsense_crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) \
		--out build/crossed
	-$(SIGNOFF) sim signoff/crossed/korsense_crossed.toml flash_thresholds --corner $(CROSSED) \
		--samples 2 --out build/crossed_sampled
	-$(SIGNOFF) sim signoff/crossed/korsense_crossed.toml dac_mismatch --corner $(CROSSED) \
		--samples 30 --out build/crossed_dac

# The model's main figure over fifty further DAC draws at each corner, outside CI: the 10th
# percentile of the per-draw worst tone (sfdr_p10_db), so that model_sfdr does not rest on its
# ten seeds. About a minute of CPU a corner on the model, after the block runs.
DRAW_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

draws: rtl layout model
	$(SIGNOFF) sim signoff/draws/korsense_draws.toml model_draws --corner $(DRAW_CORNERS) --out build/draws

tables:
	$(PYTHON) scripts/gmid_tables.py

loop:
	$(PYTHON) scripts/loop_design.py

# Sign-off runs at most four jobs at a time. The whole run used 7,992 CPU-seconds with eight jobs,
# 6,908 and 7,101 with four, and 7,659 with three, so beyond eight jobs the machine's own load
# moves the CPU more than the job count does. Four keep the run near 36 minutes.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)

signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; exit $$status

check: rtl layout model test
	@$(MAKE) --no-print-directory signoff; status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
