Design review
=============

The plan was reviewed before design work against the requirements, the block plan and the locked limits, and the findings below were fixed in the plan. A second set of cases came later from a reading of the plan and the specification, a third from the review of the whole channel at typical, a fourth from the review of the drawn core, the model and the datasheet, and a fifth from the review of the drawn core's release charge and assembly. Every case is listed with the run that covers it now. Figures are from runs of the channel (``signoff sim signoff/jalcar.toml BENCH --corner CORNER``, ``make review`` or the whole ``signoff run``) with the drawn core extracted and the rest schematic, unless a row says otherwise; block benches outside the project are named as such.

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
     - nfet_01v8_lvt StrongARM pair, now 32/6 in four fingers (192 um2 a device, fourth review 25), outputs precharged high into a NAND latch.
     - comparator bench (make review): 1 mV decided in 6.5 ns at ss_cold and 3.6 to 6.1 ns at the other corners with 3.35 pF holds, dec held through clock low at 98.9% of the supply or better. calibration_time and offset rows.
   * - 2
     - The search nulls the level with every word line low, but a dark row adds the access switch's charge.
     - misses the offset row
     - offset_mv is read after a reset and release with the word line low, and the word-line step is printed beside it as dark_step_mv.
     - calibration bench, offset_mv and dark_step_mv at every corner.
   * - 3
     - Comparator kickback moves the floating hold capacitor while a driven vref does not.
     - misses the offset row
     - ref_hold samples vref through a second sample_hold, so kickback and pedestal are common mode.
     - calibration bench, kickback_mv (hold minus ref_hold 50 ns after the first comparator clock): means of 0.23 to 0.41 mV at the four corners and -0.31 to 1.13 mV over their 20 mismatch samples, against the 1.1 mV budget, which one ff_cold sample exceeds by 0.03 mV (one ss_cold sample read 13.5 mV from a supply-ramp glitch of the kit buffer that the bench took for the first clock; the bench now looks from 2 us on).
   * - 4
     - The noise budget took gamma of 2/3, so noise at 105 C on low MIM reaches 1.4 to 1.9 mV.
     - misses the noise row
     - 3.35 pF holds with the OTA's tail, pair and folding sources scaled with them, 0.5 um and longer mirror and DAC sinks, noise budgeted at ff and 105 C.
     - noise row at every corner at codes 1, 16 and 30: 0.563 to 0.763 mV (a .noise estimate), met. The bench prints the noise of each device group at the worst code; with the core extracted flat its devices form one group, and the DAC filter's resistors another.
   * - 5
     - A regular-threshold reset gate is nearly off at ss_cold, and a wide one injects beyond the trim range.
     - misses stability_reset or the offset row
     - one lvt nfet reset gate of 2.4/0.15 with a 1.03/0.22 dummy, both in a p-well on vref.
     - reset_switch bench (make review): 0.34 to 1.67 kOhm, the most at ss_hot; release charge -1.06 to +1.11 mV at the output over the corners. stability_reset, offset_untrimmed_mv.
   * - 6
     - The pair and tail leave less than 0.15 V across the tail at ss_cold, and the bus sink shares vbn.
     - margin at risk
     - Pair near gm/Id of 20 (67.2/0.5 at about 30 uA a side), tail and bus sink for a saturation voltage of 0.1 V or less.
     - transfer bench prints tail_drain_v and sink_drain_v: about 0.156 V across the tail at ss_cold, the lowest of the four corners.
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
     - A second sample_hold connects 2 pF to the OTA output whenever sample is low, through a kit delay cell that opens the hold gate first. At tt the margin went from 43 to 77 degrees. The keeper connects with the level of its last connection, so the OTA output is pulled by up to 0.7 V when a hold starts (channel bench at tt). The hold gate is open by then and the next reset restores the output.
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
     - calibration bench: released_decisions is 0 at every corner (project row), calibration takes 6.10 us; offset rows at every corner.
   * - 11
     - A reset while a row is held took the OTA's 2 pF load away.
     - misses stability_reset in use
     - The keeper hold loads the output while sample is low, and the stability bench reports the lower margin of both hold states.
     - stability_reset: 68.1 degrees at ss_cold at worst (double injection, codes 0, 16 and 31).
   * - 12
     - The offset rows sampled mismatch at typical only.
     - offset under mismatch unproven
     - The locked offset rows name the four corners and signoff draws 20 seeds at each; the make target that stood in is gone.
     - offset row: -4.7 to 4.6 mV (mean and 3 sigma) over the four corners.
   * - 13
     - The follower's threshold mismatch comes after the comparator and reaches the bus untrimmed.
     - column offset at the bus unreported
     - The calibration bench prints follower_shift_mv, and a project row holds its spread.
     - follower_spread row: sigma 0.61 to 0.62 mV at every corner (20 samples each).
   * - 14
     - Row time was taken on the hold node, and at ss_hot the held level climbed by about 0.5 mV/us from junction leakage into the summing node.
     - row transfer at 105 C uncertain
     - Row time is measured on the bus. The reset switch and its dummy share one inn diffusion and sit in a p-well of their own on vref over deep n-well, so the summing node's junctions see no bias.
     - transfer bench: row_transfer 1.69 us at ss_hot; drift_mv_per_us 0.0005 to 0.16 at the four corners.
   * - 15
     - The trim word changed on the edge that closed the reset switch, and the output swung at each trial start.
     - stress on the loop
     - Resolved by 10.
     - channel bench waveform (make channel).
   * - 16
     - Comparator kickback reached -2.05 mV over the mismatch samples.
     - margin
     - The kickback landed on two unequal nodes: the hold carried the follower's gate and ref_hold did not. A second 80/1 gate on ref_hold, its drain, source and body on the bus, balances them.
     - calibration bench, kickback_mv: -0.31 to 1.13 mV over the 20 samples at each corner.
   * - 17
     - The first residual budget left out kickback, the hold pedestal mismatch and the drift from release to hold.
     - misses the offset row
     - Every term is now inside the simulated offset rows, which run the calibration and the release at every corner under mismatch.
     - offset row (met, worst -4.7 mV at tt), feedback_injection row in signoff/core.toml.
   * - 18
     - With decisions in reset, any unbalanced coupling from rst or rst_b to inn stays in the output, and the drawn block puts rst beside inn.
     - misses the offset row after extraction
     - rst and rst_b face inn at equal distance on poly, li and met1, with a vss met2 line between their met2 lines, and the inn riser runs between vss shields. The switch's poly runs 1.35 um past its diffusion beside the inn column, which puts about 15 aF more from rst onto inn than from rst_b and centres the release charge over the corners with wire resistance extracted (fifth review, 27 and 28).
     - signoff/core.toml, feedback_injection row on the block extracted with wire resistance at every corner (-0.71 to +0.03 mV) and feedback_on_resistance; offset rows with the extracted core.
   * - 19
     - A follower of 20 um2 spreads by about 1.2 mV sigma outside the loop.
     - column offset at the bus over 10 mV
     - Follower at 80/1 (four fingers), with its balance device of the same size.
     - follower_spread row, and bus_offset_spread: the calibrated dark level at the bus spreads by 1.31 to 1.53 mV sigma about its mean (fourth review, 26).
   * - 20
     - A crossings configuration inside signoff/ would add to every CI run.
     - CI time
     - crossings/ holds the three crossing corners, run once through ``signoff sim`` by ``make crossings``.
     - doc/crossings.rst: every figure inside its limit or budget.

