jalcar comparator decision
.include $ROOT/cells/channel.spice

* clock through a kit buffer, three trials
vsupply vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 100n 0.2n 0.2n 99.8n 200n)
rclk clk_source clk_in 100
xclock clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* hold capacitors, +1 mV, then -1 mV and +1 mV again, each flip while the clock is low
* the first trial only sets dec, the second and third are timed
chold inp 0 2p
cref_hold inn 0 2p
.ic v(inp)=0.7505 v(inn)=0.7495
iflip 0 inp pwl(0 0 220n 0 220.1n -0.4u 229.9n -0.4u 230n 0 420n 0 420.1n 0.4u 429.9n 0.4u 430n 0)

xcomparator vdd 0 clk inp inn dec comparator
cdec dec 0 10f

* KLU for the transient, it breaks only .noise
.option klu

.control
save v(clk) v(dec) v(inp) v(inn) v(vdd)
tran 0.02n 600n 0 0.05n
let clock_share = v(clk) / v(vdd)
let dec_share = v(dec) / v(vdd)
let difference = v(inp) - v(inn)
meas tran decide_up trig clock_share val=0.5 rise=3 targ dec_share val=0.5 rise=1 td=450n
meas tran decide_down trig clock_share val=0.5 rise=2 targ dec_share val=0.5 fall=1
meas tran held_high min dec_share from=200.5n to=300n
meas tran held_low max dec_share from=400.5n to=500n
meas tran before_edge find difference at=99n
meas tran after_edge find difference at=199n
let decision_up_ns = decide_up * 1e9
let decision_down_ns = decide_down * 1e9
let held_margin = held_high - held_low
echo "decision_up_ns = $&decision_up_ns"
echo "decision_down_ns = $&decision_down_ns"
echo "dec_held_margin = $&held_margin"
.endc
.end
