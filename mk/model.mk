MODEL_BUILD   := build/model
MODEL_SOURCES := model/zanvik_params.sv model/bootstrap.sv model/cdac.sv model/comparator.sv \
                 model/clockgen.sv model/zanvik_model.sv $(RTL_SOURCES)

.PHONY: model-build logic-test

model-build: $(MODEL_BUILD)/record_tb.vvp $(MODEL_BUILD)/logic_tb.vvp

$(MODEL_BUILD)/record_tb.vvp: $(MODEL_SOURCES) model/record_tb.sv
	mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -o $@ $^

$(MODEL_BUILD)/logic_tb.vvp: $(MODEL_SOURCES) model/logic_tb.sv
	mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -o $@ $^

# reset test, then the self-checking logic bench at nominal timing and with a
# comparator slow enough that clks ends many conversions, figures summed
logic-test: reset-test $(MODEL_BUILD)/logic_tb.vvp
	vvp -n $(MODEL_BUILD)/logic_tb.vvp +params=model/nominal.params +noise=0 +conversions=1200 \
	  > $(MODEL_BUILD)/logic_nominal.log
	vvp -n $(MODEL_BUILD)/logic_tb.vvp +params=model/slow.params +noise=0 +conversions=400 \
	  > $(MODEL_BUILD)/logic_slow.log
	grep -q '^checked = ' $(MODEL_BUILD)/logic_nominal.log
	grep -q '^checked = ' $(MODEL_BUILD)/logic_slow.log
	grep -h '^failure at' $(MODEL_BUILD)/logic_nominal.log $(MODEL_BUILD)/logic_slow.log | head -20
	awk '/^(failures|checked|lost) = / { sum[$$1] += $$3 } \
	  END { print "failures = " sum["failures"]; print "checked = " sum["checked"]; print "lost = " sum["lost"] }' \
	  $(MODEL_BUILD)/logic_nominal.log $(MODEL_BUILD)/logic_slow.log
