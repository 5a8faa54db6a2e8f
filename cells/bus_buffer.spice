.subckt bus_buffer vdd vss vbn in out

* follower
* body tied to its source in its own deep n-well, so the gain has no body effect
* 40/0.5 runs it in weak inversion at 20 uA, so the dark level keeps the sink saturated
xfollow vdd in out out sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* isolated p-well to deep n-well
* junction of about 20 x 25 um at 1.3 V reverse, linear, because the kit's pw2dn diode
* model shifts the bus level by 12 mV and makes the transient reject most of its steps
cj_dnw out vdd 180f

* current sink
* 40 fingers of the vbn mirror for 20 uA, long for low flicker noise
xsink out vbn vss vss sky130_fd_pr__nfet_01v8 w=120 l=8 nf=40 ad=18.27 as=18.27 pd=138.18 ps=138.18

* wiring
cw_in in vss 3f
cw_out out vss 10f
.ends
