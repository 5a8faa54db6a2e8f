Design failures
===============

Each entry names what failed, its cause and its fix, with the run that showed it. All runs are schematic runs of ``signoff sim signoff/jalcar.toml BENCH --corner CORNER`` unless a block bench outside the project is named.

Reset switch too resistive at ss_cold
-------------------------------------

The first reset gate (nfet_01v8_lvt 0.84/0.15 with a pfet_01v8_lvt of twice its width) measured 12.0 kOhm at 0.75 V at ss_cold in the reset_switch bench, three times its 4 kOhm budget. The lvt nfet has little overdrive on a 1.62 V gate at -40 C and the lvt pfet almost none at 0.75 V. Widening the nfet to 2 um brought 3.8 kOhm but left 43 mV at tt and 63 mV at ff_cold of injection on Cf, beyond the trim range. The fix is a 2.4 um nfet with half-size dummies on the summing node, driven in antiphase: 3.0 kOhm at ss_cold and 2.4 to 3.7 mV of injection at ss_cold, tt and ff_cold.

Trim DAC units against a wide reference
---------------------------------------

With the vbn reference drawn as one 30 um device and the DAC as separate 3 um units, mid code gave 6.9 uA into fold_a instead of 8 uA. The kit's narrow-width behaviour makes a 3 um device carry less than a tenth of a 30 um one at the same gate voltage, and one device with ten fingers differs again from ten separate devices by about 11%. Every vbn mirror now uses 3 um fingers (nf), the reference ten, the DAC 1 to 16 and the bus sink 40, so the ratios hold. Mid code then gives 8.10 uA and 7.41 uA (a plain ngspice operating point of the DAC at tt).

Deep n-well diode model in transient
------------------------------------

The follower's p-well to deep n-well junction was first the kit's parasitic pw2dn diode. Alone with its sink and a 2 pF bus, the follower then rejected 3,225 of 4,742 time steps and sat 12 mV lower than without the diode, and in the whole channel the steps fell to about 40 ps, so one run of the channel bench took 13 minutes. The junction became a linear capacitor, its estimated value at 1.3 V of reverse bias: 180 fF, then 240 fF for the 24 x 28 um well of the resized follower. The same channel run takes 26 s.

Second attempt: the kit's diode with its area given, ``area=672`` (square micrometres, the unit its capacitance is scaled for). Alone at 1.3 V of reverse bias its ``.op`` current is 1.3 pA and its ``.ac`` capacitance 201 fF. In ``signoff sim signoff/jalcar.toml transfer --corner tt`` (the schematic channel with the extracted core) the row time stayed 1.40 us, but the follower's gate to source drop fell by 47 mV over the row (bus swing 0.535 V for a 0.494 V held swing), and the same bench at ss_hot and the channel bench at tt had each run 18 minutes without finishing when they were stopped. The diode's own current in that run, probed through a zero-volt source, is 5.7 nA 1 us after the row's edge and 16 pA at the hold, far too little to move a follower biased at 20 uA, so the shift is numerical. The likely cause, which the third attempt supports, is in the kit's cell: its series resistance is written as 900e-12 ohm per unit of area, about 1.3e-12 ohm at this area, so the diode gets an internal node tied through about 1e12 S.

Third attempt, in a copy of the project: a diode of the project's own with the kit's junction parameters, its corner parameters ``sw_pw_dnw_cj`` and ``sw_func_pw_dnw_cj`` included, and no series resistance. The transfer bench (``signoff sim signoff/jalcar.toml transfer``, the schematic channel with the extracted core) then runs in 27 s and gives row times of 1.4038 us at tt and 1.6409 us at ss_hot against 1.4037 us and 1.6409 us with the linear 240 fF, with the bus level within 0.1 mV. The junction's nonlinearity therefore does not move these figures, and the linear capacitor stays, since a copy of the kit's parameters would not follow the kit. The kit's own cell did not run in these benches as it is written, so the item stays open in signoff/pending.

Charge on the summing node and the solver tolerances
----------------------------------------------------

Any charge error on the summing node reaches the output divided by Cf, so 1 fC is 50 mV. With ngspice's default chgtol of 10 fC the level after reset release moved by up to 13 mV between solver settings, and the trapezoidal method left up to 10 mV of numerical ripple on the hold node. The configuration now sets method=gear, reltol=1e-3 and chgtol=1e-17, and the transient benches use KLU and a 1 ns maximum step. The level after release still moves by a few millivolts with the time step, so the offset figures carry that uncertainty. Calibration and its offset read run in the same transient, so they share it.

Read operating point through the 1 TOhm path
--------------------------------------------

