Crossings
=========

The four locked corners pair fast process with high supply and cold, and slow process with low supply. The crossings below pair them the other way, and the passives against the transistors. They live in crossings/crossings.toml (the channel, which includes signoff/jalcar.toml) and crossings/core_crossings.toml (the drawn core, which includes signoff/core.toml), outside signoff/, so CI does not run them.

============  =======  ======  =====  ====================
corner        process  supply  temp   MIM and resistors
============  =======  ======  =====  ====================
ff_hot_low    ff       1.62 V  105 C  low
ss_hot_low    ss       1.62 V  105 C  low
ff_cold_high  ff       1.98 V  -40 C  high
============  =======  ======  =====  ====================

``make crossings`` runs every block's shortest bench at each of them once through ``signoff sim ... --samples 0``, the trim DAC's bench in the drawn-core configuration, and the full 10 fC row on low MIM at 1.62 V and 105 C (benches/full_well.spice at ss_hot_low and ff_hot_low). The figures below are from its last run, the full-well row at ff_hot_low from a later run of the same command on the same design, with the sample-and-hold's gate between its two poly resistors and the stability bench's double injection, on the channel schematic with the extracted core cell, or with the extracted ota, trim_dac and feedback leaves and the core's straps where a bench opens the loop (sample_hold, comparator and bus_buffer schematic); the logs are in build/crossings/.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 16 22

   * - Figure (bench)
     - ff_hot_low
     - ss_hot_low
     - ff_cold_high
     - Limit or budget
   * - reset phase margin (stability)
     - 65.0 deg
     - 60.8 deg
     - 81.9 deg
     - 60 deg or more
   * - read phase margin (stability)
     - 87.6 deg
     - 85.9 deg
     - 87.4 deg
     - 60 deg or more
   * - output noise at 105 C, largest of codes 1, 16 and 30 (noise, a .noise estimate)
     - 0.760 mV
     - 0.755 mV
     - 0.571 mV
     - 1 mV or less, 0.85 mV for a CDS read
   * - bias start-up, 1 us ramp (startup)
     - 0.82 us
     - 0.88 us
     - 0.62 us
     - 2 us or less
   * - row transfer on the bus (transfer)
     - 1.98 us
     - 1.88 us
     - 1.24 us
     - 2 us or less
   * - held-level drift while tracking (transfer)
     - 0.30 mV/us
     - 0.26 mV/us
     - 0.001 mV/us
     - printed
   * - held-level droop over the converter's 1.5 us window (transfer)
     - -0.097 mV
     - -0.027 mV
     - -0.002 mV
     - +/-0.25 mV
   * - comparator decision on 1 mV, up and down (comparator)
     - 4.7, 4.8 ns
     - 6.1, 6.1 ns
     - 3.6, 3.6 ns
     - printed (the clock is high for 100 ns)
   * - reset-switch release charge at the output (reset_switch)
     - +0.98 mV
     - +0.10 mV
     - -0.23 mV
     - +/-1.2 mV
   * - reset-switch on-resistance (reset_switch)
     - 1.17 kOhm
     - 1.76 kOhm
     - 0.44 kOhm
     - 4 kOhm or less
   * - sample-switch pedestal, worst of three levels (sample_switch)
     - +1.89 mV
     - +1.44 mV
     - +1.06 mV
     - printed
   * - trim DAC step, smallest to largest (core_trim_dac)
     - 0.502 to 0.507 uA
     - 0.485 to 0.488 uA
     - 0.510 to 0.514 uA
     - 0.4 to 0.6 uA, monotonic (all three monotonic)
   * - full 10 fC row, row time on the bus (full_well)
     - 2.15 us for a 0.574 V swing, fails
     - 1.94 us for a 0.577 V swing
     - not run
     - 2 us or less

Every figure of a row of the specification is inside its limit or budget, so no case was mended and none is listed in signoff/pending. The full 10 fC row at ff_hot_low fails the 2 us row time. It swings the output by 0.574 V, beyond the 0.5 V of the row, and the summing node's leakage ramps the tracking output by 0.50 mV/us. The datasheet's operating conditions limit the pixel charge to that of a 0.5 V swing for this reason. Three figures are close. At ss_hot_low the reset margin is 60.8 degrees (keeper, code 16), where the low MIM corner shrinks the hold, the OTA's compensation capacitor. At ff_hot_low the row takes 1.98 us, and the full-well row at ss_hot_low 1.94 us: at 105 C on low MIM the summing node's leakage ramps the tracking output by 0.25 to 0.32 mV/us, which uses up part of the 1/512 band before the hold. Both full-well rows also swing the output to about 1.33 V at 1.62 V, where the OTA's gain is falling.

Release charge under a common process shift
-------------------------------------------

A process shift moves the reset switch and its dummy together, and the rst and rst_b couplings onto inn together. ``make release-robustness`` runs the reset_switch bench of signoff/core.toml once at each of the four locked corners (``signoff sim signoff/core.toml reset_switch --corner C --samples 0``), then reruns the deck that signoff wrote with the extracted feedback block changed: both devices 5 nm longer or shorter through BSIM4 xl in a renamed copy of the kit's lvt subcircuit, and Magic's rst-to-inn and rst_b-to-inn capacitances both scaled by 1.1 or 0.9. The script is measure/release_robustness.py and CI does not run it. The figures are the release charge at the output from its last run, with the drawn ota, trim_dac and feedback extracted apart (feedback with wire resistance), the core's straps added as their extracted capacitance, and the rest of the channel schematic, its sample-and-hold with the two poly resistors; the runs are in build/release_robustness/.

===============  =========  =========  =========  =========
case             tt         ss_cold    ss_hot     ff_cold
===============  =========  =========  =========  =========
as drawn         -0.708 mV  -0.150 mV  +0.025 mV  +0.031 mV
lengths +5 nm    -0.547 mV  -0.029 mV  +0.145 mV  +0.245 mV
lengths -5 nm    -0.819 mV  -0.241 mV  -0.067 mV  -0.101 mV
couplings +10%   -0.577 mV  -0.048 mV  +0.126 mV  +0.201 mV
couplings -10%   -0.839 mV  -0.252 mV  -0.076 mV  -0.138 mV
===============  =========  =========  =========  =========

Every case is inside the +/-1.2 mV budget of the feedback_injection row. The largest is -0.839 mV at tt with both couplings 10% lower. The rerun of each unchanged deck repeats signoff's figure to the printed digit.
