# ============================================================================
# Makefile   ESTIQ receiver slice build, benches and checks
# ============================================================================

CXX      ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall
BIN      := build/bin
SIGNOFF  ?= signoff
CORNER   ?= tt

# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

COMMON   := tools/common/spectrum.cpp tools/common/plot_columns.cpp
LANE_SRC := tools/lane/lane_measure.cpp tools/lane/lane_spice.cpp tools/lane/lane_deck.cpp \
            tools/lane/block_runs.cpp
HBT_SRC  := tools/lane/hbt_report.cpp

TOOLS := $(BIN)/prbs_pwl $(BIN)/channel_gen $(BIN)/plot $(BIN)/lane_bench \
         $(BIN)/lane_op $(BIN)/model_params $(BIN)/model $(BIN)/mim_check
TESTS := $(BIN)/test_channel $(BIN)/test_prbs $(BIN)/test_lane_measure $(BIN)/test_mim_check \
         $(BIN)/test_hbt_report

.PHONY: all tools tests unit offset-deck-test lane-behavioural lane deck oppoint channel signoff check pending clean

all: tools tests

tools: $(TOOLS)
tests: $(TESTS)

$(BIN):
	mkdir -p $@

$(BIN)/prbs_pwl: tools/prbs_pwl.cpp | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

$(BIN)/channel_gen: tools/channel_gen.cpp | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

$(BIN)/plot: tools/plot/plot_main.cpp tools/plot/plot.cpp tools/plot/font.cpp \
             tools/common/plot_columns.cpp | $(BIN)
	$(CXX) $(CXXFLAGS) -Itools/common -Itools/plot -o $@ $^ -lpng -lz

# The lane trains rx_core on the link model, which it runs as build/bin/model.
$(BIN)/lane_bench: tools/lane/lane_bench.cpp tools/lane/model_runs.cpp tools/common/spectrum.cpp $(LANE_SRC) \
                   $(HBT_SRC) $(wildcard tools/lane/*.hpp) $(BIN)/model | $(BIN)
	$(CXX) $(CXXFLAGS) -Itools/lane -Itools/common -o $@ tools/lane/lane_bench.cpp tools/lane/model_runs.cpp \
	    tools/common/spectrum.cpp $(LANE_SRC) $(HBT_SRC)

$(BIN)/lane_op: tools/lane/lane_op.cpp $(LANE_SRC) $(HBT_SRC) $(wildcard tools/lane/*.hpp) | $(BIN)
	$(CXX) $(CXXFLAGS) -Itools/lane -o $@ tools/lane/lane_op.cpp $(LANE_SRC) $(HBT_SRC)

$(BIN)/mim_check: tools/mim/mim_check.cpp tools/mim/mim_rules.cpp tools/mim/mim_rules.hpp | $(BIN)
	$(CXX) $(CXXFLAGS) -Itools/mim -o $@ tools/mim/mim_check.cpp tools/mim/mim_rules.cpp

$(BIN)/test_mim_check: tests/unit/test_mim_check.cpp tests/unit/unit_check.hpp tools/mim/mim_rules.cpp \
                       tools/mim/mim_rules.hpp | $(BIN)
	$(CXX) $(CXXFLAGS) -Itools/mim -o $@ tests/unit/test_mim_check.cpp tools/mim/mim_rules.cpp

$(BIN)/test_channel: tests/unit/test_channel.cpp $(COMMON) | $(BIN)
	$(CXX) $(CXXFLAGS) -Itools/common -o $@ $^

$(BIN)/test_prbs: tests/unit/test_prbs.cpp | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

$(BIN)/test_lane_measure: tests/unit/test_lane_measure.cpp tests/unit/unit_check.hpp $(LANE_SRC) | $(BIN)
	$(CXX) $(CXXFLAGS) -Itools/lane -o $@ $(filter %.cpp,$^)

$(BIN)/test_hbt_report: tests/unit/test_hbt_report.cpp tests/unit/unit_check.hpp $(LANE_SRC) $(HBT_SRC) \
                        tools/lane/hbt_report.hpp | $(BIN)
	$(CXX) $(CXXFLAGS) -Itools/lane -o $@ $(filter %.cpp,$^)

# ----------------------------------------------------------------------------
# Unit tests
# ----------------------------------------------------------------------------

unit: tools tests lane-behavioural
	$(BIN)/test_prbs --tool $(BIN)/prbs_pwl --cases tests/cases
	$(BIN)/test_channel --generator $(BIN)/channel_gen --channel benches/parts/channel.sp
	$(BIN)/test_lane_measure
	$(BIN)/test_hbt_report

# The offset deck at tt on its own copy and on copies with a planted offset
offset-deck-test:
	MAKE=$(MAKE) tests/unit/test_offset_deck.sh

unit: offset-deck-test

# The lane bench end to end on the behavioural stand-ins, which exist for this
# test and for hand runs; the transistor lane is the sign-off bench.
BEHAVIOURAL := build/lane/behavioural

lane-behavioural: tools
	mkdir -p $(BEHAVIOURAL)
	$(BIN)/lane_bench --corner tt --behavioural all --prbs-pwl $(BIN)/prbs_pwl \
	    --run-dir $(BEHAVIOURAL) > $(BEHAVIOURAL).out
	grep -v '^OSDI' $(BEHAVIOURAL).out | grep ' = '
	grep -qx 'symbol_errors = 0' $(BEHAVIOURAL).out
	grep -qx 'symbols_compared = 256' $(BEHAVIOURAL).out
	grep -qx 'monitor_errors = 0' $(BEHAVIOURAL).out

# Every cap_cmim of the circuits against MIM.a, MIM.f and MIM.g of the kit's
# rule deck, so that a MIM that the drawn block could not pass fails here first.
.PHONY: mim-unit mim-check

mim-unit: $(BIN)/test_mim_check $(BIN)/mim_check
	$(BIN)/test_mim_check $(BIN)/mim_check

mim-check: $(BIN)/mim_check
	$(BIN)/mim_check $(wildcard circuits/*/*.sp)

