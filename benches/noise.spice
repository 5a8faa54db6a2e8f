jalcar output noise
.include $ROOT/cells/channel.spice

* supply and references
vsupply vdd 0 {vdd}
iiref vdd iref 5u
rrefsrc vdd iref 20meg
vvref vref_source 0 dc 0.75 ac 1
rvref vref_source vref 1k

* read configuration, trim at mid code, tracking
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vrst rst 0 0
vsample sample 0 {vdd}
vcmp cmp_clk 0 0

* summing node loads
* the photodiode sits on the bitline without its switch, so its kTC is left out
cbitline bitline 0 665.6f
cphotodiode bitline 0 20f
cbus bus 0 2p
cdec dec 0 5f

* dc path across the feedback capacitor, kept out of the noise
rdc bitline out 1g noisy=0

xdut vdd 0 iref vref bitline bitline out bus trim4 trim3 trim2 trim1 trim0 rst sample cmp_clk dec channel_core

* the dc path is 1 GOhm, so the summing node's junction leakage at 105 C (about 10 pA)
* moves the read level by about 10 mV, and its pole with Cf sits near 8 Hz, below the band;
* gmin well below it, or it shifts the read operating point
.option gmin=1e-15

.control
op
let read_level_v = v(out)
echo "read_level_v = $&read_level_v"
noise v(bus) vvref dec 20 1k 1g 1

* device densities for the noise of each group
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.dat all

setplot noise2
* onoise_total is already the rms value
let noise_mv = onoise_total * 1000
echo "noise_mv = $&noise_mv"
.endc
.end
