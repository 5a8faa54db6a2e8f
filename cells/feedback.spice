.subckt feedback vdd vss rst inn out vref

* feedback capacitor
* 2.965 x 2.965 um gives 19.4 fF at typical, top plate on the summing node; the drawn
* wiring from inn to out adds about 0.67 fF
xcf inn out sky130_fd_pr__cap_mim_m3_1 w=2.965 l=2.965

* reset gate
* The switch and its dummy sit in their own p-well in a deep n-well, tied to vref. The summing
* node then has no bias across its n+ junctions, whose leakage to the substrate otherwise ramps
* the output by 0.8 mV/us at ss_hot and sets the row time there.
* lvt nfet, 1.5 kOhm at 0.75 V at ss_cold with its body on vref, since its pole with the bitline sits in the reset loop.
* Source and drain are contacted along the whole width with equal counts, because a resistive
* side keeps less of the gate's charge at release.
* No pfet sits beside it. A pfet at 0.75 V lowers the on-resistance by little, while
* the charge of an lvt pfet and its dummy grows to several mV at ff and 105 C and their
* mismatch tripled the spread of the charge between columns.
xnsw inn rst out vref sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38

* dummy
* Behind the gate the OTA output has only about 50 fF before the hold's sampling gate, so
* more than half of the gate's charge lands on the summing node. The dummy takes that share
* back, and it is longer than the gate because a longer dummy tracks the share over the corners.
* It has a diffusion of its own, contacted on both sides at the switch's distances. The drawn
* rst runs past the switch beside inn and carries about 15 aF more onto inn than rst_b, which
* with this size centres the release charge.
xndum inn rst_b inn vref sky130_fd_pr__nfet_01v8_lvt w=1.03 l=0.225 ad=0.2987 as=0.2987 pd=2.64 ps=2.64

* gate driver
xinvp rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.22 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
