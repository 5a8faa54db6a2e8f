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

* rows after calibration: dark from 9.9 us, full-scale from 14.4 us, and a second dark row
* released 1 us after the full-scale row's hold ends at 18.8 us. Each word line stays high
* 0.5 us after row_rst rises, so that the reset loop returns the pixel to vref.
vrow_rst row_rst_source 0 pwl(0 {vdd} 9.9u {vdd} 9.902u 0 13.3u 0 13.302u {vdd} 14.4u {vdd} 14.402u 0 17.8u 0 17.802u {vdd} 19.8u {vdd} 19.802u 0)
rrow_rst row_rst_source row_rst 100
vrow_sample row_sample_source 0 pwl(0 {vdd} 12.8u {vdd} 12.802u 0 13.3u 0 13.302u {vdd} 17.3u {vdd} 17.302u 0 18.8u 0 18.802u {vdd} 22.7u {vdd} 22.702u 0)
rrow_sample row_sample_source row_sample 100
vword word_source 0 pwl(0 0 8.8u 0 8.805u {vdd} 9.3u {vdd} 9.305u 0 10.2u 0 10.205u {vdd} 13.8u {vdd} 13.805u 0 14.7u 0 14.705u {vdd} 18.3u {vdd} 18.305u 0 20.1u 0 20.105u {vdd})
rword word_source word 100
ipd photodiode 0 pulse(0 {qpix/tpulse} 13.9u 1n 1n {tpulse-1n} 1)

* channel, logic and column
xpixel bitline word photodiode pixel
xload bitline bus column_load
xdut vdd 0 iref vref bitline bus trim4 trim3 trim2 trim1 trim0 rst sample cmp_clk bias_fast dec channel
xcontrol clk pwr_ok dec row_rst row_sample trim4 trim3 trim2 trim1 trim0 rst sample cmp_clk cal_done cal_error bias_fast jalcar_ctrl

* KLU for the transient, it breaks only .noise
.option klu

.control
save v(vdd) v(bus) v(xdut.out) v(xdut.xcore.hold) v(xdut.xcore.ref_hold) v(word) v(rst) v(sample) v(cmp_clk) v(dec) v(cal_done) v(bias_fast) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 1n 23.2u 0 1n

let done_share = v(cal_done) / vecmax(v(vdd))
meas tran calibrated when done_share=0.5 rise=1
meas tran dark_level avg v(bus) from=13.1u to=13.28u
meas tran full_level avg v(bus) from=17.6u to=17.78u
let electrons = 10e-15 / 1.602176634e-19
let gain_uv_per_e = (full_level - dark_level) / electrons * 1e6
echo "gain_uv_per_e = $&gain_uv_per_e"
meas tran second_dark_level avg v(bus) from=23u to=23.18u
let dark_after_full_mv = (second_dark_level - dark_level) * 1e3
echo "dark_after_full_mv = $&dark_after_full_mv"

set wr_singlescale
set wr_vecnames
wrdata channel.dat v(vdd) v(bus) v(xdut.out) v(xdut.xcore.hold) v(xdut.xcore.ref_hold) v(word) v(rst) v(sample) v(cmp_clk) v(dec) v(cal_done) v(bias_fast) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
