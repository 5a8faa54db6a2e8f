.subckt feedback vdd vss rst inn out

* feedback capacitor
* 3.01 x 3.01 um gives 20.0 fF at typical, top plate on the summing node
xcf inn out sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01

* reset gate
* lvt nfet sized for 3 kOhm at 0.75 V on a 1.62 V gate at ss_cold, since its pole with the bitline sits in the reset loop
xnsw inn rst out vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
* the pfet only helps at the fast corners, its overdrive at 0.75 V is small
xpsw inn rst_b out vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dummies
* half size, shorted on the summing node and driven in antiphase, so they take back the channel charge
* that a 2.4 um gate would otherwise leave on Cf (45 mV at tt without them)
xndum inn rst_b inn vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpdum inn rst inn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate driver
* minimum inverter, it only loads the two gates
xinvp rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wiring
cw_inn inn vss 2f
cw_out out vss 2f
cw_rst_b rst_b vss 0.5f
.ends
