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

* rows after calibration
* release with the word line low at 7.9 us and hold 2.9 us later, as a row does,
* then a dark row: pixel reset from 11.3 us, release at 12.4 us, read from 12.7 us
vrow_rst row_rst_source 0 pwl(0 {vdd} 7.9u {vdd} 7.902u 0 11.3u 0 11.302u {vdd} 12.4u {vdd} 12.402u 0)
rrow_rst row_rst_source row_rst 100
vrow_sample row_sample_source 0 pwl(0 {vdd} 10.8u {vdd} 10.802u 0 11.3u 0 11.302u {vdd} 14.7u {vdd} 14.702u 0)
rrow_sample row_sample_source row_sample 100
vword word_source 0 pwl(0 0 11.3u 0 11.305u {vdd} 11.8u {vdd} 11.805u 0 12.7u 0 12.705u {vdd})
rword word_source word 100

* channel, logic and column
xpixel bitline word photodiode pixel
xload bitline bus column_load
xdut vdd 0 iref vref bitline bus trim4 trim3 trim2 trim1 trim0 rst sample cmp_clk bias_fast dec channel
xcontrol clk pwr_ok dec row_rst row_sample trim4 trim3 trim2 trim1 trim0 rst sample cmp_clk cal_done cal_error bias_fast jalcar_ctrl

* KLU for the transient, it breaks only .noise
.option klu

.control
save v(vdd) v(vref) v(bus) v(xdut.xcore.hold) v(xdut.xcore.ref_hold) v(xdut.xcore.sample_buffered) v(xdut.xcore.cmp_clk_buffered) v(xdut.rst_buffered) v(cal_done) v(cal_error) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* a 2 ns step limit moves every printed offset by 0.01 to 0.03 mV against 1 ns (tt, ss_hot, ff_cold) and takes
* two thirds of the time, which the 84 runs of the sampled rows need
tran 1n 15.2u 0 2n

* calibration time from supply valid
let supply_share = v(vdd) / vecmax(v(vdd))
let done_share = v(cal_done) / vecmax(v(vdd))
meas tran supply_valid when supply_share=0.95 rise=1
meas tran calibrated when done_share=0.5 rise=1
let cal_time_us = (calibrated - supply_valid) * 1e6

* comparator clocks, and those that found the reset switch open
let compare_share = v(xdut.xcore.cmp_clk_buffered) / vecmax(v(vdd))
let rst_share = v(xdut.rst_buffered) / vecmax(v(vdd))
let compare_high = compare_share gt 0.5
let released = compare_high * (rst_share lt 0.5)
let points = length(compare_high)
let compare_rises = compare_high[1,points-1] - compare_high[0,points-2]
let released_rises = released[1,points-1] - released[0,points-2]
let search_rises = compare_rises * (time[1,points-1] gt 2u)
let comparator_clocks = mean(search_rises gt 0.5) * (points - 1)
let released_decisions = mean(released_rises gt 0.5) * (points - 1)

* level in reset at code 16, held for the first trial before its comparator clock
let sample_share = v(xdut.xcore.sample_buffered) / vecmax(v(vdd))
* the kit buffers pass a glitch while the supply ramps, so the search's edges are
* looked for from 2 us on, where the logic is still in its bias wait
meas tran first_hold when sample_share=0.5 fall=1 td=2u
let untrimmed_at = first_hold + 50n
meas tran untrimmed_level find v(xdut.xcore.hold) at=$&untrimmed_at
meas tran untrimmed_reference find v(vref) at=$&untrimmed_at

* comparator kickback across the first comparator clock
meas tran first_compare when compare_share=0.5 rise=1 td=$&first_hold
let before_compare = first_compare - 5n
let during_compare = first_compare + 50n
let hold_difference = v(xdut.xcore.hold) - v(xdut.xcore.ref_hold)
meas tran difference_before find hold_difference at=$&before_compare
meas tran difference_during find hold_difference at=$&during_compare
let kickback_mv = (difference_during - difference_before) * 1000

* trimmed offset: the level after release with the word line low, then a dark row
meas tran reset_level avg v(xdut.xcore.hold) from=7.65u to=7.85u
meas tran trimmed_level avg v(xdut.xcore.hold) from=11u to=11.25u
meas tran trimmed_bus avg v(bus) from=11u to=11.25u
meas tran reference_level avg v(vref) from=11u to=11.25u
meas tran dark_level avg v(xdut.xcore.hold) from=14.9u to=15.15u
let offset_mv = (trimmed_level - reference_level) * 1000
let release_step_mv = (trimmed_level - reset_level) * 1000
let follower_shift_mv = (trimmed_level - trimmed_bus) * 1000
let bus_dark_mv = (trimmed_bus - reference_level) * 1000
let dark_step_mv = (dark_level - trimmed_level) * 1000

* untrimmed offset: the level in reset at code 16 plus what the release adds,
* which is what the column reads without calibration
let offset_untrimmed_mv = (untrimmed_level - untrimmed_reference) * 1000 + release_step_mv

* final code
let last = length(v(vdd)) - 1
let code_bits = v(trim4)[last] * 16 + v(trim3)[last] * 8 + v(trim2)[last] * 4 + v(trim1)[last] * 2 + v(trim0)[last]
let trim_code = floor(code_bits / v(vdd)[last] + 0.5)
let cal_error = floor(v(cal_error)[last] / v(vdd)[last] + 0.5)

echo "cal_time_us = $&cal_time_us"
echo "comparator_clocks = $&comparator_clocks"
echo "released_decisions = $&released_decisions"
echo "offset_mv = $&offset_mv"
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
echo "release_step_mv = $&release_step_mv"
echo "follower_shift_mv = $&follower_shift_mv"
echo "bus_dark_mv = $&bus_dark_mv"
echo "dark_step_mv = $&dark_step_mv"
echo "kickback_mv = $&kickback_mv"
echo "trim_code = $&trim_code"
echo "cal_error = $&cal_error"
.endc
.end
