.subckt bus_buffer vdd vss vbn in out balance

* follower
* body tied to its source in its own deep n-well, so the gain has no body effect
* 80/1 in four fingers: 80 um2 for about 0.6 mV of threshold mismatch outside the calibration loop,
* same W/L as before, so it stays in weak inversion at 20 uA and the dark level keeps the sink saturated
xfollow vdd in out out sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74

* comparator balance
* the same gate on ref_hold, with drain, source and body on the bus, so the comparator's
* kickback sees equal capacitance on both inputs (3 mV of offset at ss_cold without it)
xbalance out balance out out sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74

* isolated p-well to deep n-well
* junction of about 24 x 28 um at 1.3 V reverse (201 fF in the kit's model), linear, because
* the kit's pw2dn cell moves the bus level and stalls the transient; with the kit's junction
* parameters and no series resistance the row times are the same as with this capacitor
cj_dnw out vdd 240f

* current sink
* 40 fingers of the vbn mirror for 20 uA, long for low flicker noise
xsink out vbn vss vss sky130_fd_pr__nfet_01v8 w=120 l=8 nf=40 ad=18.27 as=18.27 pd=138.18 ps=138.18

* wiring
cw_in in vss 3f
cw_out out vss 10f
.ends
