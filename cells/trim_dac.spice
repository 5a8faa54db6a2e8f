.subckt trim_dac vdd vss vbn trim4 trim3 trim2 trim1 trim0 fold_a fold_b

* binary sinks
* 3 um fingers at L=8 on vbn, 0.5 uA a finger, long for matching and low flicker noise
xsink0 tail0 vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink1 tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xsink2 tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 nf=4 ad=2.61 as=2.61 pd=19.74 ps=19.74
xsink3 tail3 vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=8 nf=8 ad=4.35 as=4.35 pd=32.9 ps=32.9
xsink4 tail4 vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=8 nf=16 ad=7.83 as=7.83 pd=59.22 ps=59.22

* steering switches
* small so they add little to the folding nodes, wide enough to stay in triode at 8 uA
xsta0 fold_a trim0 tail0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstb0 fold_b trim0_b tail0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsta1 fold_a trim1 tail1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstb1 fold_b trim1_b tail1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsta2 fold_a trim2 tail2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstb2 fold_b trim2_b tail2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsta3 fold_a trim3 tail3 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstb3 fold_b trim3_b tail3 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsta4 fold_a trim4 tail4 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstb4 fold_b trim4_b tail4 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit inverters
* minimum size, each drives only two switch gates
xinvp0 trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn0 trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp1 trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn1 trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2 trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn2 trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp3 trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn3 trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp4 trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn4 trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wiring
cw_fold_a fold_a vss 3f
cw_fold_b fold_b vss 3f
cw_vbn vbn vss 5f
.ends