The noise and stability benches found the OTA output at 0.12 V in the read configuration. ngspice's default gmin of 1 pS on every junction of the summing node competes with the 1 GOhm dc path across Cf. Both benches set gmin to 1e-15, and the read configuration then sits at its reset level. That resistor's pole with Cf lay at 8 kHz, inside the noise band, and both benches now close the dc path with a noiseless 1e12 H choke instead.

Reset phase margin with the hold open
-------------------------------------

With sample low the OTA lost its 2 pF hold load, and the reset loop had 43 degrees of margin at tt (stability bench), against 78 degrees with the hold tracking. The crossover rises with the smaller load into the pole of the reset switch and the bitline. A fixed capacitor at the output would have cost settling (2.8 us with 2 pF more, in the OTA block bench). A second sample_hold cell now connects 2 pF to the OTA output whenever sample is low, through a kit delay cell so that the hold gate opens first. Both reset states then have 77 degrees at tt.

Comparator kickback and hysteresis
----------------------------------

In the comparator's block bench (outside the project) a +1 mV input was first decided the wrong way at every corner. The input devices enter triode before the latch resolves and their drain charge pulled the two floating 2 pF nodes apart by up to 4 mV. Cross-coupled half-size lvt capacitors from each input to the opposite drain cancel it. With the latch nodes driving the NAND gates directly, the load depended on the held state and gave more than 1 mV of hysteresis, so two inverters now buffer each side. Latch devices of 2/0.3 gave 1.75 mV of offset at tt over 20 seeds, and 4/0.5 gives 1.28 mV.

Logic outputs before the first event
------------------------------------

XSPICE starts every d_cosim output at zero, and the Verilator shim reports nothing before its first input event, so the operating point showed rst, sample and the trim MSB low. The cosim wrapper sends those three bits inverted and the ngspice subcircuit inverts them back, so the operating point shows the reset state (rst and sample high, code 16). Two d_cosim instances of the same library in one deck crash ngspice, so every bench holds one.

Gain at the top of the swing at ss_hot
--------------------------------------

The first OTA gave 2.58% of INL at ss_hot (linearity bench, signoff run) against 0.5%. At 1.62 V and 105 C its open-loop gain fell from 72 dB at 0.75 V to 41 dB at 1.25 V out, because the folding sources (0.27 V across them) and the lvt cascodes (0.10 V) share the 0.37 V above the output. The operating point at 1.25 V showed the cascode at an intrinsic gain of 8 and the upper impedance at 0.8 MOhm against 70 MOhm below. Three attempts were made, each measured with an open-loop gain sweep at ss_hot and ss_cold and the channel benches.

1. A wider cascode-bias diode (1.8 um to 3, 5 and 8 um) moves voltage from the sources to the cascodes, but the gain at 1.25 V stayed between 41 and 44 dB, because whichever device lost voltage left saturation.
2. Folding sources and cascodes twice as wide (278 um and 72 um) with a 4 um bias diode lower both saturation voltages. The gain at 1.25 V rose to 52 dB and INL fell to 0.63%, but the noise at ff_cold and 105 C rose from 1.00 to 1.11 mV, because the wider sources run at a higher gm/Id. This design is kept.
3. (a) A 1.5 times larger tail and pair with 3 pF holds gave 0.70% INL and 1.015 mV of noise at 261 uW. (b) Sources and cascodes twice as long gave 0.53% INL but 37 degrees of reset phase margin at ff_cold, because the folding nodes carry far more capacitance. Neither is kept.

4. For the noise row alone, a 1.75 times larger tail and pair with 3.3 pF holds gave 1.049 mV at ff_cold and 105 C (0.75% INL, 1.82 us at ss_hot, 284 uW). Not kept.

A per-device split of the kept design's noise at ff_cold and 105 C (ngspice noise1 densities, integrated from 1 kHz to 1 GHz, a .noise estimate) gives the input pair 32%, the folding sources 23%, the OTA's mirror sinks 19% (13% of it flicker, from their 3 um length), the trim DAC's sinks 11% and the tail reference 6% of the noise power. The load capacitance alone therefore cannot close the row. Longer mirror sinks and DAC sinks at a lower gm/Id are the next steps, both against the reset phase margin.

The INL and noise rows stayed open with the figures of the kept design until the OTA was reworked along the remaining routes. The pair went to 48/0.5 with four fingers, since the trim nulls its offset and a smaller gate takes capacitance off the summing node; input cascodes hold its drains; the output's nfet cascode is gain-boosted; the folding sources are 218/1.75 and the mirror sinks 1.5/4; and the trim DAC became 31 separate 0.5/13 units of 0.25 uA on a gate bias of their own, which lowers both their gm/Id and the current taken from the folding sources. In the last whole run (``signoff run signoff/jalcar.toml``, extracted ota, trim_dac and feedback in the schematic channel) INL is 0.068% at worst (ff_cold) and the noise 0.836 mV at ff_cold and 105 C (a .noise estimate), with 216 to 217 uW, reset margins of 63 degrees or more and a row time of 1.64 us or less.

