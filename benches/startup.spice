jalcar bias start-up
.include $ROOT/cells/channel.spice
.include $ROOT/benches/pixel.spice

* supply ramp from the corner's ramp parameter, reference current already on
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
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
vword word 0 0

xpixel bitline word photodiode pixel
xload bitline bus column_load
xdut vdd 0 iref vref bitline bus trim4 trim3 trim2 trim1 trim0 rst sample cmp_clk dec channel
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
save v(vdd) v(supply_value) @m.xdut.xcore.xota.xtail.msky130_fd_pr__nfet_01v8[id]
tran 1n $&stop 0 5n

let tail_current = @m.xdut.xcore.xota.xtail.msky130_fd_pr__nfet_01v8[id]
let final_current = tail_current[length(tail_current) - 1]
let deviation = abs(tail_current / final_current - 1)
let supply_share = v(vdd) / vecmax(v(supply_value))
meas tran supply_valid when supply_share=0.95 rise=1
meas tran last_outside when deviation=0.01 cross=last
let settle = (last_outside - supply_valid) * 1e6
if settle < 0
  let settle = 0
end
let settle_us = settle
let tail_ua = final_current * 1e6
echo "settle_us = $&settle_us"
echo "tail_ua = $&tail_ua"
.endc
.end
