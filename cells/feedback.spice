.subckt feedback vdd vss rst inn out

* feedback capacitor
* 2.965 x 2.965 um gives 19.4 fF at typical, top plate on the summing node; with the
* 0.57 fF of wiring from inn to out (cw_inn_out) the feedback capacitance is 20.0 fF
xcf inn out sky130_fd_pr__cap_mim_m3_1 w=2.965 l=2.965

* reset gate
* lvt nfet sized for 3.2 kOhm at 0.75 V on a 1.62 V gate at ss_cold, since its pole with the bitline sits in the reset loop
* No pfet sits beside it. At 0.75 V a pfet lowers the on-resistance by 5% at ss_cold, while
* the charge of an lvt pfet and its dummy grows to several mV at ff and 105 C and their
* mismatch tripled the spread of the charge between columns.
xnsw inn rst out vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38

* dummy
* Behind the gate the OTA output has only about 50 fF before the hold's sampling gate, so
* more than half of the gate's charge lands on the summing node. The dummy takes that share
* back, and it is longer than the gate because a longer dummy tracks the share over the corners.
* 0.005 um of length moves the charge by about -1 mV
xndum inn rst_b inn vss sky130_fd_pr__nfet_01v8_lvt w=1.14 l=0.19 ad=0.3306 as=0.3306 pd=2.86 ps=2.86

* gate driver
xinvp rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.22 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wiring
* Estimates from the extraction of the first drawn layout. rst falls and rst_b rises by the
* full supply, so their couplings onto inn cancel only when equal: 0.01 fF more on rst_b
* moves the charge by -0.7 to -1.2 mV.
cw_inn inn vss 1.3f
cw_out out vss 2.3f
cw_rst rst vss 2.5f
cw_rst_b rst_b vss 2.7f
cw_rst_pair rst rst_b 0.95f
cw_inn_rst inn rst 0.54f
cw_inn_rst_b inn rst_b 0.54f
cw_inn_out inn out 0.57f
.ends