Tail current and the supply at ss_cold
--------------------------------------

The startup bench with the 100 us ramp gave 3.2 us (first OTA) and 2.5 us (wider OTA) at ss_cold against 2 us, so the tail current still moved by more than 1% after supply valid. The tail reference shared one pfet branch with the nfet cascode-bias stack, which sits at 1.42 V at ss_cold and left that pfet 0.2 V, in triode, so the tail followed the supply. The tail reference now has its own 5 uA pfet branch, and a replica diode sits under the cascode-bias stack. The tail settles before supply valid on the slow ramp at every corner, and 0.65 us after it on the fast ramp at tt. That branch and its diode were later removed, when the tail came to mirror vbn directly (Tail bias noise at the extreme trim codes, below).

Comparator kickback against the follower's gate
-----------------------------------------------

With the search in reset and the 80 um2 follower, the calibration bench at ss_cold ended 5.3 mV below vref. A trace of the five trials showed code 14 decided as above ref_hold while the hold sat 3.05 mV below it. The comparator's common-mode kickback lands on both hold capacitors, but the hold also carries the follower's gate, so the same charge moves it less than ref_hold. Moving the follower to ref_hold in a scratch copy turned the error round (code 17 kept at +3.2 mV). bus_buffer now carries a second 80/1 gate on ref_hold with drain, source and body on the bus, and the same trace at ss_cold ends at code 15, 1.0 mV below ref_hold, with an offset of -1.1 mV.

Held level drift at 105 C
-------------------------

