Design review
=============

The plan was reviewed before design work against the requirements, the block plan and the locked limits, and the findings below were fixed in the plan. A second set of cases came later from a reading of the plan and the specification, and a third from the review of the whole channel at typical. Every case is listed with the run that covers it now. Figures are from runs of the channel (``signoff sim signoff/jalcar.toml BENCH --corner CORNER``, ``make review`` or the whole ``signoff run``) with the drawn ota, trim_dac and feedback leaves extracted and the rest schematic, unless a row says otherwise; block benches outside the project are named as such.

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
     - calibration bench, kickback_mv (hold minus ref_hold across the first comparator clock): 0.22 to 0.43 mV at the four corners and -0.23 to 0.78 mV over the 20 mismatch samples of each, inside the 1 mV budget since the follower's gate is balanced on ref_hold (third review, 16).
   * - 4
     - The noise budget took gamma of 2/3, so noise at 105 C on low MIM reaches 1.4 to 1.9 mV.
     - misses the noise row
     - 2 pF hold capacitor, 0.5 um and longer mirror and DAC sinks, noise budgeted at ff and 105 C.
     - noise row at every corner: 0.62 to 0.84 mV (a .noise estimate), met. The bench prints the noise of each device group; with the OTA extracted its devices form one group: at ff_cold the OTA gives 0.79 mV, the trim DAC 0.19 mV and the bench's own sources 0.20 mV.
   * - 5
     - A regular-threshold reset gate is nearly off at ss_cold, and a wide one injects beyond the trim range.
     - misses stability_reset or the offset row
     - one lvt nfet reset gate of 2.4/0.15 with a 1.03/0.22 dummy, both in a p-well on vref.
     - reset_switch bench (make review): 0.34 to 1.67 kOhm, the most at ss_hot; release charge -1.06 to +1.11 mV at the output over the corners. stability_reset, offset_untrimmed_mv.
   * - 6
     - The pair and tail leave less than 0.15 V across the tail at ss_cold, and the bus sink shares vbn.
     - margin at risk
     - Pair near gm/Id of 20 (48/1 at 21 uA), tail and bus sink for a saturation voltage of 0.1 V or less.
     - transfer bench prints tail_drain_v and sink_drain_v: 0.158 V and 0.221 V at ss_cold, the lowest of the four corners.
   * - 7
     - A fixed 0 to 10 fC sweep never reaches the top of the swing on high MIM and overdrives the OTA on low MIM.
     - row not tested as specified
     - The transfer and linearity benches measure the gain and rescale their charge to a 0.5 V swing at each corner, and print swing_v.
     - transfer and linearity benches, swing_v from 0.497 to 0.519 V at every corner. The full-well case on low MIM at 1.62 V (full_well bench, ``make crossings``): 1.91 us on the bus for a 0.584 V swing, recorded in doc/crossings.rst.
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
     - Fixed by deciding in reset (third review, 10): every comparator clock of the search finds the reset switch closed, so no decision sees a frozen release. Each row's own release still freezes 3.2 to 4.4 mV rms on its output (reset_noise bench, a .noise estimate), which the specification leaves out of the noise row as reset kTC and which correlated double sampling is to remove later.
     - calibration bench, released_decisions row at every corner (0); reset_noise bench (frozen_offset_mv).
   * - 2
     - After calibration rst and sample are independent. With the hold open the OTA loses its 2 pF load, and the reset loop's crossover rises into the pole of the reset switch and the bitline.
     - misses stability_reset
     - A second sample_hold connects 2 pF to the OTA output whenever sample is low, through a kit delay cell that opens the hold gate first. At tt the margin went from 43 to 77 degrees, and in the last whole run the lower of the two states is 68 degrees at ff_cold. The keeper connects with the level of its last connection, so the OTA output is pulled by up to 0.7 V when a hold starts (channel bench at tt). The hold gate is open by then and the next reset restores the output.
     - stability bench, pm_reset_deg is the lower of pm_reset_tracking_deg and pm_reset_holding_deg.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Every trial released the reset switch before its comparator clock, so each decision, and the final code, kept one sample of the OTA noise frozen at release.
     - misses the offset row, unseen by noiseless runs
     - The logic holds rst high through the whole search, three clocks a trial, changes the trim word only with the switch closed and releases the amplifier after cal_done. The release charge is then untrimmed and is centred over the corners by the dummy and the drawn coupling.
     - calibration bench: released_decisions is 0 at every corner (project row), calibration takes 5.30 us; offset rows at every corner.
   * - 11
     - A reset while a row is held took the OTA's 2 pF load away.
     - misses stability_reset in use
     - The keeper hold loads the output while sample is low, and the stability bench reports the lower margin of both hold states.
     - stability_reset: 63.1 degrees at ff_cold at worst.
   * - 12
     - The offset rows sampled mismatch at typical only.
     - offset under mismatch unproven
     - The locked offset rows name the four corners and signoff draws 20 seeds at each; the make target that stood in is gone.
     - offset row: -6.7 to 4.2 mV (mean and 3 sigma) over the four corners.
   * - 13
     - The follower's threshold mismatch comes after the comparator and reaches the bus untrimmed.
     - column offset at the bus unreported
     - The calibration bench prints follower_shift_mv, and a project row holds its spread.
     - follower_spread row: sigma 0.65 mV at every corner (20 samples each).
   * - 14
     - Row time was taken on the hold node, and at ss_hot the held level climbed by about 0.5 mV/us from junction leakage into the summing node.
     - row transfer at 105 C uncertain
     - Row time is measured on the bus. The reset switch and its dummy share one inn diffusion and sit in a p-well of their own on vref over deep n-well, so the summing node's junctions see no bias.
     - transfer bench: row_transfer 1.64 us at ss_hot; drift_mv_per_us 0.05 to 0.18 at the four corners.
   * - 15
     - The trim word changed on the edge that closed the reset switch, and the output swung at each trial start.
     - stress on the loop
     - Resolved by 10.
     - channel bench waveform (make channel).
   * - 16
     - Comparator kickback reached -2.05 mV over the mismatch samples.
     - margin
     - The kickback landed on two unequal nodes: the hold carried the follower's gate and ref_hold did not. A second 80/1 gate on ref_hold, its drain, source and body on the bus, balances them.
     - calibration bench, kickback_mv: -0.23 to 0.78 mV over the 20 samples at each corner.
   * - 17
     - The first residual budget left out kickback, the hold pedestal mismatch and the drift from release to hold.
     - misses the offset row
     - Every term is now inside the simulated offset rows, which run the calibration and the release at every corner under mismatch.
     - offset row (met, worst -6.7 mV at ss_hot), feedback_injection row in signoff/core.toml.
   * - 18
     - With decisions in reset, any unbalanced coupling from rst or rst_b to inn stays in the output, and the drawn block puts rst beside inn.
     - misses the offset row after extraction
     - rst and rst_b reach inn through matched gate heads at equal distance from the inn column, and the inn riser runs between vss shields. A deliberate 2.7 aF more on rst than on rst_b, set by a met1 flap over the gate's end, centres the release charge over the corners.
     - signoff/core.toml, feedback_injection row on the extracted block at every corner (-1.06 to +1.11 mV) and feedback_on_resistance; offset rows with the extracted core.
   * - 19
     - A follower of 20 um2 spreads by about 1.2 mV sigma outside the loop.
     - column offset at the bus over 10 mV
     - Follower at 80/1 (four fingers), with its balance device of the same size.
     - follower_spread row. Residual and follower spread combined give -7.1 to 4.6 mV (mean and 3 sigma) over the corners (README).
   * - 20
     - A crossings configuration inside signoff/ would add to every CI run.
     - CI time
     - crossings/ holds the three crossing corners, run once through ``signoff sim`` by ``make crossings``.
     - doc/crossings.rst: every figure inside its limit or budget.
