jalcar model parameters, ota in the channel core with its output held
.include $ROOT/cells/channel.spice
.include $ROOT/benches/pixel.spice

.param out_level=0.75
.param gate_shift=0
.param code_lsb=0

* supply and references
vsupply vdd 0 {vdd}
iiref vdd iref 5u
rrefsrc vdd iref 20meg
* vref held stiff, since through the bench's source resistance the summing node's coupling
* onto the OTA's other gate comes back amplified by gm and reads as 2 fF more feedback capacitance
vvref vref 0 0.75

* read configuration, trim at mid code or one above
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 {code_lsb*vdd}
vrst rst 0 0
vsample sample 0 {vdd}
vcmp cmp_clk 0 0
vbias_fast bias_fast 0 0
cdec dec 0 5f

* selected pixel and column loads, as in the transfer bench
vword word 0 {vdd}
xpixel bitline word photodiode pixel
xload bitline bus column_load

* the OTA's gate, the summing node and the output each held by a source
vgate ota_inn 0 dc {0.75 + gate_shift} ac 0
vbit bitline 0 dc 0.75 ac 0
vforce out 0 dc {out_level} ac 0

xdut vdd 0 iref vref bitline ota_inn out bus trim4 trim3 trim2 trim1 trim0 rst sample cmp_clk bias_fast dec channel_open

.control
set num_threads=1
let pi2 = 2 * 3.141592653589793

* offset current at mid code, then one code up
op
let offset_current = i(vforce)
echo "offset_current_a = $&offset_current"
alterparam code_lsb=1
reset
op
let next_current = i(vforce)
echo "next_code_current_a = $&next_current"
alterparam code_lsb=0
reset
op

* transconductance and gate capacitance
alter @vgate[acmag]=1
ac lin 1 10k 10k
let gm = -real(i(vforce))
echo "gm_s = $&gm"
ac lin 1 1meg 1meg
let c_gate = -imag(i(vgate)) / (pi2 * 1meg)
echo "c_input_f = $&c_gate"
alter @vgate[acmag]=0

* summing node and feedback capacitance
alter @vbit[acmag]=1
ac lin 1 1meg 1meg
let c_summing = -imag(i(vbit)) / (pi2 * 1meg)
let c_feedback = imag(i(vforce)) / (pi2 * 1meg)
echo "c_summing_f = $&c_summing"
echo "c_feedback_f = $&c_feedback"
alter @vbit[acmag]=0

* output capacitance, Cf included
alter @vforce[acmag]=1
ac lin 1 1meg 1meg
let c_output = -imag(i(vforce)) / (pi2 * 1meg)
echo "c_output_f = $&c_output"
alter @vforce[acmag]=0

* open-loop gain over the swing, gm over the output conductance at each level
foreach level 0.75 0.875 1.0 1.125 1.25
  alterparam out_level=$level
  reset
  op
  alter @vgate[acmag]=1
  ac lin 1 10 10
  let gm_level = -real(i(vforce))
  echo "gm_at_$level = $&gm_level"
  alter @vgate[acmag]=0
  alter @vforce[acmag]=1
  ac lin 1 10 10
  let conductance = -real(i(vforce))
  alter @vforce[acmag]=0
  echo "conductance_at_$level = $&conductance"
end

* largest current into the load while the output rises through mid swing
alterparam out_level=1.0
alterparam gate_shift=-0.3
reset
op
let slew_current = i(vforce)
echo "slew_current_a = $&slew_current"
.endc
.end
