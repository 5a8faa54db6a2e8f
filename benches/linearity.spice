jalcar linearity
.include $ROOT/cells/channel.spice
.include $ROOT/benches/pixel.spice

* charge step per row, rescaled after the first run for a 0.5 V swing over eight steps
.param qrow=10f
.param tpulse=0.4u
.param period=4.5u
.param iunit={qrow/tpulse}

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

* row timing
* reset until 1.1 us, word line from 1.4 us, hold from 4.0 us to the end of the row
vrst rst_source 0 pulse({vdd} 0 1.1u 2n 2n {3.4u-2n} {period})
rrst rst_source rst 100
vsample sample_source 0 pulse({vdd} 0 4.0u 2n 2n {0.5u-2n} {period})
rsample sample_source sample 100
vword word_source 0 pulse({vdd} 0 0.5u 5n 5n {0.9u-5n} {period})
rword word_source word 100

* row k integrates k charge steps
ipd1 photodiode 0 pulse(0 {1*iunit} {1*period+0.6u} 1n 1n {tpulse-1n} 1)
ipd2 photodiode 0 pulse(0 {2*iunit} {2*period+0.6u} 1n 1n {tpulse-1n} 1)
ipd3 photodiode 0 pulse(0 {3*iunit} {3*period+0.6u} 1n 1n {tpulse-1n} 1)
ipd4 photodiode 0 pulse(0 {4*iunit} {4*period+0.6u} 1n 1n {tpulse-1n} 1)
ipd5 photodiode 0 pulse(0 {5*iunit} {5*period+0.6u} 1n 1n {tpulse-1n} 1)
ipd6 photodiode 0 pulse(0 {6*iunit} {6*period+0.6u} 1n 1n {tpulse-1n} 1)
ipd7 photodiode 0 pulse(0 {7*iunit} {7*period+0.6u} 1n 1n {tpulse-1n} 1)
ipd8 photodiode 0 pulse(0 {8*iunit} {8*period+0.6u} 1n 1n {tpulse-1n} 1)

xpixel bitline word photodiode pixel
xload bitline bus column_load
xdut vdd 0 iref vref bitline bus trim4 trim3 trim2 trim1 trim0 rst sample cmp_clk bias_fast dec channel
cdec dec 0 5f

* KLU for the transient, it breaks only .noise
.option klu

.control
save v(xdut.xcore.hold) v(bus) v(sample) v(xdut.xamp.xota_tail)

* gain run: row 1 carries 10 fC
tran 1n 9u 0 1n
meas tran start find v(xdut.xcore.hold) at=5.85u
meas tran settled find v(xdut.xcore.hold) at=8.45u
let qnew = 10f * 0.5 / (settled - start) / 8
alterparam qrow = $&qnew
reset

* nine rows from dark to full swing
tran 1n 40.5u 0 1n
set wr_singlescale
set wr_vecnames
wrdata linearity.dat v(bus) v(xdut.xcore.hold) v(sample)
meas tran tail_drain_v find v(xdut.xamp.xota_tail) at=1.35u
meas tran sink_drain_v find v(bus) at=4.4u
.endc
.end
