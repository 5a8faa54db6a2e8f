.subckt trim_dac vdd vss vbn bias_fast trim4 trim3 trim2 trim1 trim0 fold_a fold_b

* unit gate bias
* The units run at gm/Id near 7 from their own gate, which vbn cannot give, because the
* bus sink on vbn needs a low saturation voltage. The folding nodes sit near vdd, so the units have the room.
* Noise on the gate bias reaches both folding nodes and cancels except for the difference of their unit counts,
* so the diode feeds the unit gates (vbd) through a low-pass filter.
xbias_ref bias_p vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=8 nf=16 ad=16.8 as=16.8 pd=107.2 ps=107.2 ; sixteen vbn fingers, 8 uA to charge the filter within the bias wait
xbias_pd bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=5.6 as=5.6 pd=34.8 ps=34.8 ; long pfet mirror for low noise
xbias_pm diode bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=5.6 as=5.6 pd=34.8 ps=34.8
* 32 units as a diode, so each unit carries 0.25 uA. Four times the units and the current
* quarter the diode's noise power on vbd.
xbias_d0 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_d1 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_d2 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_d3 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_d4 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_d5 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_d6 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_d7 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_d8 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_d9 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_d10 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_d11 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_d12 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_d13 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_d14 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_d15 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_d16 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_d17 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_d18 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_d19 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_d20 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_d21 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_d22 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_d23 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_d24 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_d25 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_d26 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_d27 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_d28 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_d29 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_d30 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_d31 diode diode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gate bias filter
* Thirty-two 82 um bars of high_po poly (2.4 MOhm) into about 12 pF on vbd put the pole near 5 kHz, and under
* 10 kHz at every corner. Unlike xhigh_po, this resistor has thermal noise and a temperature coefficient in
* ngspice, so the filter's own kT/C on vbd is in the noise figures. The capacitance is bounded by the bias
* wait, since the diode's 8 uA must bring vbd within 1 mV of its final level 2.5 us after pwr_ok at the slow corners.
xfilter0 diode filter1 vss sky130_fd_pr__res_high_po_0p35 l=82
xfilter1 filter1 filter2 vss sky130_fd_pr__res_high_po_0p35 l=82
xfilter2 filter2 filter3 vss sky130_fd_pr__res_high_po_0p35 l=82
xfilter3 filter3 filter4 vss sky130_fd_pr__res_high_po_0p35 l=82
xfilter4 filter4 filter5 vss sky130_fd_pr__res_high_po_0p35 l=82
xfilter5 filter5 filter6 vss sky130_fd_pr__res_high_po_0p35 l=82
xfilter6 filter6 filter7 vss sky130_fd_pr__res_high_po_0p35 l=82
xfilter7 filter7 filter8 vss sky130_fd_pr__res_high_po_0p35 l=82
xfilter8 filter8 filter9 vss sky130_fd_pr__res_high_po_0p35 l=82
xfilter9 filter9 filter10 vss sky130_fd_pr__res_high_po_0p35 l=82
xfilter10 filter10 filter11 vss sky130_fd_pr__res_high_po_0p35 l=82
xfilter11 filter11 filter12 vss sky130_fd_pr__res_high_po_0p35 l=82
xfilter12 filter12 filter13 vss sky130_fd_pr__res_high_po_0p35 l=82
xfilter13 filter13 filter14 vss sky130_fd_pr__res_high_po_0p35 l=82
xfilter14 filter14 filter15 vss sky130_fd_pr__res_high_po_0p35 l=82
xfilter15 filter15 filter16 vss sky130_fd_pr__res_high_po_0p35 l=82
xfilter16 filter16 filter17 vss sky130_fd_pr__res_high_po_0p35 l=82
xfilter17 filter17 filter18 vss sky130_fd_pr__res_high_po_0p35 l=82
xfilter18 filter18 filter19 vss sky130_fd_pr__res_high_po_0p35 l=82
xfilter19 filter19 filter20 vss sky130_fd_pr__res_high_po_0p35 l=82
xfilter20 filter20 filter21 vss sky130_fd_pr__res_high_po_0p35 l=82
xfilter21 filter21 filter22 vss sky130_fd_pr__res_high_po_0p35 l=82
xfilter22 filter22 filter23 vss sky130_fd_pr__res_high_po_0p35 l=82
xfilter23 filter23 filter24 vss sky130_fd_pr__res_high_po_0p35 l=82
xfilter24 filter24 filter25 vss sky130_fd_pr__res_high_po_0p35 l=82
xfilter25 filter25 filter26 vss sky130_fd_pr__res_high_po_0p35 l=82
xfilter26 filter26 filter27 vss sky130_fd_pr__res_high_po_0p35 l=82
xfilter27 filter27 filter28 vss sky130_fd_pr__res_high_po_0p35 l=82
xfilter28 filter28 filter29 vss sky130_fd_pr__res_high_po_0p35 l=82
xfilter29 filter29 filter30 vss sky130_fd_pr__res_high_po_0p35 l=82
xfilter30 filter30 filter31 vss sky130_fd_pr__res_high_po_0p35 l=82
xfilter31 filter31 vbd vss sky130_fd_pr__res_high_po_0p35 l=82
* lvt gates, inverted at every corner with vbd at 0.78 to 0.83 V, under the MIM that also covers the bars
xcap0 vss vbd vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=8 nf=1 ad=2.45 as=2.45 pd=14.7 ps=14.7
xcap1 vss vbd vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=8 nf=1 ad=2.45 as=2.45 pd=14.7 ps=14.7
xcap2 vss vbd vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=8 nf=1 ad=2.45 as=2.45 pd=14.7 ps=14.7
xcap3 vss vbd vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=8 nf=1 ad=2.45 as=2.45 pd=14.7 ps=14.7
xcap4 vss vbd vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=8 nf=1 ad=2.45 as=2.45 pd=14.7 ps=14.7
xcap5 vss vbd vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=8 nf=1 ad=2.45 as=2.45 pd=14.7 ps=14.7
xcap6 vss vbd vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=8 nf=1 ad=2.45 as=2.45 pd=14.7 ps=14.7
xcap7 vss vbd vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=8 nf=1 ad=2.45 as=2.45 pd=14.7 ps=14.7
xcap8 vss vbd vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=8 nf=1 ad=2.45 as=2.45 pd=14.7 ps=14.7
xfilter_cap vbd vss sky130_fd_pr__cap_mim_m3_1 w=34 l=82

