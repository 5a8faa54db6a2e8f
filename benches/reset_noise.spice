jalcar reset noise frozen at release
.include $ROOT/cells/channel.spice

* reset configuration, as in every calibration trial, pixels off
vsupply vdd 0 {vdd}
iiref vdd iref 5u
rrefsrc vdd iref 20meg
vvref vref_source 0 dc 0.75 ac 1
rvref vref_source vref 1k
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vrst rst 0 {vdd}
vsample sample 0 {vdd}
vcmp cmp_clk 0 0
vbias_fast bias_fast 0 0
cbitline bitline 0 665.6f
cbus bus 0 2p
cdec dec 0 5f
xamp vdd 0 iref vref rst_buffered bitline out fold_a fold_b vbn bias_fast_buffered trim_buffered4 trim_buffered3 trim_buffered2 trim_buffered1 trim_buffered0 core
xdut vdd 0 vref vbn out bus trim4 trim3 trim2 trim1 trim0 rst sample cmp_clk bias_fast dec rst_buffered bias_fast_buffered trim_buffered4 trim_buffered3 trim_buffered2 trim_buffered1 trim_buffered0 channel_core

.control
op
noise v(bitline) vvref dec 20 1k 1g
setplot noise2
* the bitline charge frozen at release moves onto Cf, so the held level moves by
* the bitline noise times Cb/Cf (665.6 fF of bench bitline, 20 fF nominal Cf)
let reset_noise_uv = onoise_total * 1e6
let frozen_offset_mv = onoise_total * 665.6 / 20 * 1000
echo "reset_noise_uv = $&reset_noise_uv"
echo "frozen_offset_mv = $&frozen_offset_mv"
.endc
.end
