jalcar bias start-up
.include $ROOT/cells/channel.spice
.include $ROOT/benches/pixel.spice

* supply ramp from the corner's ramp parameter, reference current already on.
* The channel takes its supply through vsense, whose current is the bias of every block:
* the OTA's branches and, mirrored from them, the trim DAC and the bus follower. The drawn
* OTA is simulated from its extraction, whose device names follow the drawing, so no single
* transistor inside it is probed.
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vsense vdd vdd_channel 0
iiref vdd iref 5u
rrefsrc vdd iref 20meg
vvref vref_source 0 0.75
rvref vref_source vref 1k

* logic inputs as the logic holds them in reset: code 16, reset and sample on
rtrim4 vdd trim4 100
vtrim0 trim0_source 0 0
rtrim3 trim0_source trim3 100
rtrim2 trim0_source trim2 100
rtrim1 trim0_source trim1 100
rtrim0 trim0_source trim0 100
rrst vdd rst 100
rsample vdd sample 100
vcmp cmp_clk 0 0
rbias_fast vdd bias_fast 100
vword word 0 0

xpixel bitline word photodiode pixel
xload bitline bus column_load
xdut vdd_channel 0 iref vref bitline bus trim4 trim3 trim2 trim1 trim0 rst sample cmp_clk bias_fast dec channel
cdec dec 0 5f

* the corner's values, for the control block
vramp_value ramp_value 0 {ramp}
vsupply_value supply_value 0 {vdd}

* KLU for the transient, it breaks only .noise
.option klu

.control
op
let ramp_time = v(ramp_value)
let stop = ramp_time + 4u
save v(vdd) v(supply_value) i(vsense)
tran 1n $&stop 0 5n

let bias_current = i(vsense)
let final_current = bias_current[length(bias_current) - 1]
let deviation = abs(bias_current / final_current - 1)
let supply_share = v(vdd) / vecmax(v(supply_value))
meas tran supply_valid when supply_share=0.95 rise=1
meas tran last_outside when deviation=0.01 cross=last
let settle = (last_outside - supply_valid) * 1e6
if settle < 0
  let settle = 0
end
let settle_us = settle
let bias_ua = final_current * 1e6
echo "settle_us = $&settle_us"
echo "bias_ua = $&bias_ua"
.endc
.end
