jalcar sample switch
.include $ROOT/cells/channel.spice

.param level=0.75

* input held by a source, a 1 uA step through the closed gate, then the hold
vsupply vdd 0 {vdd}
vin in 0 {level}
vsample sample_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rsample sample_source sample_in 100
xdriver sample_in 0 0 vdd vdd sample sky130_fd_sc_hd__buf_4
itest in hold pwl(0 0 0.3u 0 0.31u 1u 0.6u 1u 0.61u 0)
xhold vdd 0 sample in hold sample_hold

* KLU for the transient, it breaks only .noise
.option klu

.control
save v(hold)

* input at 0.7 V
alterparam level = 0.7
reset
tran 0.1n 1.5u 0 1n
meas tran closed_rest find v(hold) at=0.29u
meas tran closed_driven find v(hold) at=0.59u
meas tran before_hold find v(hold) at=0.95u
meas tran after_hold find v(hold) at=1.4u
let on_kohm = (closed_driven - closed_rest) / 1u / 1000
let pedestal = (after_hold - before_hold) * 1000
echo "sample_on_kohm_low = $&on_kohm"
echo "pedestal_mv_low = $&pedestal"

* input at 1.05 V
alterparam level = 1.05
reset
tran 0.1n 1.5u 0 1n
meas tran closed_rest find v(hold) at=0.29u
meas tran closed_driven find v(hold) at=0.59u
meas tran before_hold find v(hold) at=0.95u
meas tran after_hold find v(hold) at=1.4u
let on_kohm = (closed_driven - closed_rest) / 1u / 1000
let pedestal = (after_hold - before_hold) * 1000
echo "sample_on_kohm_mid = $&on_kohm"
echo "pedestal_mv_mid = $&pedestal"

* input at 1.4 V
alterparam level = 1.4
reset
tran 0.1n 1.5u 0 1n
meas tran closed_rest find v(hold) at=0.29u
meas tran closed_driven find v(hold) at=0.59u
meas tran before_hold find v(hold) at=0.95u
meas tran after_hold find v(hold) at=1.4u
let on_kohm = (closed_driven - closed_rest) / 1u / 1000
let pedestal = (after_hold - before_hold) * 1000
echo "sample_on_kohm_high = $&on_kohm"
echo "pedestal_mv_high = $&pedestal"
.endc
.end
