.include ota.spice
.include trim_dac.spice
.include feedback.spice
.include core.spice
.include sample_hold.spice
.include comparator.spice
.include bus_buffer.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt channel vdd vss iref vref bitline bus trim4 trim3 trim2 trim1 trim0 rst sample cmp_clk bias_fast dec
xamp vdd vss iref vref rst_buffered bitline out fold_a fold_b vbn bias_fast_buffered trim_buffered4 trim_buffered3 trim_buffered2 trim_buffered1 trim_buffered0 core
xcore vdd vss vref vbn out bus trim4 trim3 trim2 trim1 trim0 rst sample cmp_clk bias_fast dec rst_buffered bias_fast_buffered trim_buffered4 trim_buffered3 trim_buffered2 trim_buffered1 trim_buffered0 channel_core
.ends

* the leaves apart, with the OTA's inverting gate and output as pins, for the loop-gain and model benches.
* Each capacitor is the strap of the drawn core on that net: its capacitance in the core's extraction
* less the sum of it in the leaves' own (signoff extract, capacitance only).
.subckt channel_open vdd vss iref vref bitline ota_inn out bus trim4 trim3 trim2 trim1 trim0 rst sample cmp_clk bias_fast dec
xota vdd vss iref vref ota_inn out fold_a fold_b vbn ota
xtrim vdd vss vbn bias_fast_buffered trim_buffered4 trim_buffered3 trim_buffered2 trim_buffered1 trim_buffered0 fold_a fold_b trim_dac
xfeedback vdd vss rst_buffered bitline out vref feedback
cstrap_inn bitline vss 1.30f
cstrap_out out vss 6.54f
cstrap_fold_a fold_a vss 3.49f
cstrap_fold_b fold_b vss 3.52f
cstrap_vbn vbn vss 12.4f
xcore vdd vss vref vbn out bus trim4 trim3 trim2 trim1 trim0 rst sample cmp_clk bias_fast dec rst_buffered bias_fast_buffered trim_buffered4 trim_buffered3 trim_buffered2 trim_buffered1 trim_buffered0 channel_core
.ends

* logic drivers, holds, comparator and bus driver round the amplifier
.subckt channel_core vdd vss vref vbn out bus trim4 trim3 trim2 trim1 trim0 rst sample cmp_clk bias_fast dec rst_buffered bias_fast_buffered trim_buffered4 trim_buffered3 trim_buffered2 trim_buffered1 trim_buffered0

* logic drivers
xbuf_trim4 trim4 vss vss vdd vdd trim_buffered4 sky130_fd_sc_hd__buf_2
xbuf_trim3 trim3 vss vss vdd vdd trim_buffered3 sky130_fd_sc_hd__buf_2
xbuf_trim2 trim2 vss vss vdd vdd trim_buffered2 sky130_fd_sc_hd__buf_2
xbuf_trim1 trim1 vss vss vdd vdd trim_buffered1 sky130_fd_sc_hd__buf_2
xbuf_trim0 trim0 vss vss vdd vdd trim_buffered0 sky130_fd_sc_hd__buf_2
xbuf_rst rst vss vss vdd vdd rst_buffered sky130_fd_sc_hd__buf_2
* sample drives both hold gates and their inverters
xbuf_sample sample vss vss vdd vdd sample_buffered sky130_fd_sc_hd__buf_4
xbuf_cmp_clk cmp_clk vss vss vdd vdd cmp_clk_buffered sky130_fd_sc_hd__buf_2
xbuf_bias_fast bias_fast vss vss vdd vdd bias_fast_buffered sky130_fd_sc_hd__buf_2
xbuf_dec dec_latched vss vss vdd vdd dec sky130_fd_sc_hd__buf_2

* hold and reference hold
xhold vdd vss sample_buffered out hold sample_hold
xref_hold vdd vss sample_buffered vref ref_hold sample_hold

* output load while the hold is open
* a second hold keeps the OTA's load when sample is low, since a reset with the hold open
* otherwise loses the reset loop's margin, and the delay cell opens the hold gate before the keeper closes
xkeeper_delay sample_buffered vss vss vdd vdd sample_delayed sky130_fd_sc_hd__dlygate4sd3_1
xkeeper_inverter sample_delayed vss vss vdd vdd keep sky130_fd_sc_hd__inv_2
xkeeper vdd vss keep out kept sample_hold

* offset comparator
xcomparator vdd vss cmp_clk_buffered hold ref_hold dec_latched comparator

* column bus driver
xbus vdd vss vbn hold bus ref_hold bus_buffer

* top-level wiring
cw_sample sample_buffered vss 10f
cw_vbn vbn vss 10f
cw_out out vss 5f
.ends
