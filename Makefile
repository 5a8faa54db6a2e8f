RTL_SOURCES := rtl/jalcar_ctrl.sv rtl/jalcar_ctrl_cosim.sv
RTL_BUILD   := build/rtl
RTL_LIBRARY := $(RTL_BUILD)/jalcar_ctrl_cosim.so

.PHONY: rtl
rtl: $(RTL_LIBRARY)

# vlnggen names its output after the first argument ending in .v, so the
# wrapper is linked in under that extension. It also refuses to run beside
# a stale inputs.h, so the scratch folder is made afresh. The library is
# renamed into place, because a running ngspice may have the old one mapped.
$(RTL_LIBRARY): $(RTL_SOURCES)
	rm -rf $(RTL_BUILD)/vlnggen
	mkdir -p $(RTL_BUILD)/vlnggen
	ln -s $(abspath rtl/jalcar_ctrl_cosim.sv) $(RTL_BUILD)/vlnggen/jalcar_ctrl_cosim.v
	cd $(RTL_BUILD)/vlnggen && ngspice vlnggen -- -Wall --top-module jalcar_ctrl_cosim \
		jalcar_ctrl_cosim.v $(abspath rtl/jalcar_ctrl.sv) </dev/null
	cp $(RTL_BUILD)/vlnggen/jalcar_ctrl_cosim.so $@.new
	mv $@.new $@

# drawn core leaves, built here and never committed
.PHONY: layout
layout:
	python3 layout/draw_core.py build/gds

# pictures of the drawn leaves
.PHONY: layout-png
layout-png: layout
	python3 layout/plot_core.py build/gds doc

# python packages
.PHONY: setup
setup:
	python3 -m pip install -q -r requirements.txt

# measurement code
.PHONY: unit
unit: setup
	python3 -m pytest -q tests

# whole channel at typical, calibration then three rows
CHANNEL_RUN := build/signoff/jalcar.sim.channel/spec/channel/tt

.PHONY: channel
channel: setup rtl layout
	signoff sim signoff/jalcar.toml channel --corner tt
	PYTHONPATH=. python3 doc/plot_channel.py $(CHANNEL_RUN)/channel.dat build/channel_tt.png

# the datasheet's curves, from their own runs of the channel benches at every corner
CURVES := build/curves

.PHONY: curves
curves: setup rtl layout-png
	signoff sim signoff/jalcar.toml transfer linearity noise calibration --out $(CURVES)/corners
	signoff sim signoff/jalcar.toml channel --corner tt --out $(CURVES)/channel
	PYTHONPATH=. python3 doc/plot_curves.py $(CURVES)/corners doc
	PYTHONPATH=. python3 doc/plot_channel.py $(CURVES)/channel/spec/channel/tt/channel.dat doc/calibration_tt.png
	sh flow/run_flow.sh
	python3 flow/plot_routed.py build/work_flow doc/flow_routed.png

# datasheet table, from the values of the last whole run
DATASHEET_RUN := build/signoff/jalcar

.PHONY: datasheet
datasheet:
	python3 -m measure.datasheet $(DATASHEET_RUN) build/signoff/core doc/datasheet.rst

# long records on the model: parameters from the model bench and 20 mismatch samples at tt
RECORDS := build/records
RECORDS_BLOCKS := signoff sim signoff/jalcar.toml calibration --corner tt --samples 20

.PHONY: model-records
model-records: setup rtl layout
	signoff sim signoff/jalcar.toml model --corner tt --out $(RECORDS)/model
	@# signoff sim exits non-zero when a row is missed (offset_sigma is pending); model.block_runs
	@# below reads every sample's figures and fails on any run that printed none
	$(RECORDS_BLOCKS) --out $(RECORDS)/blocks || echo "a row of the calibration runs is missed"
	signoff sim signoff/jalcar.toml startup --corner tt --samples 0 --out $(RECORDS)/startup
	python3 -m model.block_runs $(RECORDS)/model/spec/model/tt/model_parameters.json \
		$(RECORDS)/blocks $(RECORDS)/startup $(RECORDS)/params_tt.json
	PYTHONPATH=. python3 doc/write_records.py $(RECORDS)/params_tt.json "$(RECORDS_BLOCKS)" doc/model_records.rst

# every check of the sign-off on both configurations, then what is still open
.PHONY: test
test: rtl layout unit review
	signoff run signoff/core.toml
	signoff run signoff/jalcar.toml
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# block benches of the design review, which no locked row uses, four runs at a time
REVIEW_BENCHES := comparator comparator_park reset_switch sample_switch reset_noise
CORNERS := tt ss_cold ss_hot ff_cold
REVIEW_RUNS := $(foreach bench,$(REVIEW_BENCHES),$(foreach corner,$(CORNERS),$(bench)-$(corner)))

.PHONY: review
review: rtl layout
	@mkdir -p build/review
	@printf '%s\n' $(REVIEW_RUNS) | xargs -P 4 -I RUN sh -c '\
		bench=$${1%-*}; corner=$${1##*-}; log=build/review/$$1.log; \
		signoff sim signoff/jalcar.toml $$bench --corner $$corner --out build/review/$$1 > $$log 2>&1 \
			|| { cat $$log; exit 255; }' _ RUN
	@for run in $(REVIEW_RUNS); do head -1 build/review/$$run.log; done

# release charge with the reset switch and its dummy both 5 nm longer or shorter, and the rst and
# rst_b couplings onto inn both 10% larger or smaller, run once outside CI and recorded in doc/crossings.rst
.PHONY: release-robustness
release-robustness: rtl layout
	python3 -m measure.release_robustness build/release_robustness

# crossings of the specification's ranges, run once outside CI and recorded in doc/crossings.rst
CROSSING_CORNERS := ff_hot_low ss_hot_low ff_cold_high
CROSSING_BENCHES := stability noise startup transfer comparator reset_switch sample_switch
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),crossings:$(bench):$(corner)) \
	core_crossings:core_trim_dac:$(corner)) crossings:full_well:ss_hot_low crossings:full_well:ff_hot_low

.PHONY: crossings
crossings: rtl layout
	@mkdir -p build/crossings
	@printf '%s\n' $(CROSSING_RUNS) | xargs -P 4 -I RUN sh -c '\
		config=$${1%%:*}; rest=$${1#*:}; bench=$${rest%%:*}; corner=$${rest#*:}; \
		log=build/crossings/$$bench-$$corner.log; \
		signoff sim crossings/$$config.toml $$bench --corner $$corner --samples 0 \
			--out build/crossings/$$bench-$$corner > $$log 2>&1 || { cat $$log; exit 255; }' _ RUN
	@for run in $(CROSSING_RUNS); do rest=$${run#*:}; bench=$${rest%%:*}; corner=$${rest#*:}; \
		grep -v "^Not a sign-off" build/crossings/$$bench-$$corner.log; done
