jalcar power
.include $ROOT/cells/channel.spice
.include $ROOT/benches/pixel.spice

.param qpix=10f
.param tpulse=0.4u
.param period=4.5u

* supply and references
vsupply vdd 0 {vdd}
iiref vdd iref 5u
rrefsrc vdd iref 20meg
vvref vref_source 0 0.75
rvref vref_source vref 1k

* logic inputs, trim held at mid code
vtrim4 trim4_source 0 {vdd}
vtrim0 trim0_source 0 0
rtrim4 trim4_source trim4 100
rtrim3 trim0_source trim3 100
rtrim2 trim0_source trim2 100
rtrim1 trim0_source trim1 100
rtrim0 trim0_source trim0 100
vcmp cmp_clk 0 0
vbias_fast bias_fast 0 0

* row timing, a full-scale row from 4.5 us
vrst rst_source 0 pulse({vdd} 0 1.1u 2n 2n {3.4u-2n} {period})
rrst rst_source rst 100
vsample sample_source 0 pulse({vdd} 0 4.0u 2n 2n {0.5u-2n} {period})
rsample sample_source sample 100
vword word_source 0 pulse({vdd} 0 0.5u 5n 5n {0.9u-5n} {period})
rword word_source word 100
ipd photodiode 0 pulse(0 {qpix/tpulse} {period+0.6u} 1n 1n {tpulse-1n} 1)

xpixel bitline word photodiode pixel
xload bitline bus column_load
xdut vdd 0 iref vref bitline bus trim4 trim3 trim2 trim1 trim0 rst sample cmp_clk bias_fast dec channel
cdec dec 0 5f

* KLU for the transient, it breaks only .noise
.option klu

.control
save v(vdd) i(vsupply) v(vref_source) i(vvref)
tran 1n 9u 0 1n
let drawn = -(v(vdd) * i(vsupply) + v(vref_source) * i(vvref))
meas tran average_power avg drawn from=4.5u to=9u
let power_uw = average_power * 1e6
echo "power_uw = $&power_uw"
.endc
.end
