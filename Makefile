CORNER ?= tt
PYTHON := .venv/bin/python
SIGNOFF := signoff
CONFIG := signoff/rocpet.toml
LIMITS := signoff/rocpet.limits.toml
export TMPDIR := /tmp
export MPLCONFIGDIR := /tmp/rocpet-matplotlib
MODEL_SV := model/rocpet_params.sv model/rocpet_lane.sv model/rocpet_model.sv model/rocpet_top.sv
MODEL_RTL = $(sort $(wildcard rtl/*.sv))
MODEL_C = $(sort $(wildcard sw/*.c)) tb/cases.c
MODEL_BUILD := build/model
MODEL_OBJECTS = $(MODEL_C:%.c=$(MODEL_BUILD)/%.o)
MODEL_PROGRAM := build/rocpet_model

.PHONY: all setup lane blocks test pytest quick train wireload flow datasheet plots signoff clean

all: test

# INPUT CHECKS
# CORNER and CASE are checked when the makefile is read, so a wrong value stops make before any run.
CORNERS := $(shell awk '/^\[/ { inside = ($$0 == "[[corner]]") } inside && $$1 == "name" { gsub(/"/, "", $$3); print $$3 }' $(LIMITS))
CASES := $(sort rref_open $(shell sed -n '/bench_cases\[\] = {/,/^};/s/^ *{"\([a-z0-9_]*\)".*/\1/p' tb/cases.c))
CORNER_GOALS := lane blocks split sweeps params train bundle

ifneq ($(filter $(CORNER_GOALS),$(MAKECMDGOALS)),)
ifeq ($(CORNERS),)
$(error no corners could be read from $(LIMITS))
endif
ifneq ($(words $(CORNER)),1)
$(error CORNER must be one of the sign-off corners: $(CORNERS))
endif
ifeq ($(filter $(CORNER),$(CORNERS)),)
$(error CORNER=$(CORNER) is not a corner of the sign-off; the corners are: $(CORNERS))
endif
endif

ifneq ($(CASE),)
ifneq ($(filter train,$(MAKECMDGOALS)),)
ifeq ($(filter $(firstword $(subst :, ,$(CASE))),$(CASES)),)
$(error CASE=$(CASE) is not a case of the model program; the cases are: $(CASES))
endif
endif
endif

# SET-UP
setup: .venv/ready

.venv/ready: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# LANE AND BLOCK BENCHES
# The doubled wire-load row would add a wscale 2 run to every lane run, so --at names the one wanted.
# Each corner has its own run folder, so two corners can run at once. The bench's progress lines are
# followed from its log while it runs, and every figure is printed from the log at the end.
LANE_OUT = build/lane/$(CORNER)
LANE_LOG = $(LANE_OUT)/spec/lane/$(CORNER)_wscale_1.0/command.log

lane: setup $(MODEL_PROGRAM)
	@rm -rf $(LANE_OUT) $(LANE_OUT).out; mkdir -p $(dir $(LANE_OUT))
	@echo "make lane: corner $(CORNER), log $(LANE_LOG)"
	@$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER) --at wscale=1 --out $(LANE_OUT) > $(LANE_OUT).out 2>&1 & \
	pid=$$!; \
	tail -F -n +1 --pid=$$pid $(LANE_LOG) 2>/dev/null | grep --line-buffered -E '^(lane|note|warning):'; \
	wait $$pid; status=$$?; \
	cat $(LANE_OUT).out; \
	if [ -f $(LANE_LOG) ]; then echo "make lane: figures of $(LANE_LOG)"; grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' $(LANE_LOG); \
	else echo "make lane: the bench wrote no log at $(LANE_LOG)"; status=1; fi; \
	echo "make lane: signoff sim exited $$status"; exit $$status

# SPLIT SUPPLIES
# The transmit and receive dies at opposite ends of the supply range, one lane run each, outside CI.
.PHONY: split
SPLIT_OUT = build/split/$(CORNER)

split: setup $(MODEL_PROGRAM)
	ROCPET_SUPPLY=tx=0.735,rx=0.665 $(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER) --at wscale=1 --out $(SPLIT_OUT)/tx_high
	ROCPET_SUPPLY=tx=0.665,rx=0.735 $(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER) --at wscale=1 --out $(SPLIT_OUT)/rx_high

# The serpe bench runs its code sweep here, so the emphasis steps print; the other benches run the short decks of CI.
blocks: setup $(MODEL_PROGRAM)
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

pytest: setup $(MODEL_PROGRAM)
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

wireload: setup $(MODEL_PROGRAM)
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

# make build lints the logic and always relinks. Targets that only need the program depend on the file,
# which is rebuilt when a source is newer. Verilator's own make does not relink when only an object
# changes, so its output is removed first. The program is built beside its place and moved there, so a
# run never finds it half-written, and a lock keeps two makes of one clone from building at once.
MODEL_SOURCES = $(MODEL_SV) $(MODEL_RTL) tb/harness.cpp tb/harness.h $(MODEL_OBJECTS)

build: rtl
	@$(MAKE) --no-print-directory --always-make $(MODEL_PROGRAM)

$(MODEL_PROGRAM): $(MODEL_SOURCES)
	@mkdir -p $(MODEL_BUILD)
	@flock $(MODEL_BUILD)/.lock sh -c 'rm -f $(MODEL_BUILD)/rocpet_model.new; \
	verilator --cc --exe --build -j 2 --top-module rocpet_top -Mdir $(MODEL_BUILD)/verilated \
	    --x-assign fast --x-initial fast -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" \
	    -CFLAGS "-O2 -I$(CURDIR)/tb -I$(CURDIR)/sw" -o $(CURDIR)/$(MODEL_BUILD)/rocpet_model.new \
	    $(MODEL_SV) $(MODEL_RTL) tb/harness.cpp $(abspath $(MODEL_OBJECTS)) > $(MODEL_BUILD)/verilator.log 2>&1 \
	    && mv -f $(MODEL_BUILD)/rocpet_model.new $(MODEL_PROGRAM)' \
	    || { tail -n 40 $(MODEL_BUILD)/verilator.log; echo "make: Verilator failed, log in $(MODEL_BUILD)/verilator.log"; exit 1; }
	@echo "make: built $(MODEL_PROGRAM)"

$(MODEL_BUILD)/%.o: %.c tb/harness.h $(wildcard sw/*.h)
	@mkdir -p $(dir $@)
	$(CC) -O2 -Wall -Itb -Isw -c $< -o $@

# MODEL PARAMETERS
# The train bench at one corner writes params.txt; model/params/CORNER.txt is that file under one line
# that names its generator. The bench's exit status also carries its rows (channel_loss misses off tt),
# so the recipe judges the run by the file it wrote.
.PHONY: params
params: setup $(MODEL_PROGRAM)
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

train: setup $(MODEL_PROGRAM)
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
signoff: setup $(MODEL_PROGRAM)
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
