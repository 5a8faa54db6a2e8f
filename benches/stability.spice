jalcar loop stability
.include $ROOT/cells/channel.spice

.param rst_level=0
.param sample_level=0
.param code=16
.param voltage_ac=1 current_ac=0

* supply and references
vsupply vdd 0 {vdd}
iiref vdd iref 5u
rrefsrc vdd iref 20meg
vvref vref_source 0 0.75
rvref vref_source vref 1k

* configuration and trim code from the parameters
vtrim4 trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vtrim3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim0 trim0 0 {vdd * (floor(code) - 2 * floor(code / 2))}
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
* The input pair's gate loads the bitline, so the loop gain is formed from a voltage and a current
* injection. Codes 0, 16 and 31 are run because the calibration can leave the channel at any code.
vinject bitline ota_inn dc 0 ac {voltage_ac}
iinject 0 bitline dc 0 ac {current_ac}
* dc path across the feedback capacitor, a 1e12 H choke: a short at dc, open above a few hertz
ldc bitline out 1e12

xdut vdd 0 iref vref bitline ota_inn out bus trim4 trim3 trim2 trim1 trim0 rst sample cmp_clk bias_fast dec channel_open

* operating point
* In the read configuration only the choke closes the dc loop, and the open holds float. The operating
* point then failed at some corners and codes and fell back to a transient one, in which the choke
* cannot carry current, so the output railed. A start at the reset level and 1e15 Ohm from every
* node to ground, far outside the band, let it converge.
.option gmin=1e-15 rshunt=1e15
.nodeset v(out)=0.75 v(bitline)=0.75 v(ota_inn)=0.75

.control
set wr_singlescale
set wr_vecnames

set configurations = ( reset_tracking reset_holding read_tracking read_holding )
set resets = ( 1 1 0 0 )
set samples = ( 1 0 1 0 )

foreach index 1 2 3 4
  set configuration = $configurations[$index]
  alterparam rst_level=$resets[$index]
  alterparam sample_level=$samples[$index]
  foreach code 0 16 31
    alterparam code=$code
    reset

    * voltage injection
    ac dec 40 1k 10g
    wrdata stability_{$configuration}_code{$code}_voltage.dat v(bitline) i(vinject)

    * current injection
    alter @vinject[acmag]=0
    alter @iinject[acmag]=1
    ac dec 40 1k 10g
    wrdata stability_{$configuration}_code{$code}_current.dat v(bitline) i(vinject)
  end
end
.endc
.end
