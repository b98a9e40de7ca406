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
LANE_SRC := tools/lane/lane_measure.cpp tools/lane/lane_spice.cpp tools/lane/lane_deck.cpp

TOOLS := $(BIN)/prbs_pwl $(BIN)/channel_gen $(BIN)/plot $(BIN)/lane_bench \
         $(BIN)/lane_op
TESTS := $(BIN)/test_channel $(BIN)/test_prbs $(BIN)/test_lane_measure

.PHONY: all tools tests unit lane-behavioural lane deck oppoint channel signoff check pending clean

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

$(BIN)/lane_bench: tools/lane/lane_bench.cpp $(LANE_SRC) $(wildcard tools/lane/*.hpp) | $(BIN)
	$(CXX) $(CXXFLAGS) -Itools/lane -o $@ tools/lane/lane_bench.cpp $(LANE_SRC)

$(BIN)/lane_op: tools/lane/lane_op.cpp $(LANE_SRC) $(wildcard tools/lane/*.hpp) | $(BIN)
	$(CXX) $(CXXFLAGS) -Itools/lane -o $@ tools/lane/lane_op.cpp $(LANE_SRC)

$(BIN)/test_channel: tests/unit/test_channel.cpp $(COMMON) | $(BIN)
	$(CXX) $(CXXFLAGS) -Itools/common -o $@ $^

$(BIN)/test_prbs: tests/unit/test_prbs.cpp | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

$(BIN)/test_lane_measure: tests/unit/test_lane_measure.cpp $(LANE_SRC) | $(BIN)
	$(CXX) $(CXXFLAGS) -Itools/lane -o $@ $^

# ----------------------------------------------------------------------------
# Unit tests
# ----------------------------------------------------------------------------

unit: tools tests lane-behavioural
	$(BIN)/test_prbs --tool $(BIN)/prbs_pwl --cases tests/cases
	$(BIN)/test_channel --generator $(BIN)/channel_gen --channel benches/parts/channel.sp
	$(BIN)/test_lane_measure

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

oppoint: tools
	$(BIN)/lane_op --corner fast
	$(BIN)/lane_op --corner cold

sim-%: tools
	$(SIGNOFF) sim signoff/estiq.toml $* --corner $(CORNER)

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

check: unit signoff pending

clean:
	rm -rf build
