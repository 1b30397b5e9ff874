# the loop bench's step comparison, on the model library of model/model.mk; guarded, since the loop
# bench names this file on make's command line as well
ifndef STEP_MK
STEP_MK = 1

$(MODEL_BIN)/step_bench: $(MODEL_OBJ)/step_bench.o $(MODEL_LIBRARY)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $^ -o $@

$(MODEL_OBJ)/step_bench.o: model/step_bench.cpp
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Imodel -MMD -MP -c $< -o $@

endif
