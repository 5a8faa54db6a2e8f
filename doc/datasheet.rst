Jalcar column readout channel
=============================

Jalcar is one column of the readout for a 256-row passive-pixel CMOS image sensor on SKY130 (sky130A, 1.8 V devices). A folded-cascode charge amplifier holds the column bitline at a virtual ground of 0.75 V and moves the charge of the selected pixel onto a 20 fF MIM feedback capacitor, so the output rises from its reset level by 8 uV for each electron. A transmission-gate sample-and-hold keeps the settled level, and a body-tied source follower in a deep n-well drives it onto the 2 pF column bus.

The column offset is calibrated at every power-up. With every pixel off and the amplifier held in reset, a StrongARM comparator compares the held reset level with a second hold capacitor that samples the reference, and a 5-bit successive-approximation search sets a current trim DAC in the amplifier's folding nodes. The trim nulls the amplifier's input offset and the two holds' mismatch. The search ends where the comparator reads zero, so the comparator's own offset is not nulled but carried into the residual, and its input pair is sized for it. The IP works over 1.62 to 1.98 V and -40 to 105 C.

Block diagram
-------------

::

            bench                         channel (IP)
  word ─┐
  PD 20 fF ─┤access├─ bitline ──┬─────────── inn ┌──────┐
             665.6 fF load      │                │ ota  ├─ out ─┬─ sample_hold ── hold ──┬── bus_buffer ── bus (2 pF)
                                ├─ feedback ─────┤      │       │                        │
                                │  (Cf, reset)   │ inp ─┤ vref  └─ sample_hold (keeper,  comparator ── dec ──┐
                                └────────────────┴──────┘          sample low)           │                    │
                                                            vref ── sample_hold ── ref_hold                   │
                                          fold_a, fold_b ◄── trim_dac ◄── trim[4:0] ◄── control logic ◄───────┘
                                                             (rst, sample, cmp_clk, bias_fast, cal_done)

The analog channel is the subcircuit ``channel`` in cells/channel.spice, and the control logic is the module ``jalcar_ctrl`` in rtl/jalcar_ctrl.sv. The logic's outputs reach the analog blocks through sky130_fd_sc_hd buffers inside the channel.

.. list-table:: Blocks
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Contents
   * - ota
     - Single-ended folded cascode with an nfet_01v8_lvt input pair in a common-centroid quad, input cascodes, a gain-boosted nfet output cascode and its own cascode bias from iref.
   * - trim_dac
     - 31 unit current sinks of 0.25 uA at L = 13 um, binary-weighted in 5 bits. Each bit steers its current to fold_a when set and to fold_b when clear, a step of about 0.5 uA between the two. The units' shared gate bias passes a low-pass filter, whose resistor is bypassed while bias_fast is high.
   * - feedback
     - Cf, a 20 fF cap_mim_m3_1, and the lvt reset switch with its dummy and inverter.
   * - sample_hold
     - Transmission gate with half-size dummies between two 0.5 kOhm high_po resistors, and a 3.35 pF cap_mim_m3_1. The resistors set the reset loop's lead zero, since the hold is the OTA's compensation capacitor. Used for hold, ref_hold and the keeper that loads the amplifier output while a row is held.
   * - comparator
     - StrongARM latch with an nfet_01v8_lvt input pair sized for offset, and a NAND set-reset latch. While its clock is low the tail and the pair's drains are parked at vdd, so neither input draws current from its hold.
   * - bus_buffer
     - nfet_01v8_lvt source follower in a deep n-well with its body on its source, and its current sink.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Function and level
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - iref
     - input
     - bias current of 5 uA into the channel (the benches give it 20 MOhm of output resistance). The start-up row and the trim DAC's bypass figures hold with iref at 5 uA before the supply ramps. With iref ramping up with the supply, the start-up fails its 2 us at ss_hot.
   * - vref
     - input
     - reference and reset level, 0.75 V (the benches drive it through 1 kOhm)
   * - bitline
     - analog
     - column bitline, the amplifier's summing node, held at vref
   * - bus
     - output
     - column bus into 2 pF, the held level less the follower's shift of about 0.46 V (0.29 V at the reset level at tt)
   * - clk
     - input
     - 5 MHz logic clock, CMOS levels
   * - pwr_ok
     - input
     - power good, asynchronous, high once the supply is valid. Low resets the logic and restarts the calibration.
   * - row_rst, row_sample
     - input
     - row controls of the row sequencer, passed to rst and sample after cal_done
   * - cal_done
     - output
     - high once the calibration has ended
   * - cal_error
     - output
     - high with cal_done when the final trim code is 0 or 31, that is at or beyond the trim range
   * - trim[4:0], rst, sample, cmp_clk, bias_fast, dec
     - internal
     - between the logic and the channel, brought out for test

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Condition
     - Range
     - Corners run
   * - supply vdd
     - 1.62 to 1.98 V
     - 1.62, 1.8, 1.98 V
   * - junction temperature
     - -40 to 105 C
     - -40, 27, 105 C
   * - clock
     - 5 MHz
     -
   * - bitline load
     - 256 rows of 2.6 fF (665.6 fF)
     -
   * - bus load
     - 2 pF
     -
   * - pixel charge
     - 0 to 10 fC (62,400 e-) at typical, and no more than the charge of a 0.5 V swing. With low capacitor models 10 fC swings further, and such a row fails the 2 us row time at fast process, 1.62 V and 105 C.
     - a 0.5 V swing at every corner, and 10 fC on low MIM at 1.62 V and 105 C (doc/crossings.rst)

