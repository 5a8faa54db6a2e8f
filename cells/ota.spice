.subckt ota vdd vss iref inp inn out fold_a fold_b vbn

* reference
xref iref vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=8 nf=10 ad=5.22 as=5.22 pd=39.48 ps=39.48 ; ten 3 um fingers of the vbn mirror at 5 uA
xstrap iref vbn sky130_fd_pr__res_generic_po w=0.33 l=0.33 ; one-square poly strap, iref and vbn are one net

* source gate bias
xbp vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=8 nf=10 ad=5.22 as=5.22 pd=39.48 ps=39.48 ; 5 uA into the folding-source reference
xpref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1 ; 5 uA, same length as the folding sources

* pfet cascode bias
xbc vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=8 nf=10 ad=5.22 as=5.22 pd=39.48 ps=39.48 ; 5 uA into the cascode reference
xpcb vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; sets about 0.2 V across the folding sources at 1.62 V, so both sources and cascodes saturate at 1.25 V out

* nfet cascode and tail bias
xpnb vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1 ; 5 uA into the nfet cascode bias, in triode at ss_cold, which only moves vbnc
xncb vbnc vbnc cascode_foot vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6 nf=1 ; wide so the sinks sit near 0.5 V, not at a full vgs
xnfoot cascode_foot cascode_foot vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 ; replica of the tail reference under the cascode bias
xpnt vbt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1 ; own 5 uA branch, so the tail reference never shares the high cascode stack
xtref vbt vbt vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 ; tail reference at 5 uA, short so vbt starts fast

* input pair and tail
xtail tail vbt vss vss sky130_fd_pr__nfet_01v8 w=88 l=2 ad=25.52 as=25.52 pd=176.6 ps=176.6 nf=1 ; 8.8 x reference, 42 uA, vdsat under 0.1 V
xina fold_a inp tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nf=1 ; gm/Id near 20 at 21 uA, 1 um for offset
xinb fold_b inn tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nf=1 ; matches xina

* folding sources
xsrca fold_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=278 l=2 ad=80.62 as=80.62 pd=556.6 ps=556.6 nf=1 ; about 41 uA, wide for a 0.1 V vdsat near the top of the swing
xsrcb fold_b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=278 l=2 ad=80.62 as=80.62 pd=556.6 ps=556.6 nf=1 ; matches xsrca

* pfet cascodes
xcpa mir vbpc fold_a vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=1.5 ad=20.88 as=20.88 pd=144.58 ps=144.58 nf=1 ; lvt for gate room at 1.62 V, wide for a low vdsat at the top of the swing
xcpb out vbpc fold_b vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=1.5 ad=20.88 as=20.88 pd=144.58 ps=144.58 nf=1 ; matches xcpa

* nfet cascode mirror
xcna mir vbnc sinka vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 ; about 12 uA, gm/Id near 16
xcnb out vbnc sinkb vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 ; matches xcna
xska sinka mir vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=3 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 nf=1 ; gm/Id near 5, 3 um rather than 8 keeps the mirror pole near 90 MHz
xskb sinkb mir vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=3 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 nf=1 ; matches xska

* wiring
cw_out out vss 5f
cw_fold_a fold_a vss 3f
cw_fold_b fold_b vss 3f
cw_inn inn vss 3f
cw_inp inp vss 3f

.ends ota
