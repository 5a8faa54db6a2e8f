jalcar loop stability
.include $ROOT/cells/channel.spice

.param rst_level=0
.param sample_level=0

* supply and references
vsupply vdd 0 {vdd}
iiref vdd iref 5u
rrefsrc vdd iref 20meg
vvref vref_source 0 0.75
rvref vref_source vref 1k

* configuration from the two parameters, trim at mid code
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vrst rst 0 {rst_level*vdd}
vsample sample 0 {sample_level*vdd}
vcmp cmp_clk 0 0
vbias_fast bias_fast 0 0

* summing node loads
cbitline bitline 0 665.6f
cphotodiode bitline 0 20f
cbus bus 0 2p
cdec dec 0 5f

* loop broken at the OTA's inverting gate
vinject ota_inn bitline dc 0 ac 1
* dc path across the feedback capacitor, a 1e12 H choke: a short at dc, open above a few hertz
ldc bitline out 1e12

xdut vdd 0 iref vref bitline ota_inn out bus trim4 trim3 trim2 trim1 trim0 rst sample cmp_clk bias_fast dec channel_open

.option gmin=1e-15

.control

* reset tracking
alterparam rst_level=1
alterparam sample_level=1
reset
ac dec 40 1k 10g
let loop = -v(bitline) / v(ota_inn)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac crossover when loop_db=0 fall=1
meas ac phase_at find loop_phase at=crossover
let margin = 180 + phase_at
set reset_tracking = "$&margin"

* reset holding
alterparam rst_level=1
alterparam sample_level=0
reset
ac dec 40 1k 10g
let loop = -v(bitline) / v(ota_inn)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac crossover when loop_db=0 fall=1
meas ac phase_at find loop_phase at=crossover
let margin = 180 + phase_at
set reset_holding = "$&margin"

* read tracking
alterparam rst_level=0
alterparam sample_level=1
reset
ac dec 40 1k 10g
let loop = -v(bitline) / v(ota_inn)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac crossover when loop_db=0 fall=1
meas ac phase_at find loop_phase at=crossover
let margin = 180 + phase_at
set read_tracking = "$&margin"

* read holding
alterparam rst_level=0
alterparam sample_level=0
reset
ac dec 40 1k 10g
let loop = -v(bitline) / v(ota_inn)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac crossover when loop_db=0 fall=1
meas ac phase_at find loop_phase at=crossover
let margin = 180 + phase_at
set read_holding = "$&margin"

* the lower margin of the two hold states
let reset_margins = vector(2)
let reset_margins[0] = $reset_tracking
let reset_margins[1] = $reset_holding
let read_margins = vector(2)
let read_margins[0] = $read_tracking
let read_margins[1] = $read_holding
let pm_reset_deg = vecmin(reset_margins)
let pm_read_deg = vecmin(read_margins)
echo "pm_reset_deg = $&pm_reset_deg"
echo "pm_read_deg = $&pm_read_deg"
echo "pm_reset_tracking_deg = $reset_tracking"
echo "pm_reset_holding_deg = $reset_holding"
echo "pm_read_tracking_deg = $read_tracking"
echo "pm_read_holding_deg = $read_holding"
.endc
.end
