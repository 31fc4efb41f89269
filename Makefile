CORNER ?= tt
PYTHON := .venv/bin/python
SIGNOFF := signoff
CONFIG := signoff/rocpet.toml
export TMPDIR := /tmp
export MPLCONFIGDIR := /tmp/rocpet-matplotlib

.PHONY: all setup lane blocks test pytest quick train wireload flow datasheet plots signoff clean

all: test

# SET-UP
setup: .venv/ready

.venv/ready: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# LANE AND BLOCK BENCHES
# The doubled wire-load row would add a wscale 2 run to every lane run, so --at names the one wanted.
lane: setup
	$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER) --at wscale=1

# SPLIT SUPPLIES
# The transmit and receive dies at opposite ends of the supply range, one lane run each, outside CI.
.PHONY: split
SPLIT_OUT = build/split/$(CORNER)

split: setup
	ROCPET_SUPPLY=tx=0.735,rx=0.665 $(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER) --at wscale=1 --out $(SPLIT_OUT)/tx_high
	ROCPET_SUPPLY=tx=0.665,rx=0.735 $(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER) --at wscale=1 --out $(SPLIT_OUT)/rx_high

# The serpe bench runs its code sweep here, so the emphasis steps print; the other benches run the short decks of CI.
blocks: setup build
	$(SIGNOFF) sim $(CONFIG) driver --corner $(CORNER)
	ROCPET_SWEEPS=1 $(SIGNOFF) sim $(CONFIG) serpe --corner $(CORNER) --out build/blocks/serpe
	$(SIGNOFF) sim $(CONFIG) clkpath --corner $(CORNER)
	$(SIGNOFF) sim $(CONFIG) des --corner $(CORNER)
	$(SIGNOFF) sim $(CONFIG) handoff --corner $(CORNER)
	$(SIGNOFF) sim $(CONFIG) channel --corner $(CORNER)
	$(SIGNOFF) sim $(CONFIG) hwlaunch --corner $(CORNER)
	$(SIGNOFF) sim $(CONFIG) zq --corner $(CORNER)
	$(SIGNOFF) sim $(CONFIG) offset --corner $(CORNER)
	$(SIGNOFF) sim $(CONFIG) petaps --corner $(CORNER)

# LONG SWEEPS
# Hand-off captures, serialiser histories and deserialiser captures in full, outside CI. Each corner
# has its own output folder, so several corners can run at once. doc/sweeps.md records the results.
.PHONY: sweeps
SWEEP_OUT = build/sweeps/$(CORNER)

sweeps: setup
	mkdir -p $(SWEEP_OUT)
	@failed=""; for bench in handoff serpe des; do \
	    ROCPET_SWEEPS=1 $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) --out $(SWEEP_OUT)/$$bench \
	        > $(SWEEP_OUT)/$$bench.log 2>&1 || failed="$$failed $$bench"; \
	    cat $(SWEEP_OUT)/$$bench.log; \
	done; \
	if [ -n "$$failed" ]; then echo "make sweeps: failed at $(CORNER):$$failed"; exit 1; fi

# TESTS
test: pytest quick

pytest: setup
	$(PYTHON) -m pytest -q tests

quick: setup
	$(SIGNOFF) sim $(CONFIG) channel --corner tt
	$(SIGNOFF) sim $(CONFIG) driver --corner tt

# FLOW
# The flow bench runs the stock ORFS flow and its timing at both corners, and signoff sim judges the
# six flow rows from what it prints. flow-plot draws the routed layout of that run.
.PHONY: flow-plot
FLOW_OUT := build/flow
FLOW_GDS = $(FLOW_OUT)/spec/flow/tt/orfs/results/asap7/rocpet_logic/base/6_final.gds

flow: setup
	rm -rf $(FLOW_OUT)
	$(SIGNOFF) sim $(CONFIG) flow --corner tt --out $(FLOW_OUT)

flow-plot:
	@test -f $(FLOW_GDS) || { echo "make flow-plot: no routed layout at $(FLOW_GDS); make flow writes it"; exit 1; }
	$${PYTHON_EXE:?make flow-plot: PYTHON_EXE must name a Python with the klayout module} flow/plot.py $(FLOW_GDS) doc/plots/flow_routed.png

# DATASHEET
# SIGNOFF_COMMIT names the commit of the run in the datasheet, because the run folder records none.
SIGNOFF_RUN ?= build/signoff/rocpet
SIGNOFF_COMMIT ?=