Fourth review
-------------

The drawn core, the model and the datasheet were read with runs of their own, and the cases below came of it. Figures are from the last whole ``signoff run signoff/jalcar.toml`` (schematic channel with the extracted core cell) and ``signoff run signoff/core.toml`` unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The noise bench held the trim at code 16, where the DAC's shared gate bias reaches both folding nodes almost equally. At code c the difference is 2c - 31 units, and at ff_cold and 105 C codes 1 and 30 read 1.254 and 1.082 mV against 0.854 mV at code 16.
     - misses the noise row for columns far from mid-code
     - The noise bench runs codes 1, 16 and 30 and prints the largest. The DAC's gate bias passes 2.4 MOhm of high_po poly onto about 12 pF (pole 4.6 to 6.9 kHz) from a diode branch at 8 uA, and the OTA's tail mirrors vbn directly, since the tail bias chain's noise turned differential at the extreme codes (doc/failures.rst).
     - noise row and noise_every_code (0.85 mV) at every corner: 0.563 to 0.763 mV, the most at code 1 at ff_cold (codes 16 and 30 read 0.704 and 0.709 mV there), a .noise estimate. dac_filter_noise row: the filter resistor's own noise, 0.058 to 0.101 mV at code 1, must stay above zero, because the kit's xhigh poly is noiseless in ngspice.
   * - 22
     - The 1 GOhm dc path across Cf put its pole with Cf at 8 kHz, inside the band, and lowered the noise below it.
     - figure flattered
     - A noiseless 1e12 H choke in the noise and stability benches.
     - noise and stability benches.
   * - 23
     - Transient benches ran at the default gmin, which set the drift and moved the row time.
     - figures set by the solver
     - gmin of 1e-15 in both configurations' options.
     - transfer bench: drift_mv_per_us 0.0005 to 0.16 over the corners, the most at ss_hot; row_transfer 1.69 us at ss_hot.
   * - 24
     - At full scale and 105 C the held level climbed 0.12 to 0.16 mV/us, because the comparator's tail floated while its clock was low and its input on the hold conducted.
     - margin at risk
     - The comparator's tail is pulled to vdd with its drains while the clock is low, and the tail switch runs from a delayed clock.
     - droop row at every corner and droop_fast_hot (fast process, 1.98 V, 105 C), 0.25 mV over the converter's 1.5 us window: -0.027 to -0.002 mV. comparator_park bench (make review): no current into either input.
   * - 25
     - The search ends where the comparator reads zero, so it carries the comparator's offset, and the calibrated spread narrowed only to 1.40 to 1.72 mV sigma. The datasheet said the comparator's offset was nulled.
     - false claim, margin
     - Comparator pair 32/6 in four fingers, latch nfets 8/0.5, drain precharge pfets 4/0.5: 0.63 to 0.68 mV sigma over 20 samples at each corner (comparator_offset bench). The datasheet's sentence is corrected.
     - offset_sigma row (1.0 mV): 1.13 to 1.41 mV, missed at every corner, and listed in signoff/pending (0.82 to 1.15 mV in the run before the core was assembled, whose mismatch draws fell on the devices in another order). The release step after calibration lies outside the loop and spreads by 0.8 to 1.3 mV sigma on its own over the corners.
   * - 26
     - The column offset at the bus was given by adding two spreads in power, not per sample.
     - figure not measured
     - The calibration bench prints bus_dark_mv, the calibrated dark level at the bus minus vref, for each sample. Its mean is the follower's shift, common to every column, and its spread about the mean is the column offset at the bus.
     - bus_offset_spread row (reported): sigma 1.31 to 1.53 mV, 3 sigma 3.9 to 4.6 mV, about means of -530 to -437 mV.
   * - 34
     - ``make channel``, the main job, failed on a clean clone because it did not build the drawn core's GDS.
     - the main job fails for a new user
     - The target builds the layout, and .ci/run runs ``make channel`` before ``make test``.
     - .ci/run.
   * - 38
     - A filter pole far below the band leaves every DAC unit off at the first trial, so the search runs to a rail.
     - blocks calibration, offset and start-up
     - The logic's bias_fast closes a bypass across the filter's resistor from power-up through the first 10 clocks of a 14-clock bias wait, then opens it 4 clocks before the first trial, so the search nulls the step it leaves.
     - core.toml rows on the trim DAC: pole 4.6 to 6.9 kHz (10 kHz), settled within 1 mV 1.09 to 1.91 us after pwr_ok (2.4 us, when the bypass opens) and a step of -0.59 to -0.32 mV (1 mV). calibration_time 6.10 us and startup 0.89 us at worst, and the logic bench checks bias_fast in every clock.
   * - 41
     - The droop row named no read length, and droop acts from each hold's opening to its conversion.
     - row unfounded
     - The datasheet names the converter's window, 1.5 us from the hold's opening, and the transfer bench holds through it with the amplifier reset one clock behind.
     - droop rows, as for 24.

