.subckt ota vdd vss iref inp inn out fold_a fold_b vbn

* reference
xref iref vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=8 nf=10 ad=5.22 as=5.22 pd=39.48 ps=39.48 ; ten 3 um fingers of the vbn mirror at 5 uA
xstrap iref vbn sky130_fd_pr__res_generic_po w=0.33 l=0.33 ; one-square poly strap, iref and vbn are one net

* source gate bias
xbp vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=8 nf=10 ad=5.22 as=5.22 pd=39.48 ps=39.48 ; 5 uA into the folding-source reference
xpref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1.75 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16 ; 5 uA, same length as the folding sources

* pfet cascode bias
xbc vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=8 nf=10 ad=5.22 as=5.22 pd=39.48 ps=39.48 ; 5 uA into the cascode reference
xpcb vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; puts the folding nodes 0.18 to 0.25 V below vdd, which shares the room above 1.25 V out best at ss_hot

* nfet cascode bias
xpnb vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1.75 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16 ; 5 uA into the nfet cascode bias, in triode at ss_cold, which only moves vbnc
xncb vbnc vbnc cascode_foot vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; wide so the sinks sit near 0.5 V, not at a full vgs
xnfoot cascode_foot cascode_foot vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; sits at the tail's gate voltage, so the pair's drains follow the tail

* input pair and tail
* The tail mirrors vbn directly. Through a chain of mirrors the noise of every stage reached the tail
* multiplied by its current gain, and the pair's unequal currents at the extreme trim codes carry tail noise to the output.
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=186 l=4 nf=8 ad=33.7125 as=33.7125 pd=235.4 ps=235.4 ; 62 uA, 12.4 x reference; 4 um tracks the 8 um reference over the corners and loads vbn with a quarter of the gate of an 8 um tail
xina drain_a inp tail vss sky130_fd_pr__nfet_01v8_lvt w=67.2 l=0.5 nf=4 ad=14.616 as=14.616 pd=102.54 ps=102.54 ; gm/Id near 22, 0.16 V across the tail at ss_cold, wide enough to settle the 3.35 pF hold in the row
xinb drain_b inn tail vss sky130_fd_pr__nfet_01v8_lvt w=67.2 l=0.5 nf=4 ad=14.616 as=14.616 pd=102.54 ps=102.54 ; matches xina

* input cascodes
* the pair's own output resistance would otherwise load the folding nodes, and vbnc puts its drains at 0.6 to 0.9 V
xica fold_a vbnc drain_a vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 ; short, its source node stays far above the loop crossover
xicb fold_b vbnc drain_b vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 ; matches xica

* folding sources
xsrca fold_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=276 l=1.75 nf=16 ad=45.0225 as=45.0225 pd=315.72 ps=315.72 ; 8.6 x reference, 42 uA, 1.75 um keeps the folding-node pole clear of the reset crossover
xsrcb fold_b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=276 l=1.75 nf=16 ad=45.0225 as=45.0225 pd=315.72 ps=315.72 ; matches xsrca

* pfet cascodes
xcpa mir vbpc fold_a vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.75 nf=4 ad=7.83 as=7.83 pd=55.74 ps=55.74 ; about 7.5 uA a branch, lvt for gate room at 1.62 V
xcpb out vg_cpb fold_b vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.75 nf=4 ad=7.83 as=7.83 pd=55.74 ps=55.74 ; matches xcpa, gate from the boost amplifier

* output cascode gain boost
* Holds fold_b at fold_a, so the output cascode keeps its gain with under 0.15 V across it at the top of the swing.
* The regular-vt pair has to sit a threshold below the folding nodes while its output drives the lvt cascode gate,
* which leaves it only 20 to 40 mV above saturation at ss_cold.
xbna boost_ref fold_a boost_tail vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16 ; 2 uA, moderate inversion for the most vgs, two 0.5 um fingers ABBA with xbnb
xbnb vg_cpb fold_b boost_tail vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16 ; matches xbna
xbpa boost_ref boost_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt, so boost_ref stays above the pair's sources at ss_cold
xbpb vg_cpb boost_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xbpa
xbt boost_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=8 nf=8 ad=4.35 as=4.35 pd=32.9 ps=32.9 ; eight vbn fingers, 4 uA
* The cascode gate needs a low impedance above the boost loop's crossover, or it follows fold_b through
* its own gate capacitance and the reset margin falls below 60 degrees at ff_cold. The capacitor also sets that crossover
* near 4 MHz, well below the folding-node pole and fast against the 1.6 us row.
xcc vdd vg_cpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=4 nf=3 ad=7.25 as=7.25 pd=51.45 ps=51.45 ; about 0.8 pF, inverted at every corner

* nfet cascode mirror
xcna mir vbnc sinka vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; gm/Id near 18, two 5 um fingers ABBA with xcnb
xcnb out vbnc sinkb vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; matches xcna
xska sinka mir vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 nf=2 ad=0.435 as=0.435 pd=4.16 ps=4.16 ; gm/Id near 4, 4 um for flicker, 40 mV above saturation at ss_hot, two 0.75 um fingers ABBA with xskb
xskb sinkb mir vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 nf=2 ad=0.435 as=0.435 pd=4.16 ps=4.16 ; matches xska

.ends ota
