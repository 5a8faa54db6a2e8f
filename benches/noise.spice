jalcar output noise
.include $ROOT/cells/channel.spice

.param code=16

* supply and references
vsupply vdd 0 {vdd}
iiref vdd iref 5u
rrefsrc vdd iref 20meg
vvref vref_source 0 dc 0.75 ac 1
rvref vref_source vref 1k

* read configuration, tracking, trim code from the parameter
vtrim4 trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vtrim3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim0 trim0 0 {vdd * (floor(code) - 2 * floor(code / 2))}
vrst rst 0 0
vsample sample 0 {vdd}
vcmp cmp_clk 0 0
vbias_fast bias_fast 0 0

* summing node loads
* the photodiode sits on the bitline without its switch, so its kTC is left out
cbitline bitline 0 665.6f
cphotodiode bitline 0 20f
cbus bus 0 2p
cdec dec 0 5f

* dc path across the feedback capacitor for the operating point
* A 1e12 H choke is a short at dc and open in the band, and makes no noise. Its resonance
* with Cf lies near 1 Hz, so nothing inside 1 kHz to 1 GHz is shunted.
ldc bitline out 1e12

xamp vdd 0 iref vref rst_buffered bitline out fold_a fold_b vbn bias_fast_buffered trim_buffered4 trim_buffered3 trim_buffered2 trim_buffered1 trim_buffered0 core
xdut vdd 0 vref vbn out bus trim4 trim3 trim2 trim1 trim0 rst sample cmp_clk bias_fast dec rst_buffered bias_fast_buffered trim_buffered4 trim_buffered3 trim_buffered2 trim_buffered1 trim_buffered0 channel_core

.option gmin=1e-15

.control
set wr_singlescale
set wr_vecnames

* codes 1, 16 and 30: the DAC's gate bias reaches the output in proportion to the
* difference of the two sides' unit counts, which is smallest at 16
alterparam code=1
reset
op
let read_level_v = v(out)
echo "read_level_v = $&read_level_v"
noise v(bus) vvref dec 20 1k 1g 1
setplot noise1
wrdata noise_density_code1.dat all
setplot noise2
let noise_code = onoise_total * 1000
set noise_code1 = "$&noise_code"

alterparam code=16
reset
noise v(bus) vvref dec 20 1k 1g 1
setplot noise3
wrdata noise_density_code16.dat all
setplot noise4
let noise_code = onoise_total * 1000
set noise_code16 = "$&noise_code"

alterparam code=30
reset
noise v(bus) vvref dec 20 1k 1g 1
setplot noise5
wrdata noise_density_code30.dat all
setplot noise6
let noise_code = onoise_total * 1000
set noise_code30 = "$&noise_code"

* the largest of the three, since every column may land on any code
let codes = vector(3)
let codes[0] = $noise_code1
let codes[1] = $noise_code16
let codes[2] = $noise_code30
let noise_mv = vecmax(codes)
echo "noise_code1_mv = $noise_code1"
echo "noise_code16_mv = $noise_code16"
echo "noise_code30_mv = $noise_code30"
echo "noise_mv = $&noise_mv"
.endc
.end
