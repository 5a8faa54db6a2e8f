jalcar channel
.include $ROOT/cells/channel.spice
.include $ROOT/rtl/jalcar_ctrl.spice
.include $ROOT/benches/pixel.spice

* full-scale pixel charge, 10 fC
.param qpix=10f
.param tpulse=0.4u

* supply, power-good and clock
vsupply vdd 0 pwl(0 0 1u {vdd})
vpwr_ok pwr_ok_source 0 pwl(0 0 1u 0 1.002u {vdd})
rpwr_ok pwr_ok_source pwr_ok 100
vclk clk_source 0 pulse(0 {vdd} 50n 1n 1n 99n 200n)
rclk clk_source clk 100

* references
iiref vdd iref 5u
rrefsrc vdd iref 20meg
vvref vref_source 0 0.75
rvref vref_source vref 1k

* rows after calibration: a dark row from 10 us, a full-scale row from 14.5 us
vrow_rst row_rst_source 0 pwl(0 {vdd} 11.1u {vdd} 11.102u 0 14.5u 0 14.502u {vdd} 15.6u {vdd} 15.602u 0)
rrow_rst row_rst_source row_rst 100
vrow_sample row_sample_source 0 pwl(0 {vdd} 14u {vdd} 14.002u 0 14.5u 0 14.502u {vdd} 18.5u {vdd} 18.502u 0)
rrow_sample row_sample_source row_sample 100
vword word_source 0 pwl(0 0 10u 0 10.005u {vdd} 10.5u {vdd} 10.505u 0 11.4u 0 11.405u {vdd} 15u {vdd} 15.005u 0 15.9u 0 15.905u {vdd})
rword word_source word 100
ipd photodiode 0 pulse(0 {qpix/tpulse} 15.1u 1n 1n {tpulse-1n} 1)

* channel, logic and column
xpixel bitline word photodiode pixel
xload bitline bus column_load
xdut vdd 0 iref vref bitline bus trim4 trim3 trim2 trim1 trim0 rst sample cmp_clk bias_fast dec channel
xcontrol clk pwr_ok dec row_rst row_sample trim4 trim3 trim2 trim1 trim0 rst sample cmp_clk cal_done cal_error bias_fast jalcar_ctrl

* KLU for the transient, it breaks only .noise
.option klu

.control
save v(vdd) v(bus) v(xdut.out) v(xdut.xcore.hold) v(xdut.xcore.ref_hold) v(word) v(rst) v(sample) v(cmp_clk) v(dec) v(cal_done) v(bias_fast) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 1n 19u 0 1n

let done_share = v(cal_done) / vecmax(v(vdd))
meas tran calibrated when done_share=0.5 rise=1
meas tran dark_level avg v(bus) from=14.3u to=14.48u
meas tran full_level avg v(bus) from=18.8u to=18.98u
let electrons = 10e-15 / 1.602176634e-19
let gain_uv_per_e = (full_level - dark_level) / electrons * 1e6
echo "gain_uv_per_e = $&gain_uv_per_e"

set wr_singlescale
set wr_vecnames
wrdata channel.dat v(vdd) v(bus) v(xdut.out) v(xdut.xcore.hold) v(xdut.xcore.ref_hold) v(word) v(rst) v(sample) v(cmp_clk) v(dec) v(cal_done) v(bias_fast) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
