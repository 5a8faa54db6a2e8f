jalcar comparator decision
.include $ROOT/cells/channel.spice

* clock through a kit buffer, three trials
vsupply vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 100n 0.2n 0.2n 99.8n 200n)
rclk clk_source clk_in 100
xclock clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* hold capacitors, +1 mV, then -1 mV and +1 mV again
* Each level is tracked while the clock is low and released 10 ns before the
* edge, so every decision sees exactly 1 mV whatever the comparator's own gate
* capacitance. The first trial only sets dec, the second and third are timed.
vinp_level inp_level 0 pwl(0 0.7505 205n 0.7505 205.1n 0.7495 405n 0.7495 405.1n 0.7505)
vinn_level inn_level 0 pwl(0 0.7495 205n 0.7495 205.1n 0.7505 405n 0.7505 405.1n 0.7495)
vtrack track 0 pwl(0 1 90n 1 90.1n 0 210n 0 210.1n 1 290n 1 290.1n 0 410n 0 410.1n 1 490n 1 490.1n 0)
btrack_p inp_level inp i = (v(inp_level) - v(inp)) * v(track) * 1m
btrack_n inn_level inn i = (v(inn_level) - v(inn)) * v(track) * 1m
chold inp 0 3.35p
cref_hold inn 0 3.35p

xcomparator vdd 0 clk inp inn dec comparator
cdec dec 0 10f

* KLU for the transient, it breaks only .noise
.option klu

.control
save v(clk) v(dec) v(inp) v(inn) v(vdd)
tran 0.02n 600n 0 0.05n
let clock_share = v(clk) / v(vdd)
let dec_share = v(dec) / v(vdd)
meas tran decide_up trig clock_share val=0.5 rise=3 targ dec_share val=0.5 rise=1 td=450n
meas tran decide_down trig clock_share val=0.5 rise=2 targ dec_share val=0.5 fall=1 td=250n
meas tran held_high min dec_share from=200.5n to=300n
meas tran held_low max dec_share from=400.5n to=500n
let decision_up_ns = decide_up * 1e9
let decision_down_ns = decide_down * 1e9
let held_margin = held_high - held_low
echo "decision_up_ns = $&decision_up_ns"
echo "decision_down_ns = $&decision_down_ns"
echo "dec_held_margin = $&held_margin"
.endc
.end
