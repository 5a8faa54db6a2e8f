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

The follower's p-well to deep n-well junction was first the kit's parasitic pw2dn diode. Alone with its sink and a 2 pF bus, the follower then rejected 3,225 of 4,742 time steps and sat 12 mV lower than without the diode, and in the whole channel the steps fell to about 40 ps, so one run of the channel bench took 13 minutes. The junction is now a linear 180 fF capacitor, its estimated value at 1.3 V of reverse bias, and the same channel run takes 26 s.

Charge on the summing node and the solver tolerances
----------------------------------------------------

Any charge error on the summing node reaches the output divided by Cf, so 1 fC is 50 mV. With ngspice's default chgtol of 10 fC the level after reset release moved by up to 13 mV between solver settings, and the trapezoidal method left up to 10 mV of numerical ripple on the hold node. The configuration now sets method=gear, reltol=1e-3 and chgtol=1e-17, and the transient benches use KLU and a 1 ns maximum step. The level after release still moves by a few millivolts with the time step, so the offset figures carry that uncertainty. Calibration and its offset read run in the same transient, so they share it.

Read operating point through the 1 TOhm path
--------------------------------------------

The noise and stability benches found the OTA output at 0.12 V in the read configuration. ngspice's default gmin of 1 pS on every junction of the summing node competes with the 1 TOhm dc path across Cf. Both benches set gmin to 1e-15, and the read configuration then sits at its reset level.

Reset phase margin with the hold open
-------------------------------------

With sample low the OTA lost its 2 pF hold load, and the reset loop had 43 degrees of margin at tt (stability bench), against 78 degrees with the hold tracking. The crossover rises with the smaller load into the pole of the reset switch and the bitline. A fixed capacitor at the output would have cost settling (2.8 us with 2 pF more, in the OTA block bench). A second sample_hold cell now connects 2 pF to the OTA output whenever sample is low, through a kit delay cell so that the hold gate opens first. Both reset states then have 77 degrees at tt.

Comparator kickback and hysteresis
----------------------------------

In the comparator's block bench (outside the project) a +1 mV input was first decided the wrong way at every corner. The input devices enter triode before the latch resolves and their drain charge pulled the two floating 2 pF nodes apart by up to 4 mV. Cross-coupled half-size lvt capacitors from each input to the opposite drain cancel it. With the latch nodes driving the NAND gates directly, the load depended on the held state and gave more than 1 mV of hysteresis, so two inverters now buffer each side. Latch devices of 2/0.3 gave 1.75 mV of offset at tt over 20 seeds, and 4/0.5 gives 1.28 mV.

Logic outputs before the first event
------------------------------------

XSPICE starts every d_cosim output at zero, and the Verilator shim reports nothing before its first input event, so the operating point showed rst, sample and the trim MSB low. The cosim wrapper sends those three bits inverted and the ngspice subcircuit inverts them back, so the operating point shows the reset state (rst and sample high, code 16). Two d_cosim instances of the same library in one deck crash ngspice, so every bench holds one.