datasheet: setup
	$(PYTHON) -m rocpet.datasheet $(SIGNOFF_RUN) $(if $(SIGNOFF_COMMIT),--commit $(SIGNOFF_COMMIT))

# DOUBLED WIRE LOADS
# Every bench runs at ss with wscale 1 and 2, one run at a time, each into its own folder. signoff sim's exit
# status also carries the bench's rows (channel_loss misses off tt), so the table judges each run by the figures
# that the bench printed. LANE=0 leaves out the two lane runs (about 45 min and 75 CPU-min each).
# make wireload-table LANE_RUNS="WSCALE1 WSCALE2" prints the table again, with the lane rows from those folders.
.PHONY: wireload-table
LANE ?= 1
LANE_RUNS ?=
WIRELOAD_OUT := build/wireload
WIRELOAD_BENCHES := handoff hwlaunch serpe clkpath des train $(if $(filter 0,$(LANE)),,lane)
WIRELOAD_LANE = $(if $(LANE_RUNS),--lane $(LANE_RUNS),$(if $(filter 0,$(LANE)),--no-lane,--lane $(WIRELOAD_OUT)/lane/spec/lane/ss_wscale_1.0 $(WIRELOAD_OUT)/lane/spec/lane/ss_wscale_2.0))

wireload: setup
	@mkdir -p $(WIRELOAD_OUT)
	@for bench in $(WIRELOAD_BENCHES); do \
	    echo "make wireload: $$bench at ss, wscale 1 and 2, log in $(WIRELOAD_OUT)/$$bench.log"; \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner ss --at wscale=1,2 -j 1 --out $(WIRELOAD_OUT)/$$bench \
	        > $(WIRELOAD_OUT)/$$bench.log 2>&1 || true; \
	done
	$(PYTHON) -m rocpet.wireload $(WIRELOAD_OUT) $(WIRELOAD_LANE) --markdown $(WIRELOAD_OUT)/table.md

wireload-table: setup
	$(PYTHON) -m rocpet.wireload $(WIRELOAD_OUT) $(WIRELOAD_LANE) --markdown $(WIRELOAD_OUT)/table.md

# The plot is drawn only when every figure of the table was read.
.PHONY: wireload-plot
wireload-plot: setup
	$(PYTHON) -m rocpet.wireload $(WIRELOAD_OUT) $(WIRELOAD_LANE) --plot doc/plots/wireload_scan.png

