.subckt sample_hold vdd vss sample in hold

* hold capacitor
* 40.8 x 40.8 um gives 3.35 pF at typical. The OTA's output noise falls as its load grows,
* and the OTA's input gm is scaled with the load to keep the row time
xch hold vss sky130_fd_pr__cap_mim_m3_1 w=40.8 l=40.8

* sampling gate
* lvt pair so one device conducts over 0.7 V to 1.4 V at ss_cold; a few kOhm with the hold
* still tracks in nanoseconds
xnsw in sample hold vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsw in sample_b hold vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummies
* half size, shorted on the hold side, driven in antiphase to take back the gate's charge
xndum hold sample_b hold vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdum hold sample hold vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate driver
xinvp sample_b sample vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn sample_b sample vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wiring
cw_in in vss 3f
cw_hold hold vss 5f
cw_sample_b sample_b vss 1f
.ends
