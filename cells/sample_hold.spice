.subckt sample_hold vdd vss sample in hold

* hold capacitor
* 40.8 x 40.8 um gives 3.35 pF at typical. The OTA's output noise falls as its load grows,
* and the OTA's input gm is scaled with the load to keep the row time
xch hold vss sky130_fd_pr__cap_mim_m3_1 w=40.8 l=40.8

* sampling gate
* The hold is the OTA's compensation capacitor, and the resistance in series with it sets the reset
* loop's lead zero. The gate's own resistance moves by three times over the corners and at ss_cold
* turned the load resistive from 13 MHz, so the reset crossover rose onto the folding-node poles.
* The gate is therefore wide, and poly resistors carry most of the series resistance. Half of it sits
* on each side of the gate, which keeps the pedestal at the reset level as small as without them;
* with all of it in front of the gate that pedestal grew tenfold.
xzero_in in gate_in vss sky130_fd_pr__res_high_po_1p41 l=1 ; 0.43 to 0.59 kOhm over the corners
xnsw gate_in sample gate_out vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; lvt pair, so one device conducts over 0.7 V to 1.4 V at ss_cold
xpsw gate_in sample_b gate_out vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xzero_hold gate_out hold vss sky130_fd_pr__res_high_po_1p41 l=1 ; matches xzero_in

* dummies
* half size, shorted on the hold side of the gate, driven in antiphase to take back the gate's charge
xndum gate_out sample_b gate_out vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpdum gate_out sample gate_out vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* gate driver
xinvp sample_b sample vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; scaled with the gate, so its edges keep their speed
xinvn sample_b sample vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.58 ps=4.58

* wiring
cw_in in vss 3f
cw_hold hold vss 5f
cw_sample_b sample_b vss 1f
.ends
