jalcar model parameters, ota noise in the channel core with its loop open
.include $ROOT/cells/channel.spice
.include $ROOT/benches/pixel.spice

* supply and references
vsupply vdd 0 {vdd}
iiref vdd iref 5u
rrefsrc vdd iref 20meg
vvref vref 0 0.75

* read configuration, trim at mid code
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vrst rst 0 0
vsample sample 0 {vdd}
vcmp cmp_clk 0 0
vbias_fast bias_fast 0 0
cdec dec 0 5f

* selected pixel and column loads on a held summing node
vword word 0 {vdd}
xpixel bitline word photodiode pixel
xload bitline bus column_load
vbit bitline 0 0.75

* dc servo
* a 1e6 H choke holds the output at the reset level and is open in the band,
* where the 1 F capacitor drives the gate from the ac source alone
eservo servo 0 vol='v(out)'
lservo servo ota_inn 1e6
cinject ota_inn inject 1
vinject inject 0 dc 0 ac 1

xdut vdd 0 iref vref bitline ota_inn out bus trim4 trim3 trim2 trim1 trim0 rst sample cmp_clk bias_fast dec channel_open

.control
set num_threads=1
op
let out_level = v(out)
echo "noise_out_level_v = $&out_level"
noise v(out) vinject lin 1 1meg 1meg
setplot noise1
let density = inoise_spectrum
echo "input_noise_v_per_rthz = $&density"
.endc
.end
