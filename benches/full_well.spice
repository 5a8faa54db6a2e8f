jalcar full-well row
.include $ROOT/cells/channel.spice
.include $ROOT/benches/pixel.spice

.param qpix=10f
.param tpulse=0.4u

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
vrst rst_source 0 pwl(0 {vdd} 1.6u {vdd} 1.602u 0 5.7u 0 5.702u {vdd})
rrst rst_source rst 100
vsample sample_source 0 pwl(0 {vdd} 5.5u {vdd} 5.502u 0)
rsample sample_source sample 100
vcmp cmp_clk 0 0
vbias_fast bias_fast 0 0

* one row: pixel reset, integration, read
vword word_source 0 pwl(0 {vdd} 1u {vdd} 1.005u 0 2u 0 2.005u {vdd})
rword word_source word 100
ipd photodiode 0 pulse(0 {qpix/tpulse} 1.1u 1n 1n {tpulse-1n} 10u)
xpixel bitline word photodiode pixel
xload bitline bus column_load
xdut vdd 0 iref vref bitline bus trim4 trim3 trim2 trim1 trim0 rst sample cmp_clk bias_fast dec channel
cdec dec 0 5f

* KLU for the transient, it breaks only .noise
.option klu

.control
save v(xdut.xcore.hold) v(word) v(sample) v(bus) v(xdut.xamp.xota_tail)
tran 1n 7.1u 0 1n

* the full 10 fC, not rescaled, so low MIM swings past 0.5 V
set wr_singlescale
set wr_vecnames
wrdata transfer.dat v(bus) v(xdut.xcore.hold) v(word) v(sample)
meas tran tail_drain_v find v(xdut.xamp.xota_tail) at=1.95u
meas tran sink_drain_v find v(bus) at=1.95u
.endc
.end
