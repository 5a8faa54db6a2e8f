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

``make crossings`` runs every block's shortest bench at each of them once through ``signoff sim ... --samples 0``, the trim DAC's bench in the drawn-core configuration, and the full 10 fC row on low MIM at 1.62 V (benches/full_well.spice at ss_hot_low). The figures below are from its one run on the channel schematic with the extracted ota, trim_dac and feedback leaves (sample_hold, comparator and bus_buffer schematic); the logs are in build/crossings/.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 16 22

   * - Figure (bench)
     - ff_hot_low
     - ss_hot_low
     - ff_cold_high
     - Limit or budget
   * - reset phase margin (stability)
     - 65.5 deg
     - 71.5 deg
     - 67.8 deg
     - 60 deg or more
   * - read phase margin (stability)
     - 96.1 deg
     - 96.1 deg
     - 96.3 deg
     - 60 deg or more
   * - output noise at 105 C (noise, a .noise estimate)
     - 0.833 mV
     - 0.829 mV
     - 0.631 mV
     - 1 mV or less
   * - bias start-up, 1 us ramp (startup)
     - 0.39 us
     - 0.45 us
     - 0.35 us
     - 2 us or less
   * - row transfer on the bus (transfer)
     - 1.83 us
     - 1.84 us
     - 1.15 us
     - 2 us or less
   * - held-level drift (transfer)
     - 0.28 mV/us
     - 0.27 mV/us
     - 0.06 mV/us
     - printed
   * - comparator decision on 1 mV, up and down (comparator)
     - 6.6, 6.8 ns
     - 8.3, 8.5 ns
     - 5.3, 5.5 ns
     - printed (the clock is high for 100 ns)
   * - reset-switch release charge at the output (reset_switch)
     - +0.80 mV
     - -0.50 mV
     - +0.47 mV
     - +/-1.2 mV
   * - reset-switch on-resistance (reset_switch)
     - 1.07 kOhm
     - 1.67 kOhm
     - 0.34 kOhm
     - 4 kOhm or less
   * - sample-switch pedestal, worst of three levels (sample_switch)
     - -0.11 mV
     - -0.07 mV
     - -0.07 mV
     - printed
   * - trim DAC step, smallest to largest (core_trim_dac)
     - 0.502 to 0.507 uA
     - 0.485 to 0.488 uA
     - 0.510 to 0.514 uA
     - 0.4 to 0.6 uA, monotonic (all three monotonic)
   * - full 10 fC row, row time on the bus (full_well)
     - not run
     - 1.91 us for a 0.584 V swing
     - not run
     - 2 us or less

Every figure is inside its limit or budget, so no case was mended and none is listed in signoff/pending. The full-well row leaves 0.09 us of margin: on low MIM the 10 fC charge swings the output to 1.33 V at 1.62 V and 105 C, where the OTA's gain is falling.
