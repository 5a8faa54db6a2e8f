Design review
=============

The plan was reviewed before design work against the requirements, the block plan and the locked limits, and the findings below were fixed in the plan. A second set of cases came later from a reading of the plan and the specification. Every case is listed with the run that covers it now. Figures are from schematic runs of the channel (``signoff sim signoff/jalcar.toml BENCH --corner CORNER`` or the whole ``signoff run``); block benches outside the project are named as such.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A pfet_01v8 comparator pair has almost no overdrive at 0.75 V inputs at ss_cold, so every trial reads a stale decision.
     - blocks the design
     - nfet_01v8_lvt StrongARM pair of 49 um2 a device, outputs precharged high into a NAND latch.
     - comparator bench (make review): 1 mV decided in 8.3 ns rising and 8.5 ns falling at ss_cold, 5.3 to 6.8 ns at the other corners, dec held through clock low at 98.8% of the supply or better. calibration_time and offset rows.
   * - 2
     - The search nulls the level with every word line low, but a dark row adds the access switch's charge.
     - misses the offset row
     - offset_mv is read after a reset and release with the word line low, and the word-line step is printed beside it as dark_step_mv.
     - calibration bench, offset_mv and dark_step_mv at every corner.
   * - 3
     - Comparator kickback moves the floating hold capacitor while a driven vref does not.
     - misses the offset row
     - ref_hold samples vref through a second sample_hold, so kickback and pedestal are common mode. The comparator also cancels its own kickback.
     - calibration bench, kickback_mv (hold minus ref_hold across the first comparator clock): -1.14 mV at ff_cold, 0.07 to 0.20 mV at the other corners, -1.14 to 0.20 mV over the tt mismatch samples. The ff_cold figure is over the 1 mV budget and is listed in signoff/pending.
   * - 4
     - The noise budget took gamma of 2/3, so noise at 105 C on low MIM reaches 1.4 to 1.9 mV.
     - misses the noise row
     - 2 pF hold capacitor, 0.5 um and longer mirror and DAC sinks, noise budgeted at ff and 105 C.
     - noise row at every corner: 0.64 to 1.11 mV, over 1 mV at ff_cold and listed in signoff/pending. The bench prints the noise of each device group (noise_input_pair_mv and the like): at ff_cold the input pair gives 0.62 mV, the folding sources 0.52 mV, the mirror sinks 0.48 mV and the trim DAC 0.39 mV.
   * - 5
     - A regular-threshold reset gate is nearly off at ss_cold, and a wide one injects beyond the trim range.
     - misses stability_reset or the offset row
     - lvt reset gate of 2.4 um with half-size dummies.
     - reset_switch bench (make review): 3.0 kOhm at ss_cold, 0.35 to 2.1 kOhm elsewhere, 1.4 to 3.7 mV of injection at every corner. stability_reset, offset_untrimmed_mv.
   * - 6
     - The pair and tail leave less than 0.15 V across the tail at ss_cold, and the bus sink shares vbn.
     - margin at risk
     - Pair near gm/Id of 20 (48/1 at 21 uA), tail and bus sink for a saturation voltage of 0.1 V or less.
     - transfer and linearity benches print tail_drain_v and sink_drain_v: 0.168 V and 0.186 V at ss_cold, the lowest of the four corners.
   * - 7
     - A fixed 0 to 10 fC sweep never reaches the top of the swing on high MIM and overdrives the OTA on low MIM.
     - row not tested as specified
     - The transfer and linearity benches measure the gain and rescale their charge to a 0.5 V swing at each corner, and print swing_v.
     - transfer and linearity benches, swing_v from 0.496 to 0.503 V at every corner. The full-well case on low MIM at 1.62 V has not been run yet and is listed in signoff/pending.
   * - 8
     - Circuit faults planted in schematics stop failing once the block is drawn.
     - planted faults stop failing
     - The follower body fault sits in the bus buffer, which stays schematic.
     - signoff faults check, follower_body_to_vss must fail function_typical.
   * - 9
     - A NAND latch behind outputs that rest low forces dec high in every reset.
     - margin at risk
     - The nfet StrongARM precharges its outputs high, which the NAND latch holds.
     - comparator bench, dec_held_margin.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The OTA's noise on the bitline at reset release is frozen as charge and moves the held level by Cb/Cf times it, once in every trial, and the final code keeps it until the next power-up. Transient runs are noiseless, so the offset row cannot see it.
     - misses the offset row
     - Not fixed yet. The reset_noise bench (make review) gives 125 uV rms on the bitline at tt, that is 4.2 mV rms on the held level (a .noise estimate), 3.6 to 4.8 mV rms over the corners, 12 mV at 3 sigma from this alone. Averaging repeated final decisions in the logic, and a seeded charge injected at each release in the calibration bench, are still to be built.
     - reset_noise bench (frozen_offset_mv), listed in signoff/pending.
   * - 2
     - After calibration rst and sample are independent. With the hold open the OTA loses its 2 pF load, and the reset loop's crossover rises into the pole of the reset switch and the bitline.
     - misses stability_reset
     - A second sample_hold connects 2 pF to the OTA output whenever sample is low, through a kit delay cell that opens the hold gate first. At tt the margin went from 43 to 77 degrees, and in the last whole run the lower of the two states is 68 degrees at ff_cold. The keeper connects with the level of its last connection, so the OTA output is pulled by up to 0.7 V when a hold starts (channel bench at tt). The hold gate is open by then and the next reset restores the output.
     - stability bench, pm_reset_deg is the lower of pm_reset_tracking_deg and pm_reset_holding_deg.
