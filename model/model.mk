MODEL_CXX ?= g++
MODEL_CXXFLAGS = -std=c++17 -O2 -Wall -Wextra -Werror
MODEL_BIN = build/bin
MODEL_OBJ = build/obj/model
VERILATOR ?= verilator
VERILATOR_ROOT_DIR = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
VERILATED_DIR = build/obj/verilator

MODEL_LIBRARY = $(MODEL_OBJ)/loop.o $(MODEL_OBJ)/fit.o $(MODEL_OBJ)/checks.o
MODEL_TEST_OBJECTS = $(MODEL_OBJ)/tests/test_model.o
LOGIC_OBJECTS = $(MODEL_OBJ)/logic_bench.o $(MODEL_OBJ)/harness.o
MODEL_BENCH_OBJECTS = $(MODEL_OBJ)/model_bench.o $(MODEL_OBJ)/harness.o
CTRL_SOURCES = rtl/cuatro_sync.sv rtl/cuatro_regs.sv rtl/cuatro_seq.sv rtl/cuatro_lock.sv rtl/cuatro_ctrl.sv
CTRL_LIBRARIES = $(VERILATED_DIR)/libVcuatro_ctrl.a $(VERILATED_DIR)/libverilated.a

.PHONY: model-test logic cosim

model-test: $(MODEL_BIN)/cuatro_model_test $(MODEL_BIN)/model_bench
	$(MODEL_BIN)/cuatro_model_test tests/cases
	bash tests/model/bench_test.sh $(MODEL_BIN)/model_bench tests/cases build/test/model_bench

logic:
	bench/logic.sh

$(MODEL_BIN)/cuatro_model_test: $(MODEL_TEST_OBJECTS) $(MODEL_LIBRARY)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $^ -o $@

$(MODEL_BIN)/logic_bench: $(LOGIC_OBJECTS) $(MODEL_LIBRARY) $(CTRL_LIBRARIES)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $^ -pthread -o $@

$(MODEL_BIN)/model_bench: $(MODEL_BENCH_OBJECTS) $(MODEL_LIBRARY) $(CTRL_LIBRARIES)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $^ -pthread -o $@

$(MODEL_LIBRARY): $(MODEL_OBJ)/%.o: model/%.cpp
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -MMD -MP -c $< -o $@

$(MODEL_TEST_OBJECTS): $(MODEL_OBJ)/tests/%.o: tests/model/%.cpp
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Imodel -MMD -MP -c $< -o $@

# verilated headers are included as system headers to keep -Werror to our own code
$(sort $(LOGIC_OBJECTS) $(MODEL_BENCH_OBJECTS)): $(MODEL_OBJ)/%.o: model/%.cpp $(CTRL_LIBRARIES)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Imodel -isystem $(VERILATED_DIR) -isystem $(VERILATOR_ROOT_DIR)/include \
	  -isystem $(VERILATOR_ROOT_DIR)/include/vltstd -MMD -MP -c $< -o $@

$(CTRL_LIBRARIES) &: $(CTRL_SOURCES)
	@mkdir -p $(VERILATED_DIR)
	$(VERILATOR) --cc --build --build-jobs 1 -O2 -CFLAGS -O2 --Mdir $(VERILATED_DIR) --top-module cuatro_ctrl $(CTRL_SOURCES)

# cuatro_ctrl as an ngspice d_cosim model, and a deck that clocks it through reset, search and lock
COSIM_DIR = build/cosim

cosim: $(COSIM_DIR)/cuatro_cosim.so
	cd $(COSIM_DIR) && ngspice -b $(CURDIR)/tb/cosim_test.cir > cosim_test.log 2>&1
	grep -E '^cosim_failures = 0$$' $(COSIM_DIR)/cosim_test.log

# vlnggen stops on a header left by an earlier failed build, so the folder starts empty
$(COSIM_DIR)/cuatro_cosim.so: tb/cuatro_cosim.v $(CTRL_SOURCES)
	rm -rf $(COSIM_DIR) && mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module cuatro_cosim $(CURDIR)/tb/cuatro_cosim.v \
	  $(addprefix $(CURDIR)/,$(CTRL_SOURCES)) > vlnggen.log 2>&1
	test -s $@

-include $(wildcard $(MODEL_OBJ)/*.d $(MODEL_OBJ)/tests/*.d)