The larger comparator pair also moved the calibrated level by about +1.2 mV at tt: at the decision, 1.5 ns after the clock edge, hold and ref_hold drop by 80 to 107 mV together and differ by about 1.15% of that, which is outside the comparator (the two nodes' fast-edge capacitance). It is inside the offset row's mean and is not trimmed out. One ss_cold mismatch sample of the last whole run read a dark step of +21.5 mV against -6 to -8 mV in the others, as one did in the run before the core was assembled; dark_step_mv is printed and holds no row, and its cause was not found.

The trim step grew smaller with the OTA's larger input gm: 0.68 mV at ff_cold (model bench), which leaves a range of about +/-10.5 mV there against the +/-14.5 mV budget. The untrimmed offset reaches -7.6 to 7.1 mV (mean and 3 sigma) over the corners, and the samples of the last whole run ended between codes 11 and 20.

Fifth review
------------

The release charge was extracted with wire resistance and the three leaves were joined in one drawn cell. Figures are from ``signoff run signoff/core.toml``, ``make release-robustness`` and the last whole ``signoff run signoff/jalcar.toml`` (the channel with the core cell's extraction) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - With wire resistance extracted the release charge read -1.25, -1.03, -0.43 and -1.57 mV at tt, ss_cold, ss_hot and ff_cold against +/-1.2 mV. The switch's inn side had three contacts, and 1.46 um of its 2.4 um drain had none.
     - misses the feedback block's row
     - Seven contacts along the whole width of the switch's source and drain, 0.08 um from the gate, and the dummy on a diffusion of its own contacted on both sides. The feedback leaf is extracted with wire resistance in both configurations, and the charge is centred on that extraction by the switch's poly running on beside the inn column (doc/failures.rst, Release charge with the reset switch contacted along its width).
     - feedback_injection row in signoff/core.toml: -0.71 to +0.03 mV over the corners, on-resistance 0.44 to 1.76 kOhm.
   * - 28
     - The release charge was centred by about an attofarad of coupling. rst and rst_b sat at equal distance from inn on metal but not on poly, and ran side by side unshielded for 6 um.
     - margin at risk
     - rst and rst_b face inn at equal distance on poly, li and met1, each gate head straight below its gate, with a vss met2 line between their met2 lines.
     - ``make release-robustness``, recorded in doc/crossings.rst.
   * - 40
     - Each coupling onto inn moved on its own by +/-10%, and the dummy's length on its own by +/-5 nm, moved the charge by more than any design could hold.
     - check impossible
     - The robustness run moves what a process shift moves together: the switch and its dummy by +/-5 nm (BSIM4 xl on a renamed copy of the kit's lvt model), and the rst and rst_b couplings by +/-10%. Device-to-device differences are left to the offset rows' mismatch samples.
     - ``make release-robustness``: every case inside +/-1.2 mV at every corner (doc/crossings.rst).
   * - 29
     - The three leaves were separate GDS files joined in the channel by ideal wires, so the straps between them and the deep n-well's clearance to other n-wells were neither drawn nor checked.
     - extracted figures miss the straps
     - layout/draw_core.py places the leaves in one cell, core (cells/core.spice). Cf sits left of the OTA with its met4 top-plate riser running straight to the inn trunk, out runs on met4 round the OTA's side and along the gap between its p-well and n-well rings, and the DAC sits above the OTA, mirrored so that its met3 fold_a, fold_b and vbn outputs come straight down onto the OTA's trunks. The channel benches simulate the core's flat extraction. The loop-gain, model and reset_switch benches keep the leaves' own extractions with the straps' extracted capacitance added (channel_open in cells/channel.spice). The core is extracted with capacitance only, because wire resistance across it made the transient ten times slower (doc/failures.rst, Wire resistance on the whole core).
     - DRC and LVS of the core cell in signoff/core.toml, the kit's deep n-well rules included, and every row of signoff/jalcar.toml.
   * - 30
     - inn, out and the OTA's output trunk changed layer through single vias.
     - yield
     - Two vias or more wherever inn, out, fold_a, fold_b or the out trunk change layer, in the leaves and in the core's straps, and on inp as on inn.
     - layout/draw_core.py; DRC and LVS in signoff/core.toml.
   * - 31
     - fold_a carried more wiring than fold_b, the out trunk running between them. The DAC's dummy ring stood unequally far from the array, and its inverters shared the units' tap network.
     - margin
     - vdd met3 shield trunks beside out and beside fold_b, and the fold tracks reordered, so that fold_a and fold_b carry 77.9 and 77.7 fF of wiring in the OTA's extraction and 84.4 fF each in the core's. The DAC's bottom unit row drains into the channel below it, so both dummy rows see mirror-image channels, and its p-tap ring keeps 0.75 um from the outer diffusion on every side. The inverters sit on a p-tap strap and an n-well ring of their own.
     - ``signoff extract signoff/core.toml ota`` and ``core``; DRC and LVS in signoff/core.toml.
   * - 42
     - Single injection overstated the reset margin. Double injection gave 50.9 degrees at ss_cold.
     - misses stability_reset
     - Wide sampling gate between two poly resistors that set the lead zero.
     - stability bench, codes 0, 16 and 31: 68.1 degrees at worst.
   * - 43
     - Released 0.3 us after row_sample rose, a dark row after a full-scale row read 1.33 mV high at tt (run outside CI).
     - misses 1/512 of swing
     - Release at least 1 us after row_sample rises.
     - dark_after_full row: 0.101 mV at ss_hot.

The mirror sinks, the cascode mirror and the boost pair are now drawn ABBA with two fingers a side. The split fingers cost about 1.2 dB of open-loop gain at every corner (80.6 dB at ss_hot against the 74 dB row).