The transfer bench at ss_hot gave a drift of 0.49 mV/us on the held level (schematic). Runs of the same deck with the junction areas and perimeters of one group at a time set to zero gave 0.016 mV/us without the reset nfet and its dummy, 0.38 mV/us without the bench pixel's access switch, and 0.55 mV/us without the reset pfet and its dummy. The summing node's n+ junctions to the substrate leak about 10 pA at 105 C (the kit's lvt nfet has js of 2.75e-3 A/m2 and jsws of 6e-10 A/m at 25 C), and the reset nfet's drain and both sides of its dummy carried 1.39 um2 and 11.3 um of it. Perimeter and area each give about half. Sharing the inn diffusion between the switch and its dummy, as the drawn feedback block does, cut it to 0.35 mV/us in a schematic run with the shared strip's areas.

The fix is the drawn one: the reset nfet and its dummy sit in a p-well of their own over deep n-well, tied to vref, so the summing node's junctions see no bias. In the transfer bench at ss_hot the drift fell from 0.79 mV/us with the body on vss (row time on the bus 2.25 us, over the 2 us row) to 0.16 mV/us with the body on vref (schematic feedback, 2 pF holds). In the last whole run with the extracted core it is 0.18 mV/us at ss_hot and 0.05 to 0.08 mV/us at the other corners.

Reset phase margin with the extracted OTA
-----------------------------------------

With the drawn OTA extracted into the channel, the stability bench gave 59.4 degrees of reset margin at ff_cold against 60, with 2 pF holds. The drawn output node carries more capacitance than the schematic estimate and the reset loop's second pole came down. Both hold capacitors went to 2.4 pF (MIM 34.5 um square), which gave 63.1 degrees. It costs row time: 1.38 to 1.64 us on the bus at ss_hot (transfer bench).

Release charge and the kit's driver cells
-----------------------------------------

The reset switch's charge depends on the rst edge, which a kit buf_2 drives. With that cell simulated from its extracted layout instead of its schematic, the reset_switch bench moved by about 0.9 mV at ff_cold. The kit cells in the channel (buf_2, buf_4, dlygate4sd3_1, inv_2) are therefore simulated from their layout with wire capacitance, as [[cell]] entries of signoff/jalcar.toml. The same bench also gave wrong release charges with ngspice's default chgtol, so signoff/core.toml sets the same solver options as the channel configuration.

Deep n-well drawing rules
-------------------------

The first drawing of the feedback block's own p-well failed Magic's dnwell.5 rule (``signoff run signoff/core.toml --only drc,lvs,pex``): the inverter's pfet in the n-well ring straddled the deep n-well's edge, and p+ diffusion may not. The deep n-well now reaches down past the pfet, with the n-well still 0.4 um beyond it. The met1 flap over the reset gate, first drawn down to 1.42 um, came 0.06 um from the out via's met1 (met1.2, 0.14 um); it now starts at 1.5 um.

Release charge after the deep n-well redraw
-------------------------------------------

The first drawing of the feedback block with its own p-well extracted to 32.9 aF from rst to inn and 45.7 aF from rst_b, because the re-centred dummy (1.03/0.22) changed the wiring round the inn column. The reset_switch bench (``signoff sim signoff/core.toml reset_switch``, extracted feedback) gave -1.29 mV at ss_cold, outside the +/-1.2 mV budget, and +0.72 mV at ff_cold. The dummy's size moves the centre and the spread together: 0.005 um less width moved ss_cold by +0.28 and ff_cold by +0.66 mV, 0.005 um less length by +0.60 and +1.78 mV, so it cannot centre the charge on its own. Wiring coupling adds nearly the same charge at every corner. A met1 flap over the switch gate's upper end, with that gate's poly running 0.25 um past the diffusion, and the inn strap 0.3 um higher give 47.2 aF on rst and 44.5 aF on rst_b. The release charge is then -1.06 mV at ss_cold, -0.58 mV at tt, -0.36 mV at ss_hot and +1.11 mV at ff_cold, all four from the same bench on the extracted block.

Start-up bench and the extracted OTA
------------------------------------

The first whole run with the extracted OTA gave no start-up figure: the bench saved the current of the OTA's tail by its schematic instance name, and the extracted OTA numbers its devices. The bench now feeds the channel through a 0 V source and times the channel's whole supply current to 1% of its final value, which holds the OTA's branches and the trim DAC and bus follower mirrored from them: 0.51 us at ss_cold on the 1 us ramp in the last whole run, and before supply valid on the 100 us ramp at every corner. The noise bench's groups had the same cause: the extracted OTA's devices all fell into the ota_bias group, and they now form one group, ota.

Feedback capacitance read through the reference source
------------------------------------------------------

The model bench's first reading of Cf gave 21.9 fF at tt against the 19.4 fF MIM and 0.5 fF of drawn wiring (``signoff sim signoff/jalcar.toml model --corner tt``, extracted core). The deck drove vref through the 1 kOhm of the other benches, so the summing node's coupling onto the OTA's other gate came back amplified by gm and read as 2 fF more feedback, and the output load read 0.22 pF low. The model bench now holds vref with a plain source, and reads 19.94 fF and 2.63 pF. The model's row time then lies within 4.0% of the transistor deck at every corner.

Noise spectrum of a single frequency
------------------------------------

The model bench's noise deck ran ``.noise`` at one frequency and indexed ``inoise_spectrum[0]``, which ngspice refuses on a one-point result ("indexing a scalar"). The deck reads the vector itself.

Start-up under mismatch samples
-------------------------------

``signoff sim signoff/jalcar.toml calibration startup --corner tt --samples 20`` failed every startup sample with "Undefined parameter [ramp]": the startup row sweeps its ramp through ``at``, which the sampled runs do not carry. The startup bench has no sample row, so the records target runs it once without samples.

Flow timing from the ideal clock
--------------------------------

The first cut of the flow's timing script (flow/report.tcl) read the SDC without ``::clock_tree_built``, so the port budgets counted from the ideal clock and the setup slack at the slow Liberty read 39.127 ns, 0.6 ns high (``sh flow/run_flow.sh``). The script now sets the flag and reads the SPEF before and after the SDC, which gives 38.521 ns. The flow itself repairs timing after the tree from the same SDC (SKIP_CTS_REPAIR_TIMING and flow/post_cts.tcl), because ORFS unsets SDC_FILE by that stage.

Noise at the extreme trim codes
-------------------------------

The noise bench ran the read configuration at trim code 16 only, where the trim DAC's shared gate bias reaches fold_a and fold_b almost equally. Run at codes 1, 16 and 30 with a noiseless 1e12 H choke across Cf in place of the 1 GOhm path, whose pole with Cf lay at 8 kHz inside the band, it gave 1.254, 0.854 and 1.082 mV at ff_cold and 105 C (noise bench, extracted core). The DAC's gate-bias noise reaches the output in proportion to the difference of the two sides' unit counts, 2c - 31 units at code c.

The first filter fed the unit gates through 9.7 MOhm of the kit's xhigh poly (sky130_fd_pr__res_xhigh_po) onto 1.75 pF of MIM and the units' gates, with an lvt bypass across it on bias_fast. The kit's xhigh body is a voltage-dependent resistor, which ngspice gives neither thermal noise nor a temperature coefficient, so the noise group of the filter read 0.005 mV (contact heads only). With the body replaced by a plain 9.7 MOhm resistor in a schematic copy, the filter alone gave 0.305 mV at the output and code 1 read 0.986 mV, against about 0.99 mV with no filter: the resistor's kT/C on 3.1 pF, nearly all inside the band with a pole near 5 kHz, put back what the filter removed. The filter now uses 2.4 MOhm of high_po poly, which ngspice models with noise, onto about 11.7 pF of lvt gate capacitance with a MIM over it, pole 4.6 to 6.9 kHz over the corners. To charge that within the bias wait the diode branch runs at 8 uA in 32 units and the bypass has two 3 um fingers; with the first 2/0.15 bypass the bypass bench settled in 2.34 us at ss_cold (schematic). The filter's own noise is 0.10 mV at code 1 at ff_cold and 105 C, and a row holds it above zero so that a noiseless resistor model cannot return unseen.

Drawing the new DAC first gave an LVS short from tail0 to tail2 (the taller reference stack pushed the bit slices into the last unit row's track channel), an open pfet-mirror finger whose gate column stopped short of its drain, and KLayout nsdm.1 errors between the separate implants of the gate capacitors (``signoff run signoff/core.toml``). The slices now start above those tracks, the column runs to the top drain and one implant covers the capacitor column. A 5/30 lvt gate capacitor gave "could not find a valid modelname", since lvt comes in fixed bins; 7/8 fits one.

Noise at code 16 and the hold
-----------------------------

With the DAC filtered, code 16 still read 0.854 mV at ff_cold and 105 C against the 0.85 mV that a correlated double sampling read allows. The holds went from 2.4 to 3.35 pF and the tail, input pair and folding sources 1.4 times wider at the same lengths, which keeps the row time and lowers the OTA's noise (code 16 0.746 mV, extracted). On schematics, 1.25 times gave 0.794 mV and 1.4 times with the 5 uA tail reference 0.768 mV, because the wider tail mirrored its reference's noise by a larger ratio. Widening the fingers first failed Magic's latch-up rules (14 LU.3 errors on the 34.5 um source row, 6 LU.2 on the quad and tail rows, tapped on one side); the sources are now two rows with a tap rung between them, and a tap rung runs between the quad's rows.

Tail bias noise at the extreme trim codes
-----------------------------------------

With the filter and the larger holds, code 1 still read 0.925 mV at ff_cold and 105 C against 0.745 mV at code 16 (noise bench, extracted). A schematic split put the excess in the tail's bias chain (iref, xref, xbp, xpref, the tail reference's pfet and diode, then the tail at a ratio of 6.2): 0.354 mV from the tail reference alone at code 1, 0.144 at code 16, 0.062 at code 30. The tail current's noise reaches the output by two paths. The trim DAC's unequal currents make the loop unbalance the pair's currents by up to 7 uA of 62 uA, so that share of the tail noise turns differential, with a sign that flips between codes 1 and 30. The tail node's voltage noise also couples through the inn device's gate onto the high-impedance summing node, whose charge the loop returns through Cf, with a sign that does not depend on the code. At code 30 the two cancel and at code 1 they add. 100 fF added from the tail to inn raised the tail reference's share at code 1 from 0.354 to 0.453 mV, and the same on inp changed nothing.

Three changes were tried on schematics at ff_cold and 105 C. An RC filter on the tail gate raised code 1 to 1.111 mV with 200 kOhm and 1.208 mV with 2 MOhm, because the resistor's kT/C on the 1.3 pF gate lies in the band. A mirror ratio of 2 with a 31 uA reference gave 0.878 mV, because the 5 uA branch's devices are multiplied whatever the ratio. The reference and tail at 4 um gave 0.899 mV. The kept fix removes the chain: the tail mirrors vbn directly at 186/4, so only xref and the tail itself remain. Code 1 reads 0.790 mV (extracted), the power falls by about 18 uW, and the tail keeps 0.156 V at ss_cold against 0.15 V. An 8 um tail gave 0.781 mV but loaded vbn with four times the gate and took 1.25 us to start at ss_cold.

Calibration rows behind the longer wait
---------------------------------------

With the bias wait at 20 clocks, cal_done rises 2 us later, and the calibration bench's first release (at 7.1 us) fell inside the search: released_decisions read 1 and offset_mv -44 mV at tt. The bench's release, hold and dark row now come 2 us later.

Hold droop from the comparator's floating tail
----------------------------------------------

With the transfer bench keeping the hold through the converter's 1.5 us window, the full-scale held level at fast process, 1.98 V and 105 C rose by 0.37 mV over the window with 2.4 pF holds (0.27 mV with 3.35 pF) against 0.25 mV, while a dark level did not move. A 0 V sense source in a copy of the channel put 0.52 nA into the hold from the comparator's input (``signoff sim signoff/jalcar.toml transfer --corner ff_cold --at temp=105``). With its clock low the comparator's tail floated and crept up after each decision, so the gate on the 1.25 V hold kept moving charge; the comparator_park bench read 1.6 nA on the inp gate (0.67 mV/us on 2.4 pF) at every corner at 105 C. The tail is now pulled to vdd while the clock is low, as the pair's drains already were, so the pair has no channel between decisions and each hold returns to its value. The parking bench reads no current on either input, and the droop over the window is -0.02 mV at fast process, 1.98 V and 105 C.

Comparator offset
-----------------

The calibrated offset spread only from 1.72 to 1.81 mV sigma untrimmed to 1.40 to 1.72 mV trimmed, because the search ends where the comparator reads zero. The comparator_offset bench (a bisection of the input difference over three clocked decisions a step) gave the old cell 1.71 mV sigma at tt over 20 samples. A regression on each device's threshold draw split it into the pair (1.21 mV), the latch nfets (0.57 mV) and the drain precharge pfets (0.52 mV), which clamp the drains after the pair's channel charge lifts them above vdd. The pair is now 32/6 in four fingers, the latch nfets 8/0.5 and the drain precharge pfets 4/0.5, and the tail switch runs from a clock delayed by two inverters so that it turns on only after the park and precharge devices are off. The bench gives 0.63 to 0.68 mV sigma at the four corners (20 samples each).

With the larger pair three more faults appeared in the comparator bench. The half-size kickback-cancelling capacitors lost dec while the clock was low (dec_held_margin -1.02 at ss_cold), because the losing latch node shared charge with a drain whose capacitor had a large channel; they are removed. Both latch nodes dipped below the sense inverters' threshold together before parting, which glitched dec and timed the up-decision on the glitch (4.9 against 7.1 ns at ss_hot); the first sense inverters are now skewed to trip lower. The bench's flip current had assumed 2 pF holds and gave -0.72 mV instead of -1 mV in the second trial; it now tracks each level and releases it before the edge.

The calibrated offset's sigma (offset_sigma row, 1.0 mV) is still missed: 1.47 mV at tt over 20 samples in the comparator's own run. The level in reset after calibration spreads by 0.67 mV, but the release step after calibration, which lies outside the loop, spreads by 1.11 mV on its own. This is one attempt; the row stays in signoff/pending. The larger pair also moves the calibrated level by about +1.2 mV: at the decision, 1.5 ns after the clock edge, hold minus ref_hold moves by -0.85 to -1.3 mV for a common-mode drop of 80 to 107 mV, so the two nodes' fast-edge capacitance differs by about 1.15% outside the comparator. A 76/1 balance gate in the bus buffer in place of 80/1 moved it from -1.2 to -0.8 mV at tt in a scratch copy; it is not changed.

Trim DAC contacts and inverter strap
------------------------------------

The second contact column on the steering switches' fold_a and fold_b diffusions was first drawn 0.34 um from the first, which keeps the licon spacing but puts the mcons 0.17 um apart, under the 0.19 um mcon spacing (ct.2 in KLayout and mcon.2 in Magic, ``signoff run signoff/core.toml --only drc,lvs``). The columns are now 0.36 um apart, and the outer diffusion ends are 1.04 um long to keep the licons' enclosure. In the same run the inverters' p-tap strap ended 0.3 um under the top side of the switch column's p-tap ring, which left a sliver of n implant between the two taps' p implants (nsdm.2 and psdm.1). The strap now ends 0.7 um under that side, and it is not joined to the ring, so that it stays the inverters' own tap.

OTA matching, double cuts and folding-node wiring
-------------------------------------------------

Drawn as ABBA with two fingers a side in the quad's lower strip, the mirror sinks' four 4 um gates and their two 4 um dummies made that strip 70.6 um long, against 60.9 um for the longest strip before, and every ring of the OTA takes the width of its longest strip. The sinks now sit beside the last xbt pairs in the vbn mirror ring, which had room, with short sinka and sinkb trunks up to the cascode mirror.

A second via1 beside the stub end did not fit at the boost pair's gates, whose source and drain stubs stood 0.75 um away, nor at out above the pfet cascodes, between vg_cpb gate stubs 0.625 um away. The boost pair's sources and drains are now 0.6 um long, and out is the lowest track of its channel, where its second via1 sits on the stub just below the track.

With the vdd shield trunks beside the folding trunks and the channels in their old order, fold_a extracted to 80.76 fF of wiring and fold_b to 74.79 fF (``signoff extract signoff/core.toml ota``, extracted layout). In each channel above the input cascodes the fold_b track lay nearer the devices, so every fold_a stub there was two track pitches longer, and fold_a ran beside the vbp track between the source rows. fold_a now takes the nearer track above the pfet cascodes and between the source rows, and the two read 77.89 and 77.71 fF in the same extraction.

Release charge with the reset switch contacted along its width
--------------------------------------------------------------

With wire resistance extracted (``parasitics = "rc"``), the feedback block drawn with three contacts on the switch's inn side gave 171 Ohm from the inn pin to the switch's drain against 64 Ohm on the out side, and a release charge of -1.25 to -0.43 mV with -1.57 mV at ff_cold. The redraw contacts both sides of the switch along the whole 2.4 um with seven licons each, and gives the dummy a diffusion of its own with both inn columns at the switch's distance from the gate. The figures below are from ``signoff sim signoff/core.toml reset_switch --corner C --samples 0`` at tt, ss_cold, ss_hot and ff_cold, on the extracted block with wire resistance. Couplings are Magic's, summed over the pieces of each net.

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - Drawing (dummy w/l, rst poly past the switch diffusion)
     - rst, rst_b to inn
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - 1.03/0.22, 0.13 um
     - 42.2, 58.5 aF
     - -2.17 mV
     - -2.14 mV
     - -1.54 mV
     - -1.38 mV
   * - 1.03/0.22, 0.83 um
     - 58.0, 55.3 aF
     - -0.47 mV
     - -0.83 mV
     - -0.24 mV
     - +0.82 mV
   * - 1.04/0.22, 1.3 um
     - 67.5, 53.8 aF
     - -0.38 mV
     - -0.62 mV
     - -0.12 mV
     - +0.83 mV
   * - 1.03/0.225, 1.45 um
     - 70.5, 53.6 aF
     - -0.32 mV
     - -0.42 mV
     - +0.02 mV
     - +0.75 mV
   * - 1.03/0.225, 1.35 um (kept)
     - 68.5, 53.8 aF
     - -0.52 mV
     - -0.58 mV
     - -0.13 mV
     - +0.49 mV

The first redraw failed because the dummy's two contacted sides and their met1 risers gave rst_b 15 aF more coupling onto inn than rst, and each attofarad of net coupling moves the output by about 0.09 mV. The dummy's size cannot take that back on its own, because it moves ff_cold two to three times as much as ss_cold (Release charge after the deep n-well redraw), while the coupling moves every corner nearly alike. The kept drawing runs the switch's poly 1.35 um past its diffusion beside the inn column's li and met1, at the gate's distances, so that rst carries about 15 aF more than rst_b, and the dummy is 5 nm longer. The on-resistance is 0.44 to 1.76 kOhm (ss_hot). The table's figures are from the reset_switch bench on the leaves alone; with the core's straps added to that bench as capacitors, the kept drawing reads -0.595 to +0.258 mV (``signoff run signoff/core.toml``). A staged release or a slower rst edge was not needed, because every case of the robustness run holds (doc/crossings.rst, Release charge under a common process shift).

Two ways of moving the lengths failed in that run. A drawn 0.145 um switch has no bin in the kit's lvt model ("could not find a valid modelname"), and the kit's poly CD parameter sw_polycd moves only lint and leaves dlc, so it shifts the current but not the channel charge. The run gives both devices a renamed copy of the kit's lvt subcircuit with BSIM4 xl set to the shift, which moves both lengths. At ff_cold, +5 nm through xl gave +0.707 mV against +0.681 mV with the drawn lengths 0.155 and 0.23 um.

Wire resistance on the whole core
---------------------------------

The assembled core was first extracted with wire resistance, so that the release charge's contact resistance would be in every channel bench. Magic's extraction gave 32,000 resistors, and the transfer bench at tt took 8 min 53 s against 53 s with capacitance only (``signoff sim signoff/jalcar.toml transfer --corner tt --samples 0``), which the CI time cannot carry over 20 mismatch samples at four corners. The core cell is now extracted with capacitance only. The feedback leaf keeps its own extraction with wire resistance in both configurations, where the benches that open the loop use it: the reset_switch bench, whose release charge is the row, and the loop-gain and model benches. At tt, with the leaves as then drawn, the rc run read a row time of 1.456 us and droop of -0.017 mV against 1.449 us and -0.014 mV with capacitance only.

Tail fault against the assembled core
-------------------------------------

The planted fault that halves the OTA's tail first narrowed the tail's fingers. That made the strip lower, so every ring above it moved and the OTA's outline changed. In the patched copy the core's straps, drawn at fixed places, no longer met the OTA's trunks: LVS of the core lost vdd, inn, fold_a, fold_b and vbn, the transfer bench found a singular node in the core, and the faults check reported an error instead of a failed row. The patch now puts the gates of half the tail fingers on vss, which keeps the drawing's outline, and the row transfer fails as meant (2.65 us at tt, ``signoff sim signoff/jalcar.toml transfer --corner tt --samples 0`` in a patched copy).

CI time with the core cell
--------------------------

The first clean-clone CI with the core cell took 161 CPU-minutes against 150, most of it in the calibration bench's 84 sampled runs at a 1 ns step limit. At 2 ns the printed offsets moved by 0.01 to 0.03 mV at tt, ss_hot and ff_cold (``signoff sim signoff/jalcar.toml calibration --corner C --samples 0``) and a run took about two thirds of the time, so the bench now runs at 2 ns and CI took 132 CPU-minutes.

Reset phase margin by double injection
--------------------------------------

The stability bench first broke the loop at the OTA's inverting gate with one series voltage source and took -v(bitline)/v(ota_inn) as the loop gain, at trim code 16 alone. That ratio is the loop gain only where the impedance into the gate side is far above that of the driving side. The 67.2/0.5 lvt input pair's gate is not small against the bitline behind the closed reset switch, so the bench overstated the reset margin by 2.6 degrees at tt and 7.4 at ss_cold, and the read margin by about 13 degrees. The bench now forms the loop gain from a voltage and a current injection at the same break (Tian, Visvanathan, Hantgan and Kundert, "Striving for small-signal stability", IEEE Circuits and Devices Magazine, January 2001) and takes the lowest margin over trim codes 0, 16 and 31. On the channel as it was, the reset margin was then 65.4 degrees at tt, 50.9 at ss_cold (code 31, keeper), 71.7 at ss_hot and 61.2 at ff_cold (``signoff sim signoff/jalcar.toml stability --corner C``).

The hold is the OTA's compensation capacitor, and it is reached through the sampling gate. At ss_cold the gate's on-resistance of several kOhm turned the load resistive from about 13 MHz, the loop gain stayed near 2 up to 30 MHz, and the crossover rose to 45 to 47 MHz. There the OTA's transconductance, with its output shorted, lags by 47 to 69 degrees, from the poles of fold_a (near 55 MHz) and of the mirror node (near 50 MHz). At tt and ff_cold the gate is about 1 kOhm or less, and the margin is what those poles leave at a crossover of 20 to 28 MHz.

Four routes were tried first, each in hand runs of the bench's double injection on the extracted leaves with the schematic holds, the lowest over codes 0, 16 and 31 and both reset states:

1. The reset switch shorted raised the margin at ss_cold by 4 degrees only.
2. Mirror sinks of 0.75/2 instead of 0.75/4 raised the mirror pole, but the ss_cold crossover rose with it to 55 MHz and the margin fell to 48.4 degrees.
3. Folding sources 25% wider, for more current in the cascodes, gave 54.9 degrees at ss_cold, 69.4 at tt and 66.6 at ff_cold, and at ss_hot the transconductance fell to 373 uS at 10 MHz because a device left saturation.
4. The gate alone twice as wide gave 68.3 degrees at ss_cold but 58.1 at tt, 62.6 at ss_hot and 57.0 at ff_cold. The gate's resistance is the loop's lead zero, too large at ss_cold and too small at the other corners.

The kept fix gives the zero a resistance that moves little over the corners. The gate is three times as wide (nfet 6/0.15, pfet 12/0.35, dummies and driver scaled with it), and a res_high_po_1p41 of 1 um length, 0.43 kOhm at ff_cold to 0.59 kOhm at ss_hot, sits on each side of it. A single res_high_po_0p69 of about 1 kOhm in front of the gate gave the same margins, but the pedestal at 0.7 V rose from 0.05 mV to 0.39 mV at tt and 0.67 mV at ff_cold (sample_switch bench), because the half-size dummies assume that the gate's charge splits evenly between its two sides. With half the resistance on each side it is 0.01 to 0.04 mV. At 1.4 V the pfet leaves +1.0 to +1.3 mV in either placement, against 0.05 mV without resistors. The reset margin is 68.1 degrees at ss_cold and 70.7 to 71.3 degrees at the other corners, the read margin 85.2 to 87.1 degrees (``signoff sim signoff/jalcar.toml stability --corner C``).

In the whole run with the kept fix (``signoff run signoff/jalcar.toml``, the schematic channel with the extracted core) every other row still holds. The row time is 1.69 us at ss_hot against 1.67 us before, the INL 0.085% at ff_cold against 0.025%, because the pedestal now grows towards the top of the swing, and the follower's spread 0.62 mV against 0.54 mV. The release charge in ``signoff run signoff/core.toml`` moved to -0.71 to +0.03 mV from -0.60 to +0.26 mV, since the keeper's gate loads the output, and ``make release-robustness`` stays within -0.84 to +0.25 mV.

The operating point of the read configuration, where only the choke closes the dc loop and the open holds float, failed in two of these runs and fell back to a transient one, in which the choke carries no current, so the output railed. The bench now starts from the reset level with a 1e15 Ohm shunt on every node.