* filter bypass
* closed through the bias wait, in two 3 um fingers whose on-resistance adds little to the diode's 1/gm
* lvt for its gate drive at 1.62 V and -40 C, where a regular nfet stays nearly off with vbd at 0.83 V
xbypass diode bias_fast vbd vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=3.0 as=1.5 pd=14 ps=7

* binary sinks
* 0.5 x 13 um units at 0.25 uA on vbd, 1, 2, 4, 8 and 16 of them, long for matching and low flicker noise
* Each unit is its own device, as drawn. Grouped into nf fingers the single unit of bit 0 would carry 7 % more
* than a unit of bit 4 at ff_cold, which took 22 % off the middle step.
* 0.25 uA units give a step of 1.1 mV at tt and a range of +/-14.5 mV or more at every corner
xsink0_0 tail0 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink1_0 tail1 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink1_1 tail1 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink2_0 tail2 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink2_1 tail2 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink2_2 tail2 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink2_3 tail2 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink3_0 tail3 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink3_1 tail3 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink3_2 tail3 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink3_3 tail3 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink3_4 tail3 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink3_5 tail3 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink3_6 tail3 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink3_7 tail3 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink4_0 tail4 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink4_1 tail4 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink4_2 tail4 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink4_3 tail4 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink4_4 tail4 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink4_5 tail4 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink4_6 tail4 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink4_7 tail4 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink4_8 tail4 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink4_9 tail4 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink4_10 tail4 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink4_11 tail4 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink4_12 tail4 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink4_13 tail4 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink4_14 tail4 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink4_15 tail4 vbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=13 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* steering switches
* small so they add little to the folding nodes, wide enough to stay in triode at 4 uA
xsta0 fold_a trim0 tail0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstb0 fold_b trim0_b tail0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsta1 fold_a trim1 tail1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstb1 fold_b trim1_b tail1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsta2 fold_a trim2 tail2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstb2 fold_b trim2_b tail2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsta3 fold_a trim3 tail3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstb3 fold_b trim3_b tail3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsta4 fold_a trim4 tail4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstb4 fold_b trim4_b tail4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit inverters
* minimum size, each drives only two switch gates
xinvp0 trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn0 trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp1 trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn1 trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2 trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn2 trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp3 trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn3 trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp4 trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn4 trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
