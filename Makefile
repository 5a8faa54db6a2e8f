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

# whole channel at typical, calibration then two rows
CHANNEL_RUN := build/signoff/jalcar.sim.channel/spec/channel/tt

.PHONY: channel
channel: setup rtl
	signoff sim signoff/jalcar.toml channel --corner tt
	PYTHONPATH=. python3 doc/plot_channel.py $(CHANNEL_RUN)/channel.dat doc/channel_tt.png

# every check of the sign-off, then what is still open
.PHONY: test
test: rtl unit review
	signoff run signoff/jalcar.toml
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# block benches of the design review, which no locked row uses
REVIEW_BENCHES := comparator reset_switch sample_switch reset_noise
CORNERS := tt ss_cold ss_hot ff_cold

.PHONY: review
review:
	@mkdir -p build/review
	@for bench in $(REVIEW_BENCHES); do \
		for corner in $(CORNERS); do \
			log=build/review/$$bench-$$corner.log; \
			signoff sim signoff/jalcar.toml $$bench --corner $$corner --out build/review/$$bench-$$corner > $$log 2>&1 \
				|| { cat $$log; exit 1; }; \
			head -1 $$log; \
		done; \
	done

# crossings of the specification's ranges, run once outside CI and recorded in doc/crossings.rst
CROSSING_CORNERS := ff_hot_low ss_hot_low ff_cold_high
CROSSING_BENCHES := stability noise startup transfer comparator reset_switch sample_switch

.PHONY: crossings
crossings: rtl layout
	@mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do \
		for bench in $(CROSSING_BENCHES); do \
			log=build/crossings/$$bench-$$corner.log; \
			signoff sim crossings/crossings.toml $$bench --corner $$corner --samples 0 \
				--out build/crossings/$$bench-$$corner > $$log 2>&1 || { cat $$log; exit 1; }; \
			grep -v "^row\|^Not a sign-off" $$log; \
		done; \
		log=build/crossings/core-$$corner.log; \
		signoff sim crossings/core_crossings.toml core_trim_dac --corner $$corner --samples 0 \
			--out build/crossings/core-$$corner > $$log 2>&1 || { cat $$log; exit 1; }; \
		grep -v "^row\|^Not a sign-off" $$log; \
	done
	signoff sim crossings/crossings.toml full_well --corner ss_hot_low --samples 0 \
		--out build/crossings/full_well-ss_hot_low | grep -v "^Not a sign-off"
