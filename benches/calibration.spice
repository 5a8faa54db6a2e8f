jalcar calibration
.include $ROOT/cells/channel.spice
.include $ROOT/rtl/jalcar_ctrl.spice
.include $ROOT/benches/pixel.spice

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

* rows after calibration: word line low from 10 us, a dark row from 14.5 us
vrow_rst row_rst_source 0 pwl(0 {vdd} 11.1u {vdd} 11.102u 0 14.5u 0 14.502u {vdd} 15.6u {vdd} 15.602u 0)
rrow_rst row_rst_source row_rst 100
vrow_sample row_sample_source 0 pwl(0 {vdd} 14u {vdd} 14.002u 0 14.5u 0 14.502u {vdd} 18.5u {vdd} 18.502u 0)
rrow_sample row_sample_source row_sample 100
vword word_source 0 pwl(0 0 14.5u 0 14.505u {vdd} 15u {vdd} 15.005u 0 15.9u 0 15.905u {vdd})
rword word_source word 100

* channel, logic and column
xpixel bitline word photodiode pixel
xload bitline bus column_load
xdut vdd 0 iref vref bitline bus trim4 trim3 trim2 trim1 trim0 rst sample cmp_clk dec channel
xcontrol clk pwr_ok dec row_rst row_sample trim4 trim3 trim2 trim1 trim0 rst sample cmp_clk cal_done cal_error jalcar_ctrl

* KLU for the transient, it breaks only .noise
.option klu

.control
save v(vdd) v(vref) v(xdut.xcore.hold) v(xdut.xcore.ref_hold) v(xdut.xcore.sample_buffered) v(xdut.xcore.cmp_clk_buffered) v(cal_done) v(cal_error) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 1n 19u 0 1n

* calibration time from supply valid
let supply_share = v(vdd) / vecmax(v(vdd))
let done_share = v(cal_done) / vecmax(v(vdd))
meas tran supply_valid when supply_share=0.95 rise=1
meas tran calibrated when done_share=0.5 rise=1
let cal_time_us = (calibrated - supply_valid) * 1e6

* untrimmed level: held at the first trial, code 16, before its comparator clock
let sample_share = v(xdut.xcore.sample_buffered) / vecmax(v(vdd))
meas tran first_hold when sample_share=0.5 fall=1
let untrimmed_at = first_hold + 50n
meas tran untrimmed_level find v(xdut.xcore.hold) at=$&untrimmed_at
meas tran untrimmed_reference find v(vref) at=$&untrimmed_at
let offset_untrimmed_mv = (untrimmed_level - untrimmed_reference) * 1000

* comparator kickback across the first comparator clock
let compare_share = v(xdut.xcore.cmp_clk_buffered) / vecmax(v(vdd))
meas tran first_compare when compare_share=0.5 rise=1
let before_compare = first_compare - 5n
let during_compare = first_compare + 50n
let hold_difference = v(xdut.xcore.hold) - v(xdut.xcore.ref_hold)
meas tran difference_before find hold_difference at=$&before_compare
meas tran difference_during find hold_difference at=$&during_compare
let kickback_mv = (difference_during - difference_before) * 1000

* trimmed offset: reset and release with the word line low, then a dark row
meas tran trimmed_level avg v(xdut.xcore.hold) from=14.2u to=14.45u
meas tran reference_level avg v(vref) from=14.2u to=14.45u
meas tran dark_level avg v(xdut.xcore.hold) from=18.7u to=18.95u
let offset_mv = (trimmed_level - reference_level) * 1000
let dark_step_mv = (dark_level - trimmed_level) * 1000

* final code
let last = length(v(vdd)) - 1
let code_bits = v(trim4)[last] * 16 + v(trim3)[last] * 8 + v(trim2)[last] * 4 + v(trim1)[last] * 2 + v(trim0)[last]
let trim_code = floor(code_bits / v(vdd)[last] + 0.5)
let cal_error = floor(v(cal_error)[last] / v(vdd)[last] + 0.5)

echo "cal_time_us = $&cal_time_us"
echo "offset_mv = $&offset_mv"
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
echo "dark_step_mv = $&dark_step_mv"
echo "kickback_mv = $&kickback_mv"
echo "trim_code = $&trim_code"
echo "cal_error = $&cal_error"
.endc
.end