unit: mim-unit

# The shift bench lists the terminals of every sg13_lv device in cm_shifter
# for its lv_terminal_max_v figure, so the list must follow the netlist.
.PHONY: lv-list-check

lv-list-check:
	mkdir -p build/unit
	awk -f tools/lv_terminals.awk circuits/frontend/cm_shifter.sp > build/unit/lv_expected.txt
	grep '^let lv = top(lv, spread(' benches/blocks/shift.sp > build/unit/lv_bench.txt
	test -s build/unit/lv_expected.txt
	diff build/unit/lv_expected.txt build/unit/lv_bench.txt

unit: lv-list-check

# ----------------------------------------------------------------------------
# Link model
# ----------------------------------------------------------------------------
# rx_core is Verilated into build/model/rx_core and linked into the model.
# Modules below rx_core are found in rtl/ by name.
VERILATOR      ?= verilator
VERILATOR_ROOT ?= $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
MODEL_RTL      := build/model/rx_core
MODEL_SRC      := model/parameters.cpp model/link.cpp model/eye.cpp model/core_stub.cpp \
                  model/slice.cpp
MODEL_HDR      := $(wildcard model/*.hpp)
MODEL_CASE     := tests/cases/model_tt_seed.txt

.PHONY: model model-unit model-seed

model: $(BIN)/model

$(MODEL_RTL)/Vrx_core__ALL.a: $(wildcard rtl/*.sv)
	rm -rf $(MODEL_RTL)
	mkdir -p $(MODEL_RTL)
	$(VERILATOR) --cc --build -O2 -Mdir $(MODEL_RTL) --top-module rx_core -y rtl rtl/rx_core.sv

$(BIN)/model: model/model_main.cpp model/core_rtl.cpp $(MODEL_SRC) $(MODEL_HDR) \
              $(MODEL_RTL)/Vrx_core__ALL.a | $(BIN)
	$(CXX) $(CXXFLAGS) -Imodel -isystem $(MODEL_RTL) -isystem $(VERILATOR_ROOT)/include \
	    -isystem $(VERILATOR_ROOT)/include/vltstd -o $@ model/model_main.cpp model/core_rtl.cpp \
	    $(MODEL_SRC) $(MODEL_RTL)/Vrx_core__ALL.a $(MODEL_RTL)/libverilated.a -pthread

$(BIN)/test_model: tests/unit/test_model.cpp tests/unit/unit_check.hpp $(MODEL_SRC) $(MODEL_HDR) | $(BIN)
	$(CXX) $(CXXFLAGS) -Imodel -o $@ tests/unit/test_model.cpp $(MODEL_SRC)

model-unit: $(BIN)/test_model
	$(BIN)/test_model --cases tests/cases

unit: model-unit

# The model on the test input, with rx_core and with the fixed-code stand-in
model-seed: $(BIN)/model
	$(BIN)/model --parameters $(MODEL_CASE) --core stub
	$(BIN)/model --parameters $(MODEL_CASE)

# The model with training and its drift run on the tt parameter file over 20
# DAC gain draws. The sigma, 1.62 %, is that of one slicer's DAC step with its
# own reference device (make dac-gain-sigma: th_dac with the preamp's
# degeneration resistor at tt on the kit's mismatch models, seeds 1 to 20,
# schematic; the whole slicer's static threshold gave 1.41 % in hand runs on
# the 18 seeds that found an operating point). It is drawn independently for each slicer, although
# the four DACs share rx_bias's reference and differ among themselves by
# 0.71 %. A draw over a specification row is a listed miss, and only a draw
# that cannot run fails the target. The 20 draws take about 450 CPU-s, so
# they stay out of unit.
MISMATCH_CASE  := tests/cases/model_tt.txt
MISMATCH_SIGMA := 1.62
MISMATCH_RUN   ?= build/model_mismatch

.PHONY: model-mismatch dac-gain-sigma

# The sigma above, a sample sigma: benches/blocks/th_dac_mismatch.sp at seeds 1 to 20, each
# slicer's step in mV (step current times its degeneration resistor).
TEMP_tt_mismatch := 27
DAC_SEEDS        := 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20

dac-gain-sigma:
	mkdir -p build/hand/dac_gain
	for seed in $(DAC_SEEDS); do \
	  sed -e "s/^\.option seed=1$$/.option seed=$$seed/" benches/blocks/th_dac_mismatch.sp \
	      > build/hand/dac_gain/th_dac_mismatch_$$seed.sp || exit 1; \
	  $(MAKE) --no-print-directory deck DECK=build/hand/dac_gain/th_dac_mismatch_$$seed.sp CORNER=tt_mismatch \
	      HAND=build/hand/dac_gain/run_$$seed > build/hand/dac_gain/run_$$seed.log 2>&1 || exit 1; \
	  grep -c '^step_ua_[0-3] = ' build/hand/dac_gain/run_$$seed.log | grep -qx 4 || exit 1; \
	  grep -c '^re_ohm_[0-3] = ' build/hand/dac_gain/run_$$seed.log | grep -qx 4 || exit 1; \
	  grep -h '^step_ua_[0-3] = \|^re_ohm_[0-3] = ' build/hand/dac_gain/run_$$seed.log; \
	done | awk -F' = ' '/^step_ua/ {i = substr($$1, 9); u[i] = $$2} \
	    /^re_ohm_3/ {for (k = 0; k < 4; k++) {v = u[k] * 1e-3 * r[k]; if (k == 3) v = u[3] * 1e-3 * $$2; \
	    n++; sum += v; sq += v * v}} /^re_ohm_[0-2]/ {r[substr($$1, 8)] = $$2} \
	    END {if (n != 80) {print "dac-gain-sigma: " n " slicers of 80" > "/dev/stderr"; exit 1} \
	    m = sum / n; printf "slicers %d, step %.4f mV per code, sigma %.2f %%\n", n, m, 100 * sqrt((sq - n * m * m) / (n - 1)) / m}'

$(BIN)/model_mismatch: model/mismatch_main.cpp model/parameters.cpp model/parameters.hpp | $(BIN)
	$(CXX) $(CXXFLAGS) -Imodel -o $@ model/mismatch_main.cpp model/parameters.cpp

model-mismatch: $(BIN)/model $(BIN)/model_mismatch
	$(BIN)/model_mismatch --model $(BIN)/model --parameters $(MISMATCH_CASE) \
	    --limits signoff/estiq.limits.toml --gain-sigma $(MISMATCH_SIGMA) --draws 20 --run-dir $(MISMATCH_RUN)

# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------
# model_params runs the block decks at one corner and writes the link model's
# parameter file. The tt file of the logic bench is committed and rewritten
# only by model-params-tt.
MODEL_PARAMS_SRC := tools/model_params.cpp tools/lane/model_runs.cpp $(LANE_SRC) tools/common/spectrum.cpp
MODEL_PARAMS_TT  := tests/cases/model_tt.txt
MODEL_PARAMS_RUN ?= build/model_params

.PHONY: model-params model-params-tt model-params-unit

model-params: $(BIN)/model_params

$(BIN)/model_params: $(MODEL_PARAMS_SRC) $(wildcard tools/lane/*.hpp) | $(BIN)
	$(CXX) $(CXXFLAGS) -Itools/lane -Itools/common -o $@ $(MODEL_PARAMS_SRC)

$(BIN)/test_model_runs: tests/unit/test_model_runs.cpp tests/unit/unit_check.hpp tools/lane/model_runs.cpp \
                        $(LANE_SRC) tools/common/spectrum.cpp model/parameters.cpp | $(BIN)
	$(CXX) $(CXXFLAGS) -Itools/lane -Itools/common -Imodel -o $@ $(filter %.cpp,$^)

model-params-unit: $(BIN)/test_model_runs
	$(BIN)/test_model_runs

unit: model-params-unit

# Last, so that the other unit tests run while a netlist breaks a MIM rule
unit: mim-check

model-params-tt: $(BIN)/model_params
	$(BIN)/model_params --corner tt --run-dir $(MODEL_PARAMS_RUN)/tt --make-target model-params-tt \
	    --output $(MODEL_PARAMS_TT)

# The sign-off bench `model`: block runs at the corner of SIGNOFF_CORNER, the
# parameter file in SIGNOFF_DIR, and the model with its drift run on it. The
# builds write to a log, so that only the figures reach the output.
.PHONY: model-bench

model-bench:
	mkdir -p build/model
	$(MAKE) $(BIN)/model_params $(BIN)/model > build/model/model_bench_build.log 2>&1 \
	    || { cat build/model/model_bench_build.log >&2; exit 1; }
	$(BIN)/model_params --corner $(CORNER) --run-dir $(MODEL_PARAMS_RUN)/$(CORNER) --model $(BIN)/model

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------
# The reset test runs the RTL from unknown flops and eight flattened copies
# whose flops start from random values of fixed seeds.
LOGIC       := build/logic
LOGIC_RTL   := rtl/rx_core.sv rtl/word_stats.sv rtl/popcount.sv
RESET_SEEDS := 1 2 3 4 5 6 7 8
LATCHES     := t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH_* t:\$$_DLATCHSR_*

.PHONY: synth lint reset-test logic timing

synth:
	mkdir -p $(LOGIC)
	yosys -q -l $(LOGIC)/synth.log -p "read_slang $(LOGIC_RTL); synth -top rx_core; \
	    tee -q -o $(LOGIC)/synth_stat.txt stat; select -assert-none $(LATCHES)"
	awk '$$2 == "cells" { print "synth_cells = " $$1; found = 1 } END { exit !found }' \
	    $(LOGIC)/synth_stat.txt

lint:
	verilator --lint-only -Wall --top-module rx_core $(LOGIC_RTL)

# Setup slack at the 4 ns word clock on the PDK's slow Liberty. Yosys maps
# rx_core with ABC at that period and OpenSTA times it, with an ideal clock
# and the reset tree left to the OpenROAD flow. It fails on negative slack
# and on a report it cannot read.
TIMING_LIBERTY ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
TIMING_NETLIST := $(LOGIC)/rx_core_slow.v
TIMING_DONT_USE := $(foreach cell,sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2,-dont_use $(cell))

timing:
	mkdir -p $(LOGIC)
	test -f $(TIMING_LIBERTY)
	printf 'set_driving_cell sg13g2_buf_4\nset_load 6.0\n' > $(LOGIC)/abc.constr
	yosys -q -l $(LOGIC)/timing_synth.log -p "read_slang $(LOGIC_RTL); synth -top rx_core -flatten; \
	    dfflibmap -liberty $(TIMING_LIBERTY) -dont_use sg13g2_dfrbp_2; opt; \
	    abc -D 4000 -liberty $(TIMING_LIBERTY) -constr $(LOGIC)/abc.constr $(TIMING_DONT_USE); \
	    opt_clean -purge; hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	    setundef -zero; opt_clean -purge; select -assert-none $(LATCHES); \
	    tee -q -o $(LOGIC)/timing_stat.txt stat -liberty $(TIMING_LIBERTY); \
	    write_verilog -noattr $(TIMING_NETLIST)"
	TIMING_LIBERTY=$(TIMING_LIBERTY) TIMING_NETLIST=$(TIMING_NETLIST) \
	    sta -no_init -no_splash -exit flow/timing.tcl > $(LOGIC)/timing.log 2>&1 \
	    || { cat $(LOGIC)/timing.log >&2; exit 1; }
	awk '/^Error/ { broken = 1 } \
	     /^worst_setup_slack_ns = -?[0-9]+\.[0-9]+$$/ { print; found++; slack = $$3 } \
	     END { if (broken || found != 1) { print "timing: no slack read from $(LOGIC)/timing.log" > "/dev/stderr"; exit 1 } \
	           exit slack < 0 }' $(LOGIC)/timing.log

reset-test:
	mkdir -p $(LOGIC)
	for seed in $(RESET_SEEDS); do \
	  yosys -q -p "read_slang $(LOGIC_RTL); hierarchy -top rx_core; proc; flatten; \
	      opt_clean -purge; setundef -init -random $$seed; rename rx_core rx_core_seed$$seed; \
	      write_verilog -noattr $(LOGIC)/rx_core_seed$$seed.v" || exit 1; \
	done
	iverilog -g2012 -o $(LOGIC)/reset_test.vvp tests/logic/reset_test.sv $(LOGIC_RTL) \
	    $(foreach seed,$(RESET_SEEDS),$(LOGIC)/rx_core_seed$(seed).v)
	vvp -n $(LOGIC)/reset_test.vvp > $(LOGIC)/reset_test.out
	grep -E '^reset_unknown_outputs = [0-9]+$$' $(LOGIC)/reset_test.out

# The logic bench runs rx_core, Verilated as for the model, through its
# cases on the tt parameter file that the block runs write (make model-params-tt).
LOGIC_PARAMETERS ?= tests/cases/model_tt.txt

.PHONY: logic-bench logic-signoff

$(BIN)/logic_bench: tests/logic/logic_bench.cpp model/core_rtl.cpp $(MODEL_SRC) $(MODEL_HDR) \
                    $(MODEL_RTL)/Vrx_core__ALL.a | $(BIN)
	$(CXX) $(CXXFLAGS) -Imodel -isystem $(MODEL_RTL) -isystem $(VERILATOR_ROOT)/include \
	    -isystem $(VERILATOR_ROOT)/include/vltstd -o $@ tests/logic/logic_bench.cpp \
	    model/core_rtl.cpp $(MODEL_SRC) $(MODEL_RTL)/Vrx_core__ALL.a $(MODEL_RTL)/libverilated.a \
	    -pthread

logic-bench: $(BIN)/logic_bench
	$(BIN)/logic_bench --parameters $(LOGIC_PARAMETERS)

# The sign-off bench: reset test and logic bench in one command. The builds
# write to logs, so that only the figures reach the output.
logic-signoff:
	mkdir -p $(LOGIC)
	$(MAKE) $(BIN)/logic_bench > $(LOGIC)/logic_bench_build.log 2>&1 \
	    || { cat $(LOGIC)/logic_bench_build.log >&2; exit 1; }
	$(MAKE) reset-test
	$(BIN)/logic_bench --parameters $(LOGIC_PARAMETERS)

logic: lint synth reset-test logic-bench

# ----------------------------------------------------------------------------
# Generated files
# ----------------------------------------------------------------------------

channel: $(BIN)/channel_gen
	$(BIN)/channel_gen --output benches/parts/channel.sp

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

lane: tools
	$(SIGNOFF) sim signoff/estiq.toml lane --corner $(CORNER)

# One block deck at one corner by hand: make deck DECK=benches/blocks/startup.sp CORNER=cold
# The copy sits beside the original so that its relative includes hold, and
# it carries the corner's temperature, which committed decks never do.
TEMP_tt   := 27
TEMP_slow := 110
TEMP_fast := -20
TEMP_cold := -20
HAND      := build/hand/$(CORNER)

deck:
	@test -n "$(DECK)" || { echo "DECK=benches/blocks/NAME.sp is needed" >&2; exit 1; }
	mkdir -p $(HAND)
	sed -e 's#^\.include \.\./corners/tt\.spice#.include $(abspath benches/corners/$(CORNER).spice)\n.temp $(TEMP_$(CORNER))#' \
	    -e 's#\.\./\.\./circuits/#$(abspath circuits)/#g' \
	    -e 's#^\.include \.\./parts/#.include $(abspath benches/parts)/#' \
	    -e 's#^\.include \([a-z_]*\.sp\)#.include $(abspath $(dir $(DECK)))/\1#' \
	    $(DECK) > $(HAND)/$(notdir $(DECK))
	sed -e 's#$$PDK_ROOT#$(PDK_ROOT)#g' -e 's#$$PDK#ihp-sg13g2#g' \
	    $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit > $(HAND)/.spiceinit
	echo "set num_threads=1" >> $(HAND)/.spiceinit
	cd $(HAND) && ngspice -b $(notdir $(DECK))

# The lane bench writes its HBT table into build/lane/CORNER by hand
# (build/bin/lane_bench --corner fast) or into its sign-off run folder.
oppoint: tools
	$(BIN)/lane_op --corner fast --lane-run build/lane/fast
	$(BIN)/lane_op --corner cold --lane-run build/lane/cold

sim-%: tools
	$(SIGNOFF) sim signoff/estiq.toml $* --corner $(CORNER)

# ----------------------------------------------------------------------------
# Crossed corners
# ----------------------------------------------------------------------------
# Corners inside the specified ranges that the four locked ones do not reach.
# Each block's shortest bench runs once at each, outside CI. The far end at
# 0.3 V makes corners of its own for the benches that read vcm_far.
# make -k -j2 crossed, then read build/crossed/CORNER/BENCH.log. The same rule
# runs a bench at a locked corner too (build/crossed/slow/ctle_ac.log).
TEMP_cross_slow_cold          := -20
TEMP_cross_fast_hot           := 110
TEMP_cross_fast_hot_low_cm    := 110
TEMP_cross_ff_wcs_hot         := 110
TEMP_cross_ss_bcs_cold        := -20
TEMP_cross_slow_low_cm        := 110
TEMP_cross_ff_wcs_hot_low_cm  := 110
TEMP_cross_fast_hot_high      := 110

CROSSED_CORNERS     := cross_slow_cold cross_fast_hot cross_ff_wcs_hot cross_ss_bcs_cold \
                       cross_fast_hot_high
CROSSED_BENCHES     := rx_term_table shift cm_shifter_window ctle_ac th_dac_dc slicer_op \
                       slicer_tran clk_buf_drive div_toggle therm_dec_tb cml_demux2_tb \
                       cml2cmos_tb cmos_deser8 rx_bias_op term_cal rl
CROSSED_FAR_CORNERS := cross_fast_hot_low_cm cross_slow_low_cm cross_ff_wcs_hot_low_cm
CROSSED_FAR_BENCHES := rx_term_table term_cal rl
CROSSED_LOGS := $(foreach corner,$(CROSSED_CORNERS),\
                  $(foreach bench,$(CROSSED_BENCHES),build/crossed/$(corner)/$(bench).log)) \
                $(foreach corner,$(CROSSED_FAR_CORNERS),\
                  $(foreach bench,$(CROSSED_FAR_BENCHES),build/crossed/$(corner)/$(bench).log))

.PHONY: crossed
crossed: $(CROSSED_LOGS)

# Each run gets its own folder, so two runs at one corner never share a
# .spiceinit. A failed run leaves its log as .failed, and the target fails.
# ngspice exits with status 0 after a failed operating point inside .control,
# so the log is searched for one as well.
build/crossed/%.log:
	mkdir -p $(dir $@)
	$(MAKE) --no-print-directory deck DECK=benches/blocks/$(notdir $*).sp \
	    CORNER=$(notdir $(patsubst %/,%,$(dir $*))) HAND=build/hand/$* > $@.run 2>&1 \
	    || { mv $@.run $@.failed; exit 1; }
	! grep -q 'could not be simulated\|simulation(s) aborted' $@.run \
	    || { mv $@.run $@.failed; exit 1; }
	mv $@.run $@

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff: tools
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

# The sign-off leaves cores idle once its short benches end, so the unit
# tests, lint, synthesis, timing and the model's mismatch run go beside it. Everything either side
# builds is built first, so that the two never write the same file.
check:
	@mkdir -p build
	$(MAKE) --no-print-directory -j$(shell nproc) tools tests $(BIN)/logic_bench $(BIN)/model_mismatch
	@status=0; \
	$(MAKE) --no-print-directory unit lint synth timing model-mismatch > build/check_local.log 2>&1 & local=$$!; \
	$(MAKE) --no-print-directory signoff || status=1; \
	wait $$local || { status=1; echo "unit, lint, synth, timing or model-mismatch failed"; }; \
	echo "Unit tests, lint, synthesis, timing and model-mismatch (build/check_local.log):"; \
	cat build/check_local.log; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
