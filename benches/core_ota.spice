jalcar ota open-loop gain
.param target=1.25

* supply, reference current and vref
vsupply vdd 0 {vdd}
iiref vdd iref 5u
rrefsrc vdd iref 20meg
vvref vref_source 0 0.75
rvref vref_source inp 1k

* trim dac at mid code, 16 units into fold_a and 15 into fold_b
* units of 0.5 x 13 um on a gate of their own from four vbn fingers, as in the trim dac, each side behind one closed switch
xdac_ref dac_p vbn 0 0 sky130_fd_pr__nfet_01v8 w=12 l=8 nf=4 ad=2.61 as=2.61 pd=19.74 ps=19.74
xdac_pd dac_p dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac_pm vbd dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac_d vbd vbd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=13 nf=8 ad=0.725 as=0.725 pd=7.9 ps=7.9
xsink_a sink_a vbd 0 0 sky130_fd_pr__nfet_01v8 w=8 l=13 nf=16 ad=1.305 as=1.305 pd=14.22 ps=14.22
xsink_b sink_b vbd 0 0 sky130_fd_pr__nfet_01v8 w=7.5 l=13 nf=15 ad=1.2325 as=1.2325 pd=13.43 ps=13.43
xswitch_a fold_a vdd sink_a 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_b fold_b vdd sink_b 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
cfold_a fold_a 0 6f
cfold_b fold_b 0 6f

* hold capacitor, comparator and follower gates, wiring
cload out 0 3.3p

xdut vdd 0 iref inp inn out fold_a fold_b vbn ota

* dc servo
* the servo holds out at the target through a 1e6 H choke, which is open at the 10 Hz measuring frequency,
* and the 1 F capacitor then drives inn from the ac source alone
eservo servo 0 vol='0.75 + v(out) - target'
lservo servo inn 1e6
cinject inn inject 1
vinject inject 0 dc 0 ac 1

.control
save v(out) v(inn)

* top of the swing
alterparam target=1.25
reset
op
set out_top = "$&v(out)"
ac lin 1 10 10
let gain = db(mag(v(out)))
set gain_top = "$&gain"

* reset level
alterparam target=0.75
reset
op
set out_mid = "$&v(out)"
ac lin 1 10 10
let gain = db(mag(v(out)))
set gain_mid = "$&gain"

echo "ota_gain_top_db = $gain_top"
echo "ota_gain_mid_db = $gain_mid"
echo "out_top_v = $out_top"
echo "out_mid_v = $out_mid"
.endc
.end
