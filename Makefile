CXX = g++
CXXFLAGS = -std=c++17 -O2 -Wall -Wextra -Werror
CPPFLAGS = -Imeasure -MMD -MP

BIN = build/bin
OBJ = build/obj
SCRATCH = build/test

MEASURE_LIBRARY = $(filter-out measure/main.cpp,$(wildcard measure/*.cpp))
MEASURE_OBJECTS = $(MEASURE_LIBRARY:%.cpp=$(OBJ)/%.o)
TEST_OBJECTS = $(OBJ)/tests/test_measure.o

.PHONY: all measure model test clean
.DEFAULT_GOAL := all

model: $(BIN)/cuatro_model_test $(BIN)/logic_bench $(BIN)/model_bench $(BIN)/step_bench

all: measure model $(BIN)/cuatro_erc $(BIN)/test_measure

measure: $(BIN)/cuatro_measure

$(BIN)/cuatro_measure: $(OBJ)/measure/main.o $(MEASURE_OBJECTS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BIN)/test_measure: $(TEST_OBJECTS) $(MEASURE_OBJECTS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BIN)/cuatro_erc: $(OBJ)/tools/erc.o
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(OBJ)/%.o: %.cpp
	@mkdir -p $(@D)
	$(CXX) $(CPPFLAGS) $(CXXFLAGS) -c $< -o $@

test: $(BIN)/test_measure $(BIN)/cuatro_measure $(BIN)/cuatro_model_test $(BIN)/model_bench $(BIN)/cuatro_erc \
  $(BIN)/step_bench
	@mkdir -p $(SCRATCH)
	$(BIN)/test_measure $(BIN)/cuatro_measure tests/cases $(SCRATCH)
	$(BIN)/cuatro_model_test tests/cases
	bash tests/model/bench_test.sh $(BIN)/model_bench tests/cases $(SCRATCH)/model_bench
	$(BIN)/cuatro_erc tests/cases/erc_clean.sp
	$(BIN)/cuatro_erc tests/cases/erc_floating_gate.sp > $(SCRATCH)/erc_floating_gate.txt; test $$? -eq 1
	diff tests/cases/erc_floating_gate.expected $(SCRATCH)/erc_floating_gate.txt
	$(BIN)/cuatro_erc tests/cases/erc_continued.sp > $(SCRATCH)/erc_continued.txt; test $$? -eq 1
	diff tests/cases/erc_continued.expected $(SCRATCH)/erc_continued.txt
	$(BIN)/cuatro_erc tests/cases/erc_empty.sp tests/cases/erc_garbled.sp tests/cases/erc_missing.sp \
	  2> $(SCRATCH)/erc_unreadable.txt; test $$? -eq 2
	diff tests/cases/erc_unreadable.expected $(SCRATCH)/erc_unreadable.txt
	$(BIN)/cuatro_erc tests/cases/erc_cut.sp > $(SCRATCH)/erc_cut.out 2> $(SCRATCH)/erc_cut.txt; test $$? -eq 2
	test ! -s $(SCRATCH)/erc_cut.out
	diff tests/cases/erc_cut.expected $(SCRATCH)/erc_cut.txt
	$(BIN)/cuatro_erc spice/*.sp
	bash tests/pump_measure_test.sh $(BIN)/cuatro_measure tests/cases $(SCRATCH)/pump
	bash tests/loop_step_test.sh $(BIN)/step_bench tests/cases $(SCRATCH)/loop_step

clean:
	rm -rf $(BIN) $(OBJ)

-include $(wildcard $(OBJ)/measure/*.d $(OBJ)/tests/*.d)

# loop model, verilated logic and the logic bench
include model/model.mk
include model/step.mk

# benches and sign-off
CORNER ?= tt
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BEHAVIOURAL = build/behavioural

.PHONY: check loop loop-frequency-step dline pump timing clockout behavioural plots tuning

check: test
	@status=0; \
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

loop dline race pump pfd retime div4 clockout kick: measure
	signoff sim signoff/cuatro.toml $@ --corner $(CORNER)

# the loop bench's 1200 MHz run with a 2% frequency step in place of the phase step, not run in CI
loop-frequency-step: measure
	LOOP_FREQUENCIES=1200 LOOP_STEP=frequency signoff sim signoff/cuatro.toml loop --corner $(CORNER)

# lock transient of the last `make loop` run (needs matplotlib)
LOOP_RUN = build/signoff/cuatro.sim.loop/spec/loop/$(CORNER)
plots:
	python3 bench/plot_lock.py $(LOOP_RUN)/loop.txt ph0 ph8 $$(cat $(LOOP_RUN)/release_s) \
	  doc/plots/lock_$(CORNER).png "transistor loop, $(CORNER), 1200 MHz (loop bench, schematic)"

# tuning curves from the dline bench's tables in tests/cases (needs matplotlib)
tuning:
	python3 bench/plot_tuning.py doc/plots/tuning.png "line delay against vc (dline bench, schematic)" \
	  tt=tests/cases/model_dline_tt.txt ss=tests/cases/model_dline_ss.txt ff=tests/cases/model_dline_ff.txt

behavioural: measure
	@mkdir -p $(BEHAVIOURAL)
	cp bench/loop_behavioural.cir $(BEHAVIOURAL)/
	cd $(BEHAVIOURAL) && ngspice -b loop_behavioural.cir > loop_behavioural.log 2>&1
	grep -E '^(line_delay_ps|kdl_ps_per_v|g|release_ns) = ' $(BEHAVIOURAL)/loop_behavioural.log
	$(BIN)/cuatro_measure loop $(BEHAVIOURAL)/loop_behavioural.txt --ref ph0 --fb ph8 --threshold 0.35 \
	  --release $$(awk '$$1 == "release_ns" { print $$3 * 1e-9 }' $(BEHAVIOURAL)/loop_behavioural.log) --end 50e-9