# MODEL PROGRAM
.PHONY: build
MODEL_SV := model/rocpet_params.sv model/rocpet_lane.sv model/rocpet_model.sv model/rocpet_top.sv
MODEL_RTL = $(sort $(wildcard rtl/*.sv))
MODEL_C = $(sort $(wildcard sw/*.c)) tb/cases.c
MODEL_BUILD := build/model
MODEL_OBJECTS = $(MODEL_C:%.c=$(MODEL_BUILD)/%.o)
MODEL_PROGRAM := build/rocpet_model

# The program is removed first, because Verilator's own make does not relink it when only an object changes.
build: rtl $(MODEL_OBJECTS)
	@mkdir -p $(MODEL_BUILD)
	@rm -f $(MODEL_PROGRAM)
	@verilator --cc --exe --build -j 2 --top-module rocpet_top -Mdir $(MODEL_BUILD)/verilated \
	    --x-assign fast --x-initial fast -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" \
	    -CFLAGS "-O2 -I$(CURDIR)/tb -I$(CURDIR)/sw" -o $(CURDIR)/$(MODEL_PROGRAM) \
	    $(MODEL_SV) $(MODEL_RTL) tb/harness.cpp $(abspath $(MODEL_OBJECTS)) > $(MODEL_BUILD)/verilator.log 2>&1 \
	    || { tail -n 40 $(MODEL_BUILD)/verilator.log; echo "make build: Verilator failed, log in $(MODEL_BUILD)/verilator.log"; exit 1; }
	@echo "make build: $(MODEL_PROGRAM)"

$(MODEL_BUILD)/%.o: %.c tb/harness.h $(wildcard sw/*.h)
	@mkdir -p $(dir $@)
	$(CC) -O2 -Wall -Itb -Isw -c $< -o $@

# MODEL PARAMETERS
# The train bench at one corner writes params.txt; model/params/CORNER.txt is that file under one line
# that names its generator. The bench's exit status also carries its rows (channel_loss misses off tt),
# so the recipe judges the run by the file it wrote.
.PHONY: params
params: setup
	rm -rf build/params/$(CORNER)
	-$(SIGNOFF) sim $(CONFIG) train --corner $(CORNER) --out build/params/$(CORNER)
	test -s build/params/$(CORNER)/spec/train/$(CORNER)/params.txt
	{ echo "# Generated by make params CORNER=$(CORNER): rocpet/benches/train.py, the train bench of signoff/rocpet.toml, at corner $(CORNER), from the transistor schematics in ngspice; the run's params.txt follows unchanged."; \
	  cat build/params/$(CORNER)/spec/train/$(CORNER)/params.txt; } > model/params/$(CORNER).txt

# TRAINING ON THE MODEL
# tt runs at the committed parameter file; ss and ff at a train run's file when there is one.
.PHONY: train
TRAIN_BUILD := build/train
TRAIN_PARAMS = $(if $(filter tt,$(CORNER)),model/params/tt.txt,$(firstword $(wildcard build/params_$(CORNER).txt model/params/$(CORNER).txt)))

train: build setup
	@mkdir -p $(TRAIN_BUILD)
	@params="$(TRAIN_PARAMS)"; log=$(TRAIN_BUILD)/train_$(CORNER)$(if $(CASE),_$(CASE)).log; \
	if [ -z "$$params" ] || [ ! -f "$$params" ]; then \
	    echo "make train: no parameter file for corner $(CORNER) yet; the train bench writes model/params/$(CORNER).txt or build/params_$(CORNER).txt"; \
	    exit 1; \
	fi; \
	echo "make train: corner $(CORNER), parameters $$params"; \
	case "$(CASE)" in \
	"") \
	    $(MODEL_PROGRAM) --params "$$params" --trace $(TRAIN_BUILD)/trace_$(CORNER).txt \
	        --eye $(TRAIN_BUILD)/eye_$(CORNER).txt > $$log; status=$$?; cat $$log; \
	    if [ $$status -ne 0 ]; then echo "make train: no link-up at corner $(CORNER), exit $$status"; exit 1; fi; \
	    $(PYTHON) -m rocpet.training_plot $(TRAIN_BUILD)/trace_$(CORNER).txt $(TRAIN_BUILD)/training_$(CORNER).png \
	        --title "training scan, model, corner $(CORNER)" || exit 1; \
	    echo "training_plot = $(TRAIN_BUILD)/training_$(CORNER).png";; \
	rref_open) \
	    $(MODEL_PROGRAM) --params "$$params" --rref-open > $$log; status=$$?; cat $$log; \
	    if [ $$status -eq 0 ]; then \
	        echo "make train: the link came up with the reference open, so calibration did not time out"; \
	    elif grep -qx "cal_timeout = 1" $$log && grep -qx "cal_done = 0" $$log; then \
	        echo "make train: calibration timed out with cal_done clear and the program exited $$status, as it must with the reference open; make stops here because the link is down"; \
	    else \
	        echo "make train: the program exited $$status without cal_timeout set and cal_done clear"; \
	    fi; \
	    exit 1;; \
	*) \
	    $(MODEL_PROGRAM) --params "$$params" --case "$(CASE)" > $$log; status=$$?; cat $$log; \
	    exit $$status;; \
	esac

# BUNDLE
# Sixteen lanes of the model that share one forwarded clock, built apart from build/rocpet_model.
# The energy per lane takes the lane bench's log at the same corner from the last sign-off (make signoff or
# .ci/run); BUNDLE_LANE_LOG names another.
.PHONY: bundle
BUNDLE_BUILD := build/bundle
BUNDLE_PROGRAM := build/rocpet_bundle
BUNDLE_SV := model/rocpet_params.sv model/rocpet_lane.sv model/rocpet_model.sv model/rocpet_bundle.sv
BUNDLE_OBJECTS = $(patsubst %.c,$(BUNDLE_BUILD)/%.o,$(sort $(wildcard sw/*.c)))
BUNDLE_PARAMS = $(TRAIN_PARAMS)
BUNDLE_LANE_LOG ?= build/signoff/rocpet/spec/lane/$(CORNER)/command.log
BUNDLE_SEED ?= 1
BUNDLE_SPREAD_UI ?= 1.0
# Switched capacitance of one receive-side clk_finedly at full code: its banks, node wires and output spine.
BUNDLE_DESKEW_FF := 10.07

$(BUNDLE_BUILD)/%.o: %.c tb/harness.h $(wildcard sw/*.h)
	@mkdir -p $(dir $@)
	$(CC) -O2 -Wall -Itb -Isw -c $< -o $@

$(BUNDLE_PROGRAM): $(BUNDLE_SV) $(MODEL_RTL) tb/bundle.cpp $(BUNDLE_OBJECTS)
	@mkdir -p $(BUNDLE_BUILD)
	@rm -f $@
	@verilator --cc --exe --build -j 2 --top-module rocpet_bundle -Mdir $(BUNDLE_BUILD)/verilated \
	    --x-assign fast --x-initial fast -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" \
	    -CFLAGS "-O2 -I$(CURDIR)/tb -I$(CURDIR)/sw" -o $(CURDIR)/$@ \
	    $(BUNDLE_SV) $(MODEL_RTL) tb/bundle.cpp $(abspath $(BUNDLE_OBJECTS)) > $(BUNDLE_BUILD)/verilator.log 2>&1 \
	    || { tail -n 40 $(BUNDLE_BUILD)/verilator.log; echo "make bundle: Verilator failed, log in $(BUNDLE_BUILD)/verilator.log"; exit 1; }

bundle: setup $(BUNDLE_PROGRAM)
	@params="$(BUNDLE_PARAMS)"; log=$(BUNDLE_BUILD)/bundle_$(CORNER).log; eyes=$(BUNDLE_BUILD)/eyes_$(CORNER); \
	if [ -z "$$params" ] || [ ! -f "$$params" ]; then echo "make bundle: no parameter file for corner $(CORNER)"; exit 1; fi; \
	rm -rf $$eyes; mkdir -p $$eyes; \
	echo "make bundle: corner $(CORNER), parameters $$params"; \
	$(BUNDLE_PROGRAM) --params "$$params" --seed $(BUNDLE_SEED) --spread-ui $(BUNDLE_SPREAD_UI) --eye-dir $$eyes > $$log; \
	status=$$?; cat $$log; \
	$(PYTHON) -m rocpet.bundle $$log --eye-dir $$eyes --lane-log $(BUNDLE_LANE_LOG) --deskew-ff $(BUNDLE_DESKEW_FF) \
	    --params "$$params"; \
	table=$$?; \
	if [ $$status -ne 0 ]; then echo "make bundle: a lane did not link or counted errors, exit $$status"; exit 1; fi; \
	if [ $$table -ne 0 ]; then echo "make bundle: the bundle's table or energy could not be formed"; exit 1; fi

# LOGIC
.PHONY: rtl reset-test rtl-test

RTL := $(sort $(wildcard rtl/*.sv))
RTL_BUILD := build/rtl
IVERILOG := iverilog -g2012 -Wall -Wno-timescale

rtl:
	mkdir -p $(RTL_BUILD)
	verilator --lint-only -Wall --top-module rocpet_logic $(RTL)
	yosys -q -l $(RTL_BUILD)/yosys.log -p 'read_slang $(RTL) --top rocpet_logic; hierarchy -check -top rocpet_logic; proc; check -assert; select -assert-none t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$sr; synth -top rocpet_logic; check -assert; select -assert-none t:$$_DLATCH* t:$$_DLATCHSR* t:$$_SR_*; tee -o $(RTL_BUILD)/stat.txt stat'
	@grep -E "cells|DFF" $(RTL_BUILD)/stat.txt | head -8

reset-test:
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -s reset_test -o $(RTL_BUILD)/reset_test.vvp tb/reset_test.sv $(RTL)
	vvp -n $(RTL_BUILD)/reset_test.vvp

rtl-test: setup
	mkdir -p $(RTL_BUILD)
	$(PYTHON) -c 'from rocpet.measure import prbs7; print("\n".join(str(bit) for bit in prbs7(512)))' > $(RTL_BUILD)/prbs7_bits.txt
	$(IVERILOG) -s rtl_prbs7 -o $(RTL_BUILD)/rtl_prbs7.vvp tb/rtl_prbs7.sv rtl/prbs7.sv
	vvp -n $(RTL_BUILD)/rtl_prbs7.vvp +bits=$(RTL_BUILD)/prbs7_bits.txt
	$(IVERILOG) -s rtl_logic -o $(RTL_BUILD)/rtl_logic.vvp tb/rtl_logic.sv $(RTL)
	vvp -n $(RTL_BUILD)/rtl_logic.vvp

# PLOTS
plots: setup
	$(PYTHON) -m rocpet.channel_plot

# SIGN-OFF
signoff: setup
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
