jalcar reset switch
.include $ROOT/cells/channel.spice
.include $ROOT/benches/pixel.spice

* supply and references
vsupply vdd 0 {vdd}
iiref vdd iref 5u
rrefsrc vdd iref 20meg
vvref vref_source 0 0.75
rvref vref_source vref 1k

* logic held at mid code, hold tracking, comparator idle, rst released at 1.5 us
vhigh high 0 {vdd}
rtrim4 high trim4 100
rtrim3 0 trim3 100
rtrim2 0 trim2 100
rtrim1 0 trim1 100
rtrim0 0 trim0 100
rsample high sample 100
rcmp 0 cmp_clk 100
rbias_fast 0 bias_fast 100
vrst rst_source 0 pwl(0 {vdd} 1.5u {vdd} 1.5001u 0)
rrst rst_source rst 100

* column with its pixel off, 1 uA through the closed switch from 0.5 to 1 us
vword word 0 0
xpixel bitline word photodiode pixel
xload bitline bus column_load
itest 0 bitline pwl(0 0 0.5u 0 0.51u 1u 1u 1u 1.01u 0)
* the leaves apart, so that the feedback leaf's own extraction, with resistance, is simulated
xdut vdd 0 iref vref bitline bitline out bus trim4 trim3 trim2 trim1 trim0 rst sample cmp_clk bias_fast dec channel_open

* KLU for the transient, it breaks only .noise
* reltol of 1e-3 leaves about 0.3 mV of solver noise on the release step, 1e-5 settles it.
* The default gmin of 1 pS on every junction of the summing node ramps the output by
* 0.15 mV/us even at -40 C, so gmin is set well below the real leakage.
.option klu reltol=1e-5 gmin=1e-15

.control
save v(bitline) v(out)
tran 0.1n 5u 0 1n

* on-resistance across the closed switch, the OTA holding the loop
meas tran inn_rest find v(bitline) at=0.45u
meas tran out_rest find v(out) at=0.45u
meas tran inn_driven find v(bitline) at=0.95u
meas tran out_driven find v(out) at=0.95u
let reset_on_kohm = ((inn_driven - out_driven) - (inn_rest - out_rest)) / 1u / 1000

* release step at the OTA output
* Leakage onto the summing node (the pixel's off access gate, the switch junctions) ramps
* the output after the release, most at ss_hot. The settled ramp from 2 to 3 us after the
* release is taken back to the release itself.
meas tran before_release find v(out) at=1.45u
meas tran early find v(out) at=3.5u
meas tran late find v(out) at=4.5u
let drift_mv_per_us = (late - early) * 1000
let reset_injection_mv = (early - before_release) * 1000 - 2 * drift_mv_per_us

echo "reset_on_kohm = $&reset_on_kohm"
echo "reset_injection_mv = $&reset_injection_mv"
echo "drift_mv_per_us = $&drift_mv_per_us"
.endc
.end
