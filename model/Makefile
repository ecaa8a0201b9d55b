# hesfuse_model testbenches in Icarus Verilog: make -C model test

BUILD := ../build/model
IVERILOG := iverilog -g2012 -I../benches
TIMING := ../benches/hesfuse_timing_model.svh
VVP := vvp -n

.PHONY: test model_tb trip_tb params_check

test: model_tb trip_tb params_check

$(BUILD):
	mkdir -p $@

$(BUILD)/model_tb.vvp: hesfuse_model.sv hesfuse_model_tb.sv $(TIMING) | $(BUILD)
	$(IVERILOG) -o $@ $(filter %.sv,$^)

$(BUILD)/trip_tb.vvp: hesfuse_model.sv hesfuse_trip_tb.sv $(TIMING) | $(BUILD)
	$(IVERILOG) -o $@ $(filter %.sv,$^)

model_tb: $(BUILD)/model_tb.vvp
	$(VVP) $< > $(BUILD)/model_tb.log || { cat $(BUILD)/model_tb.log; exit 1; }
	@grep -v '^pass' $(BUILD)/model_tb.log

# Every name at its typical value, with a comment, a blank line and one bit moved off typical
# (r_ref_c4, which moves its DIN = 1 margin trip to 11,990 ohm), so the file parser is run too.
$(BUILD)/params_tt.txt: Makefile | $(BUILD)
	@{ echo "# written by model/Makefile: hesfuse_model parameters at typical"; echo; \
	  printf '%s\n' "t_ready_ns 40" "t_settle_ns 14" "t_sense_ns 4.5" "i_read_a 120e-6" \
	    "i_standby_a 7.4e-9" "fshi_above_v 0.6"; \
	  for b in 0 1 2 3 4 5 6 7; do for side in t c; do \
	    printf 'i_load_%s%d 10.0e-6\ng_load_%s%d 1.0e-7\nr_read_%s%d 200\nr_bypass_%s%d 110\nr_ref_%s%d 10.0e3\n' \
	      $$side $$b $$side $$b $$side $$b $$side $$b $$side $$b; done; \
	    echo "v_offset$$b 0.0"; done; \
	  echo "r_ref_c4 12.0e3  # off typical"; } > $@

trip_tb: $(BUILD)/trip_tb.vvp $(BUILD)/params_tt.txt
	$(VVP) $< +hesfuse_params=$(BUILD)/params_tt.txt > $(BUILD)/trip_tb.log || \
		{ cat $(BUILD)/trip_tb.log; exit 1; }
	@cat $(BUILD)/trip_tb.log
	@tail -n 1 $(BUILD)/trip_tb.log | grep -qx end || { echo "trip_tb: no end line"; exit 1; }
	@grep -qx 'margin 4 1 11990.000' $(BUILD)/trip_tb.log || \
		{ echo "trip_tb: r_ref_c4 from the file not applied"; exit 1; }

# a file with an unknown name, and one with a line that does not parse, must stop the run
params_check: $(BUILD)/trip_tb.vvp
	@echo "r_ref_c8 10.0e3" > $(BUILD)/params_unknown.txt
	@echo "r_ref_c3 ten" > $(BUILD)/params_unparsed.txt
	@for bad in unknown unparsed; do \
		if $(VVP) $< +hesfuse_params=$(BUILD)/params_$$bad.txt > $(BUILD)/params_$$bad.log 2>&1; then \
			echo "params_check: $$bad parameter line was accepted"; exit 1; fi; \
		grep -h FATAL $(BUILD)/params_$$bad.log; done