The four corners of every run are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 105 C) and ff_cold (1.98 V, -40 C), with the slow corners on high and the fast on low resistor and capacitor models. The crossings of the ranges were run once outside CI and are recorded in doc/crossings.rst.

Calibration sequence
--------------------

pwr_ok low holds the logic in reset with rst, sample and bias_fast high and the trim word at 16. After pwr_ok rises, two clocks pass in the reset synchroniser and the logic waits 14 clocks (2.8 us) for the bias. bias_fast stays high for the first 10 clocks of the wait, which closes the bypass across the resistor of the trim DAC's bias filter so that the units reach their current quickly. It falls 4 clocks before the first trial, and the search then nulls the small step that opening the bypass leaves. Five trials then follow, MSB first, three clocks each.

.. list-table::
   :header-rows: 1
   :widths: 16 8 10 14 52

   * - Clock of a trial
     - rst
     - sample
     - cmp_clk
     - Action
   * - 0
     - 1
     - 1
     - 0
     - trial bit set, the reset loop follows vref plus the new offset
   * - 1
     - 1
     - 1
     - 0
     - the folding nodes and the output settle
   * - 2
     - 1
     - 0
     - high in the second half
     - hold compared with ref_hold, the bit is cleared when dec is high (hold above ref_hold)

A higher code raises the held level. cal_done rises 31 clock edges after pwr_ok (6.20 us at 5 MHz), and the calibration bench measures 6.10 us from supply valid at every corner. rst stays high through the whole search, so every decision is taken with the reset switch closed and the trim word only changes while the reset loop holds the output.

After cal_done, rst and sample follow row_rst and row_sample, and cmp_clk stays low. The hand-over is free of glitches only if row_rst and row_sample are high when cal_done rises, and the row sequencer must hold them so.

.. image:: calibration_tt.png

The waveform above is the channel bench at tt (the schematic channel with the extracted core cell) from the last whole ``signoff run signoff/jalcar.toml``, drawn by doc/plot_channel.py; ``make curves`` redraws it from ``signoff sim signoff/jalcar.toml channel --corner tt``. It shows power-up, bias_fast falling 2.4 us after pwr_ok, five trials in reset from code 16 to 16 by way of 24, 20, 18 and 17, the release after cal_done at 7.05 us, then a dark row, a full-scale row and a second dark row.

Row readout
-----------

A row starts with row_rst low, which opens the reset switch, and then the word line of the selected pixel. The output settles to 1/512 of the 0.5 V swing within the row time, and row_sample low then holds the level on the hold capacitor and the bus. row_rst high resets the amplifier for the next row one clock later, so the hold and the reset switch never conduct together.

