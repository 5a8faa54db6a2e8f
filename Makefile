RTL_SOURCES := rtl/jalcar_ctrl.sv rtl/jalcar_ctrl_cosim.sv
RTL_BUILD   := build/rtl
RTL_LIBRARY := $(RTL_BUILD)/jalcar_ctrl_cosim.so

.PHONY: rtl
rtl: $(RTL_LIBRARY)

# vlnggen names its output after the first argument ending in .v, so the
# wrapper is linked in under that extension. It also refuses to run beside
# a stale inputs.h, so the scratch folder is made afresh.
$(RTL_LIBRARY): $(RTL_SOURCES)
	rm -rf $(RTL_BUILD)/vlnggen
	mkdir -p $(RTL_BUILD)/vlnggen
	ln -s $(abspath rtl/jalcar_ctrl_cosim.sv) $(RTL_BUILD)/vlnggen/jalcar_ctrl_cosim.v
	cd $(RTL_BUILD)/vlnggen && ngspice vlnggen -- -Wall --top-module jalcar_ctrl_cosim \
		jalcar_ctrl_cosim.v $(abspath rtl/jalcar_ctrl.sv) </dev/null
	cp $(RTL_BUILD)/vlnggen/jalcar_ctrl_cosim.so $@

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
