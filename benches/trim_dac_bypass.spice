jalcar trim dac filter bypass
.param code=16

* supply ramp of 1 us with pwr_ok at its end, bias_fast falling 2.4 us after pwr_ok, as the logic does
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vbias_fast bias_fast_source 0 dc 0 pwl(0 0 1u {vdd} 3.4u {vdd} 3.4001u 0)
rbias_fast bias_fast_source bias_fast 100
bfold_a fold_a 0 v = max(v(vdd) - 0.3, 0)
bfold_b fold_b 0 v = max(v(vdd) - 0.3, 0)

* vbn from a diode like the ota's reference, ten 3 um fingers at 5 uA
iref vdd vbn dc 5u ac 1u
xref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=30 l=8 nf=10 ad=5.22 as=5.22 pd=39.48 ps=39.48

* code bits, trim0 the least significant
vtrim0 trim0 0 {vdd * (floor(code) - 2 * floor(code / 2))}
vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vtrim4 trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}

xdac vdd 0 vbn bias_fast trim4 trim3 trim2 trim1 trim0 fold_a fold_b trim_dac

.control

* filtered gate bias with the bypass open, and the filter's pole from the diode to the unit gates
op
let vbd_final = v(xdac.vbd)
set vbd_final = "$&vbd_final"
echo "vbd_v = $vbd_final"
ac dec 20 10 1meg
let filter = mag(v(xdac.vbd) / v(xdac.diode))
meas ac pole when filter=0.7071 fall=1
let filter_pole_khz = pole / 1e3
echo "filter_pole_khz = $&filter_pole_khz"

* power-up with the bypass closed
save v(xdac.vbd)
tran 2n 6u 0 10n
let vbd = v(xdac.vbd)

* the last time before bias_fast falls that vbd is more than 1 mV from its filtered value, from pwr_ok
let distance = abs(vbd - $vbd_final) * (time lt 3.4u)
meas tran last_outside when distance=1m cross=last
let bypass_settle_us = (last_outside - 1u) * 1e6
echo "bypass_settle_us = $&bypass_settle_us"

* step on vbd from the switch's charge when bias_fast falls
meas tran before find vbd at=3.39u
meas tran after find vbd at=3.6u
let bypass_step_mv = (after - before) * 1e3
echo "bypass_step_mv = $&bypass_step_mv"
.endc
.end
