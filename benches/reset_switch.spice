jalcar reset switch
.include $ROOT/cells/channel.spice

* the OTA output held at the reset level, the bitline on the summing node
vsupply vdd 0 {vdd}
vout out 0 0.75
cbitline inn 0 685.6f
vrst rst_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rrst rst_source rst_in 100
xdriver rst_in 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
itest out inn pwl(0 0 0.3u 0 0.31u 1u 0.6u 1u 0.61u 0)
xfeedback vdd 0 rst inn out feedback

* KLU for the transient, it breaks only .noise
.option klu

.control
save v(inn)
tran 0.1n 1.5u 0 1n
meas tran closed_rest find v(inn) at=0.29u
meas tran closed_driven find v(inn) at=0.59u
meas tran before_release find v(inn) at=0.95u
meas tran after_release find v(inn) at=1.4u
let reset_on_kohm = (closed_driven - closed_rest) / 1u / 1000
let reset_injection_mv = -(after_release - before_release) * (685.6f + 20f) / 20f * 1000
echo "reset_on_kohm = $&reset_on_kohm"
echo "reset_injection_mv = $&reset_injection_mv"
.endc
.end
