.subckt jalcar_ctrl clk pwr_ok dec row_rst row_sample trim4 trim3 trim2 trim1 trim0 rst sample cmp_clk cal_done cal_error bias_fast

* inputs
ainputs [clk pwr_ok dec row_rst row_sample] [d_clk d_pwr_ok d_dec d_row_rst d_row_sample] jalcar_ctrl_in
.model jalcar_ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* logic
* bias_fast, sample, rst and trim4 arrive inverted from the library (see the cosim
* wrapper) and are inverted back here.
alogic [d_row_sample d_row_rst d_dec d_pwr_ok d_clk]
+ [~d_bias_fast d_cal_error d_cal_done d_cmp_clk ~d_sample ~d_rst ~d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ jalcar_ctrl_logic
.model jalcar_ctrl_logic d_cosim simulation="$ROOT/build/rtl/jalcar_ctrl_cosim.so" delay=0.5n

* outputs
aoutputs [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_rst d_sample d_cmp_clk d_cal_done d_cal_error d_bias_fast]
+ [trim4 trim3 trim2 trim1 trim0 rst sample cmp_clk cal_done cal_error bias_fast] jalcar_ctrl_out
.model jalcar_ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=0.1n t_fall=0.1n

.ends jalcar_ctrl