The word line stays high after row_rst rises until the reset loop has returned the pixel to vref (0.5 us in the channel bench). A word line that falls on the row_rst edge leaves the pixel charged, and its next read fails. In the channel bench at tt after a full-scale row, a word line falling with row_rst left the next dark row 1.34 mV high, and one falling 50 ns later left it 46 mV low (that bench with the word line's fall moved, on the schematic channel with the extracted core cell, run once outside CI).

The column's converter samples the held level within a window of 1.5 us from the hold's opening. The transfer bench keeps the hold through that window with the amplifier reset one clock (200 ns) behind it and reports the held level's change over it as droop_mv.

When row_sample rises at the end of the window, the hold returns its charge at the held level to the amplifier, and the reset loop must clear it before the next release. row_rst may fall for the next row no sooner than 1 us (5 clocks) after row_sample rises. The channel bench reads a dark row released at that interval after a full-scale row whose hold was kept through the window, and reports its level on the bus less that of the first dark row as dark_after_full_mv, at tt, ss_cold, ss_hot and ff_cold. A release 1.5 clocks (0.3 us) after row_sample rises fails 1/512 of the swing (0.98 mV): the dark row then read 1.33 mV high at tt and 1.26 mV at ss_cold (that bench with the release moved, on the same netlists, run once outside CI).

.. image:: settling.png

.. image:: inl.png

.. image:: noise_density.png

.. image:: offset.png

The four curves are drawn by doc/plot_curves.py from the last whole ``signoff run signoff/jalcar.toml`` (the transfer, linearity, noise and calibration benches at the four corners, with 20 fixed-seed mismatch samples at each corner for the offsets) on the schematic channel with the extracted core cell; ``make curves`` redraws them from runs of their own. The noise density is a .noise estimate of the read configuration, without pixel and reset kTC. The offset plot shows each sample's held level minus vref before calibration (at code 16, with the release step added) and after it.

Characteristics
---------------

Every row is listed below with its limit, the worst figure and where it came from, and the figure at typical. A row whose status is not met stands in signoff/pending with its reason. The channel figures come from the schematic channel with the drawn core cell (ota, trim_dac and feedback placed and strapped) simulated from its flat extraction (wire capacitance), and the kit driver cells from their layout. The stability and model rows simulate the leaves' own extractions with the core's straps added as capacitors, the feedback leaf with wire resistance. The stability rows break the loop at the OTA's inverting gate and form the loop gain from a voltage and a current injection there, because the input pair's gate loads the bitline, and each is the lowest margin over both hold states and trim codes 0, 16 and 31. Transient runs are noiseless, and the noise figures are .noise estimates. The model rows compare the Python model, with parameters from the model bench's OTA block runs at the same corner, with the transistor transfer deck.

.. begin rows, generated by python3 -m measure.datasheet from the runs named below

Channel
~~~~~~~

From ``signoff run signoff/jalcar.toml`` (its output folder build/signoff/jalcar, verdict OPEN).

.. list-table::
   :header-rows: 1
   :widths: 12 30 10 8 10 10 10 10

   * - Row
     - Description
     - Limit
     - Worst
     - Typical
     - Where
     - Source
     - Status
   * - function_typical
     - conversion gain, whole channel after calibration, typical
     - 7.6 to 8.4 uV/e
     - 7.874
     - 7.874
     - tt
     - schematic, extracted core
     - met on the schematic
   * - function
     - conversion gain, whole channel after calibration, every corner
     - 6 to 10 uV/e
     - 9.35
     - 7.874
     - ff_cold
     - schematic, extracted core
     - met on the schematic
   * - row_transfer
     - row transfer, word line to 1/512 of the 0.5 V swing
     - at most 2 us
     - 1.686
     - 1.456
     - ss_hot
     - schematic, extracted core
     - met on the schematic
   * - row_transfer_stretch
     - row transfer, stretch
     - at most 1 us
     - 1.686
     - 1.456
     - ss_hot
     - schematic, extracted core
     - missed on the schematic (stretch)
   * - inl
     - integral nonlinearity over the 0.5 V swing
     - at most 0.5 %
     - 0.08542
     - 0.02895
     - ff_cold
     - schematic, extracted core
     - met on the schematic
   * - offset
     - residual column offset after calibration, mean +/- 3 sigma
     - -10 to 10 mV
     - -4.663
     - -4.663 to 2.99
     - tt, 3sigma of 20 samples
     - schematic, extracted core
     - met on the schematic
   * - offset_untrimmed
     - column offset before calibration, mean +/- 3 sigma (reported)
     - reported
     - -7.611 to 7.148
     - -7.611 to 5.235
     -
     - schematic, extracted core
     - measured on the schematic (stretch)
   * - calibration_time
     - calibration done after supply valid, 5 MHz clock
     - at most 10 us
     - 6.101
     - 6.101
     - tt
     - schematic, extracted core
     - met on the schematic
   * - noise
     - output noise, read configuration, 1 kHz to 1 GHz, .noise estimate without pixel and reset kTC
     - at most 1 mV
     - 0.7629
     - 0.6532
     - ff_cold temp=105
     - schematic, extracted core
     - met on the schematic
   * - noise_stretch
     - output noise, stretch
     - at most 0.6 mV
     - 0.7629
     - 0.6532
     - ff_cold temp=105
     - schematic, extracted core
     - missed on the schematic (stretch)
   * - power
     - supply power in row readout, reference current included
     - at most 350 uW
     - 264.1
     - 263.1
     - ss_cold temp=27 vdd=1.8
     - schematic, extracted core
     - met on the schematic
   * - stability_reset
     - OTA loop phase margin, reset configuration
     - at least 60 deg
     - 68.13
     - 71.28
     - ss_cold
     - schematic, extracted core
     - met on the schematic
   * - stability_read
     - OTA loop phase margin, read configuration
     - at least 60 deg
     - 85.18
     - 86.68
     - ss_cold
     - schematic, extracted core
     - met on the schematic
   * - startup
     - bias start-up, supply valid to OTA bias within 1% of final, fast and slow supply ramps
     - at most 2 us
     - 0.8907
     - 0 to 0.7299
     - ss_hot ramp=1e-06
     - schematic, extracted core
     - met on the schematic
   * - model_agreement
     - row transfer time, model against the transistor channel
     - at most 15 %
     - 6.71
     - 5.156
     - ff_cold
     - model against the schematic channel
     - met on the schematic
   * - logic_bench
     - self-checking bench of the control logic, failed checks
     - at most 0
     - 0
     - 0
     - no corner
     - RTL (Icarus)
     - met
   * - logic_cases
     - calibration searches checked, one for each trim code at least
     - at least 32
     - 89
     - 89
     - no corner
     - RTL (Icarus)
     - met
   * - logic_reset
     - outputs unknown after reset in Icarus
     - at most 0
     - 0
     - 0
     - no corner
     - RTL (Icarus)
     - met
   * - flow_setup
     - setup slack at the slow corner, 5% derate
     - at least 0 ns
     - 38.52
     - 38.52
     - no corner
     - routed logic (OpenROAD)
     - met
   * - flow_hold
     - hold slack at the fast corner, 5% derate
     - at least 0 ns
     - 0.218
     - 0.218
     - no corner
     - routed logic (OpenROAD)
     - met
   * - flow_drc
     - routing DRC violations
     - at most 0
     - 0
     - 0
     - no corner
     - routed logic (OpenROAD)
     - met
   * - flow_antenna
     - antenna violations after routing
     - at most 0
     - 0
     - 0
     - no corner
     - routed logic (OpenROAD)
     - met
   * - model_row_time
     - row transfer time of the Python model, from the OTA's block runs at the corner
     - at most 2 us
     - 1.669
     - 1.531
     - ss_hot
     - model
     - met on the schematic
   * - released_decisions
     - comparator clocks during calibration that found the reset switch open
     - at most 0
     - 0
     - 0
     - tt
     - schematic, extracted core
     - met on the schematic
   * - follower_spread
     - spread of the held level minus the bus at the dark level, outside the calibration loop
     - at most 0.8 mV
     - 0.6153
     - 0.6116
     - ss_hot, sigma of 20 samples
     - schematic, extracted core
     - met on the schematic
   * - noise_every_code
     - output noise at 105 C, the largest of trim codes 1, 16 and 30, .noise estimate; a correlated double sampling read is sqrt(2) times it
     - at most 0.85 mV
     - 0.7629
     - 0.6532
     - ff_cold temp=105
     - schematic, extracted core
     - met on the schematic
   * - dac_filter_noise
     - output noise of the trim DAC's bias filter resistor at code 1, where the DAC's difference is largest; it must be simulated, since a kit resistor that ngspice makes noiseless would flatter every noise figure
     - at least 0.01 mV
     - 0.05763
     - 0.07613
     - ss_cold temp=105
     - schematic, extracted core
     - met on the schematic
   * - droop
     - held level at full scale, change over the converter's 1.5 us window with the amplifier reset one clock behind the hold
     - -0.25 to 0.25 mV
     - -0.02673
     - -0.01149
     - ss_hot
     - schematic, extracted core
     - met on the schematic
   * - droop_fast_hot
     - held-level droop over the converter's window at fast process, 1.98 V and 105 C, where the hold leaks most
     - -0.25 to 0.25 mV
     - -0.01749
     -
     - ff_cold temp=105 vdd=1.98
     - schematic, extracted core
     - met on the schematic
   * - dark_after_full
     - dark row after a full-scale row, released 1 us (5 clocks) after row_sample rises, its bus level less the first dark row's; the limit is 1/512 of the 0.5 V swing
     - -0.98 to 0.98 mV
     - 0.1013
     - 0.0257
     - ss_hot
     - schematic, extracted core
     - met on the schematic
   * - offset_sigma
     - residual column offset after calibration, 1 sigma, which the comparator's own offset sets
     - at most 1 mV
     - 1.409
     - 1.276
     - ff_cold, sigma of 20 samples
     - schematic, extracted core
     - missed on the schematic
   * - bus_offset_spread
     - column offset at the bus: spread of the calibrated dark level at the bus about its mean, the follower's common shift, 1 sigma (reported)
     - reported
     - 1.313 to 1.527
     - 1.451
     -
     - schematic, extracted core
     - measured on the schematic (stretch)

Drawn core
~~~~~~~~~~

From ``signoff run signoff/core.toml`` (its output folder build/signoff/core, verdict PASS).

.. list-table::
   :header-rows: 1
   :widths: 12 30 10 8 10 10 10 10

   * - Row
     - Description
     - Limit
     - Worst
     - Typical
     - Where
     - Source
     - Status
   * - ota_gain_top
     - open-loop gain with the output at the top of the swing (1.25 V) and both inputs at 0.75 V
     - at least 74 dB
     - 80.63
     - 96.14
     - ss_hot
     - extracted layout
     - met
   * - dac_step
     - mean change of the fold_a minus fold_b current per code
     - 0.4 to 0.6 uA
     - 0.4765
     - 0.4986
     - ss_cold
     - extracted layout
     - met
   * - dac_step_min
     - smallest change per code
     - at least 0.4 uA
     - 0.4737
     - 0.4953
     - ss_cold
     - extracted layout
     - met
   * - dac_step_max
     - largest change per code
     - at most 0.6 uA
     - 0.5141
     - 0.499
     - ff_cold
     - extracted layout
     - met
   * - dac_monotonic
     - 1 when every step is positive
     - at least 1
     - 1
     - 1
     - tt
     - extracted layout
     - met
   * - dac_filter_pole
     - pole of the low-pass filter on the DAC units' gate bias
     - at most 10 kHz
     - 6.935
     - 5.617
     - ff_cold
     - extracted layout
     - met
   * - dac_bypass_settle
     - units' gate bias within 1 mV of its filtered value after pwr_ok, bypass closed, 1 us supply ramp
     - at most 2.4 us
     - 1.913
     - 1.455
     - ss_cold
     - extracted layout
     - met
   * - dac_bypass_step
     - step on the units' gate bias when the bypass opens
     - -1 to 1 mV
     - -0.5926
     - -0.4673
     - ff_cold
     - extracted layout
     - met
   * - feedback_injection
     - untrimmed reset-switch charge onto Cf from one release, at the output
     - -1.2 to 1.2 mV
     - -0.708
     - -0.708
     - tt
     - extracted layout
     - met
   * - feedback_on_resistance
     - reset-switch on-resistance at 0.75 V
     - at most 4 kOhm
     - 1.76
     - 0.7504
     - ss_hot
     - extracted layout
     - met

.. end rows

Every binding row of the specification is met in these runs. One row of the project's own is missed and stands in signoff/pending: the calibrated offset's sigma is 1.13 to 1.41 mV against 1.0 mV, because the release step after calibration, outside the loop, spreads by 0.8 to 1.3 mV sigma on its own while the comparator's own offset is 0.63 to 0.68 mV sigma (comparator_offset bench, 20 samples at each corner). Two stretch rows are missed and gate nothing: the row time is 1.69 us at ss_hot against the 1 us stretch, and the output noise is 0.763 mV at ff_cold and 105 C (code 1) against the 0.6 mV stretch (a .noise estimate). The noise rows take the largest of trim codes 1, 16 and 30, and include the DAC filter resistor's own noise. The bus buffer's p-well to deep n-well junction is a linear 240 fF estimate, not the kit's pw2dn diode, whose cell moved the follower's level by 47 mV and stalled the transient at ss_hot; with the kit's junction parameters and no series resistance the row times match the linear capacitor's (doc/failures.rst, Deep n-well diode model in transient). That item stays open in signoff/pending. The sample_hold, comparator and bus_buffer are simulated from their schematics with estimated wire loads.

Model
-----

model/ computes the row transfer as charge sharing at the word line's edge, slewing at the OTA's measured slew rate, and single-pole settling with finite gain, tau = NG/(A w0) with the noise gain NG = (Cb + CD + Cin + Cf)/Cf, settled to 1/512 in tau ln(512). It adds the residual offset from the trim step, the comparator's offset, the switch charge and the follower's spread, and the output noise from the noise gain, the load and the OTA's excess factor. The model bench (``python3 -m measure.model_bench``) takes gm, the open-loop gain over the swing, the slew current and the capacitances from short runs of the channel core at each corner, and compares the model's row time with its own transistor transfer run. The long records (INL over 256 charges, the offset over 2,000 columns and the calibration over supply ramps from 1 us to 10 ms) are in doc/model_records.rst, from ``make model-records`` at tt. There the model gives an INL of 0.003% from the measured open-loop gain over the swing, a residual offset at the hold of -3.0 to 3.1 mV at 3 sigma over 2,000 columns with no cal_error, and cal_done 6.20 us after supply valid for every ramp. The transistor channel's INL of 0.007% at tt is larger than the model's, because the model holds only the OTA's finite gain and leaves out the hold and the follower.

Drawn core
----------

.. image:: ota.png

.. image:: trim_dac.png

.. image:: feedback.png

.. image:: core.png

The ota, trim_dac and feedback are drawn by layout/draw_core.py, which places them in one cell, core, with hand-drawn straps: Cf left of the OTA with its met4 top-plate riser running straight to the OTA's inn trunk, out on met4 round the OTA's side, and the trim DAC above the OTA, mirrored so that its met3 fold_a, fold_b and vbn outputs come straight down onto the OTA's trunks. Each leaf and the core are checked in ``signoff run signoff/core.toml`` (DRC, LVS and extraction, the feedback leaf's with wire resistance). The sample_hold, comparator and bus_buffer are not drawn yet, and the bus buffer's p-well to deep n-well junction is a linear 240 fF estimate in its schematic, not the kit's pw2dn diode.

.. image:: flow_routed.png

The control logic goes through the kit's OpenROAD flow on sky130_fd_sc_hd (flow/run_flow.sh) at 5 MHz, timed at the slow and fast Liberty with a 5% derate. The routed block is shown above.
