jalcar comparator parked
.include $ROOT/cells/channel.spice

* one decision, then the clock stays low as it does between trials and after cal_done
vsupply vdd 0 {vdd}
vclk clk_source 0 pwl(0 0 100n 0 100.2n {vdd} 200n {vdd} 200.2n 0)
rclk clk_source clk_in 100
xclock clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* hold at full scale and ref_hold at the reference, each gate through a 0 V probe
chold hold 0 3.35p
cref_hold ref_hold 0 3.35p
.ic v(hold)=1.25 v(ref_hold)=0.75
vprobe_p hold inp 0
vprobe_n ref_hold inn 0

xcomparator vdd 0 clk inp inn dec comparator
cdec dec 0 10f

* KLU for the transient, it breaks only .noise
.option klu

.control
save v(hold) v(ref_hold) i(vprobe_p) i(vprobe_n) i(vsupply)
tran 1n 4.2u 0 2n

* drift and gate current from 1.2 us to 4.2 us, one microsecond after the clock falls
meas tran hold_start find v(hold) at=1.2u
meas tran hold_end find v(hold) at=4.2u
meas tran ref_start find v(ref_hold) at=1.2u
meas tran ref_end find v(ref_hold) at=4.2u
meas tran current_p avg i(vprobe_p) from=1.2u to=4.2u
meas tran current_n avg i(vprobe_n) from=1.2u to=4.2u
let drift_inp = (hold_end - hold_start) * 1000 / 3
let drift_inn = (ref_end - ref_start) * 1000 / 3
let current_inp_pa = current_p * 1e12
let current_inn_pa = current_n * 1e12

* supply current while parked, the clock buffer's leakage included
meas tran supply avg i(vsupply) from=1.2u to=4.2u
let supply_na = -supply * 1e9
echo "park_drift_inp_mv_per_us = $&drift_inp"
echo "park_drift_inn_mv_per_us = $&drift_inn"
echo "park_current_inp_pa = $&current_inp_pa"
echo "park_current_inn_pa = $&current_inn_pa"
echo "park_supply_na = $&supply_na"
.endc
.end
