.subckt comparator vdd vss clk inp inn dec

* input pair
* 192 um2 a device gives 0.56 mV sigma from the kit's A_VT and leaves room for the latch;
* wide and 6 um long so 1 mV still resolves quickly at ss_cold, four fingers
xinp drain_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=6 ad=4.64 as=6.96 pd=33.16 ps=49.74 nf=4
* matches xinp
xinn drain_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=6 ad=4.64 as=6.96 pd=33.16 ps=49.74 nf=4

* tail switch, on the late clock
* wide so the tail stays within a few mV of vss
xtail tail clk_late vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* park while clk is low
* The tail is pulled to vdd with the drains, so the pair has no channel and
* neither hold feeds a gate current however long the clock stays low.
* 1 um lifts the tail in a few ns
xpark tail clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* late clock
* The tail turns on one inverter pair after the park and precharge devices turn
* off, so their mismatch never fights the pair's current at the rising edge.
* minimum inverter
xdelay1_n clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
* minimum inverter
xdelay1_p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
* minimum inverter
xdelay2_n clk_late clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
* minimum inverter
xdelay2_p clk_late clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1

* regenerative latch
* 4 um2 keeps the latch's share of the offset well below the pair's; larger slows regeneration
xlatch_np latch_p latch_n drain_p vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
* matches xlatch_np
xlatch_nn latch_n latch_p drain_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
* regular vt for half the lvt mismatch
xlatch_pp latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* matches xlatch_pp
xlatch_pn latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* precharge while clk is low
* 1 um resets in under 2 ns with light clk load
xpre_lp latch_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* matches xpre_lp
xpre_ln latch_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* 2 um2 for low mismatch, because the pair's channel charge lifts the drains
* above vdd at the edge and these devices then clamp them
xpre_dp drain_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* matches xpre_dp
xpre_dn drain_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* output buffers
* The set-reset latch loads latch_p and latch_n unequally depending on the held
* state, which showed up as a hysteresis of more than 1 mV. Small buffers give
* both latch nodes the same load in either state.
* Both latch nodes fall together to about 0.8 V before they part. The first
* inverters are skewed to trip well below that, so the dip never sets both
* inputs of the set-reset latch at once.
* strong pull-down, low threshold
xbuf_p1n sense_pb latch_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* weak long pull-up, low threshold
xbuf_p1p sense_pb latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
* matches xbuf_p1n
xbuf_n1n sense_nb latch_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* matches xbuf_p1p
xbuf_n1p sense_nb latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
* minimum inverter
xbuf_p2n sense_p sense_pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
* minimum inverter
xbuf_p2p sense_p sense_pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
* matches xbuf_p2n
xbuf_n2n sense_n sense_nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
* matches xbuf_p2p
xbuf_n2p sense_n sense_nb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1

* nand set-reset latch
* 1 um drives dec and 10 fF in under 1 ns
xset_p1 dec sense_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* 1 um, feedback side
xset_p2 dec dec_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* 1 um series pair pulls dec low in under 1 ns
xset_n1 dec sense_p set_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* 1 um series pair
xset_n2 set_mid dec_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* matches xset_p1
xreset_p1 dec_b sense_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* matches xset_p2
xreset_p2 dec_b dec vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* matches xset_n1
xreset_n1 dec_b sense_n reset_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* matches xset_n2
xreset_n2 reset_mid dec vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* wire loads
cw_tail tail vss 5f
cw_drain_p drain_p vss 4f
cw_drain_n drain_n vss 4f
cw_clk_b clk_b vss 1f
cw_clk_late clk_late vss 2f
cw_latch_p latch_p vss 3f
cw_latch_n latch_n vss 3f
cw_sense_p sense_p vss 1f
cw_sense_n sense_n vss 1f
cw_dec dec vss 3f
cw_dec_b dec_b vss 3f

.ends
