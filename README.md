# Jalcar

Jalcar is one column readout channel for a 256-row passive-pixel CMOS image sensor on SKY130 (sky130A, 1.8 V devices). A folded-cascode charge amplifier holds the column bitline at a virtual ground of 0.75 V and turns the charge of the selected pixel into voltage on a 20 fF feedback capacitor, 8 uV for each electron. A sample-and-hold keeps the settled level and a body-tied source follower drives it onto the 2 pF column bus. At every power-up the channel calibrates its own column offset: with every pixel off and the amplifier held in reset, a StrongARM comparator compares the held level with a second hold capacitor that samples the reference, and a 5-bit successive-approximation search in SystemVerilog sets a current trim DAC in the amplifier's folding nodes, three clocks a trial; the amplifier is released after the last decision. The DAC's gate bias passes a low-pass filter, bypassed by the logic's bias_fast through the bias wait, and the comparator is parked between decisions so that it draws nothing from the holds. The channel works over 1.62 to 1.98 V and -40 to 105 C.

## Block diagram

```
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
  iref 5 uA, vref 0.75 V, clk 5 MHz and pwr_ok come from the bench.
```

The second sample_hold on the amplifier output (the keeper) connects its 3.35 pF whenever sample is low, so the amplifier sees the same load while a row is held. Without it a reset with the hold open left 43 degrees of phase margin (schematic, 2 pF holds).

| File | Contents |
|---|---|
| cells/ota.spice, trim_dac.spice, feedback.spice, sample_hold.spice, comparator.spice, bus_buffer.spice | the six leaf cells |
| cells/core.spice | the drawn core: ota, trim_dac and feedback as one cell |
| cells/channel.spice | the channel (the core cell beside channel_core, which holds the kit sky130_fd_sc_hd drivers, the holds, the comparator and the bus driver), and channel_open, the leaves apart with the OTA's gate and output as pins and the core's straps as capacitors, for the loop-gain, model and reset_switch benches |
| rtl/jalcar_ctrl.sv, rtl/jalcar_ctrl_cosim.sv, rtl/jalcar_ctrl.spice | calibration sequencer and SAR, its one-vector wrapper for Verilator, and the d_cosim subcircuit with its bridges |
| rtl/tb/ | the self-checking Icarus testbench around a behavioural model of the analog side, the reset test, and their runner (the logic bench) |
| flow/ | the OpenROAD flow of the logic on sky130_fd_sc_hd (run_flow.sh, its configuration, SDC and timing script), the report reader and the picture of the routed block |
| model/ | the Python model of the channel (row transfer, offset, noise, linearity, calibration timing) and its long records |
| layout/draw_core.py, layout/plot_core.py | the klayout.db script that draws ota, trim_dac and feedback into build/gds/ and places them, strapped by hand, in the core cell, and the one that draws their pictures in doc/ |
| benches/ | one ngspice deck for each bench, and the bench pixel and column loads |
| measure/ | row transfer time and drift, INL, noise of each device group and the loop's phase margin, from the records of the transfer, linearity, noise and stability benches; the model bench; the release charge under a common process shift; the datasheet's table |
| signoff/ | jalcar.toml (the channel) and core.toml (the drawn core), with their locked limits and the pending list |
| crossings/ | the three crossing corners, outside CI (doc/crossings.rst) |
| doc/ | the datasheet with its curves, the model's records, design review, design failures, crossings, the drawn leaves and core, and the plot scripts |

The feedback block holds Cf (a 2.965 um square cap_mim_m3_1 with about 0.67 fF of drawn wiring beside it), one lvt nfet reset gate of 2.4/0.15 and a 1.03/0.225 dummy on rst_b, both in a p-well of their own tied to vref over deep n-well, and the inverter that makes rst_b. The OTA has input cascodes and a gain-boosted nfet output cascode; the trim DAC is 31 separate 0.5/13 units of 0.25 uA on a gate bias of their own, a step of 0.5 uA between fold_a and fold_b. That gate bias comes from 32 diode units at 8 uA through 2.4 MOhm of high_po poly onto about 12 pF of lvt gates and MIM (a pole of 4.6 to 6.9 kHz), with an lvt bypass across the resistor while bias_fast is high. The OTA's tail (186/4) mirrors vbn directly, and the comparator's input pair is 32/6 in four fingers with its tail parked at vdd while its clock is low. The bus buffer carries a second 80/1 gate on ref_hold, with drain, source and body on the bus, so comparator kickback sees equal inputs. Each sample_hold has a wide lvt gate (6/0.15 and 12/0.35) between two 0.5 kOhm high_po resistors, because the hold is the OTA's compensation capacitor and that resistance, steadier over the corners than the gate's own, sets the reset loop's lead zero.

![ota](doc/ota.png) ![trim_dac](doc/trim_dac.png) ![feedback](doc/feedback.png) ![core](doc/core.png)

The core cell places the feedback block left of the OTA, with Cf's top plate strapped on met4 straight to the OTA's inn trunk and out on met4 round the OTA's side, and the trim DAC above the OTA, mirrored so that its met3 fold_a, fold_b and vbn outputs come straight down onto the OTA's trunks.

## Results

The full reference is doc/datasheet.rst, with every row, its source and its curves. The figures are from the last whole run of `signoff run signoff/jalcar.toml`: the schematic channel with the drawn core cell simulated from its flat extraction (wire capacitance) and the kit driver cells from their layout, 20 fixed-seed mismatch samples at each of the four corners for the offset rows and the follower's spread. Transient runs are noiseless, and the noise figure is a .noise estimate. The model rows compare the Python model with the transistor transfer deck at each corner, and the logic and flow rows have no analog corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| conversion gain, typical | 7.6 to 8.4 uV/e | 7.87 uV/e | tt | met |
| conversion gain, every corner | 6 to 10 uV/e | 6.67 to 9.35 uV/e | ss_cold, ff_cold | met |
| row transfer to 1/512 of 0.5 V, on the bus | 2 us | 1.69 us | ss_hot | met (1 us stretch missed) |
| INL over 0.5 V | 0.5% | 0.085% | ff_cold | met |
| residual offset at the hold, mean and 3 sigma | +/-10 mV | -4.7 to 4.6 mV | tt, ff_cold; every corner, 20 samples each | met |
| residual offset at the hold, sigma (project row) | 1.0 mV | 1.41 mV | ff_cold; 1.13 mV at ss_cold, 1.28 at tt, 1.19 at ss_hot | missed, in signoff/pending |
| untrimmed offset, mean and 3 sigma | reported | -7.6 to 7.1 mV | every corner, 20 samples each | reported |
| calibration time | 10 us | 6.10 us | every corner | met |
| output noise at 105 C, largest of codes 1, 16 and 30 (.noise estimate) | 1 mV | 0.763 mV | ff_cold, code 1 | met (0.6 mV stretch missed) |
| the same against what a CDS read needs (project row) | 0.85 mV | 0.763 mV | ff_cold, code 1 | met |
| DAC filter resistor's own noise at code 1 (project row, .noise estimate) | above 0.01 mV | 0.058 mV | ss_cold, ss_hot | met |
| held-level droop over the converter's 1.5 us window (project rows) | +/-0.25 mV | -0.027 mV | ss_hot; -0.017 mV at ff, 1.98 V, 105 C | met |
| dark row released 1 us after a full-scale row's hold ends, less the first dark row, on the bus (project row) | +/-0.98 mV | 0.101 mV | ss_hot; 0.026 mV at tt | met |
| power at 1.8 V, 27 C | 350 uW | 264 uW | ss_cold process | met |
| phase margin, reset | 60 deg | 68.1 deg | ss_cold, keeper | met |
| phase margin, read | 60 deg | 85.2 deg | ss_cold, hold tracking | met |
| bias start-up, 1 us and 100 us ramps, iref at 5 uA before the supply ramps | 2 us | 0.89 us | ss_hot, 1 us ramp | met; with iref ramping up with the supply it fails 2 us at ss_hot |
| comparator clocks with rst low during calibration (project row) | 0 | 0 | every corner | met |
| follower spread, sigma of held level minus bus (project row) | 0.8 mV | 0.62 mV | every corner, 20 samples each | met |
| column offset at the bus, sigma about the mean (project row) | reported | 1.53 mV | ff_cold, 20 samples each | reported |
| model row time against the transistor transfer | 15% | 6.7% | ff_cold | met |
| model's own row time (project row) | 2 us | 1.67 us | ss_hot | met |
| logic bench, failed checks and searches checked | 0, at least 32 | 0 of 89 | no corner (Icarus) | met |
| unknown outputs after reset (Icarus) | 0 | 0 | no corner | met |
| flow setup and hold slack, 5% derate | 0 ns | 38.52 ns slow, 0.218 ns fast | sky130_fd_sc_hd Liberty | met |
| flow routing DRC and antenna violations | 0 | 0 and 0 | routed logic | met |

The column offset at the bus is taken per sample from bus_dark_mv, the calibrated dark level at the bus minus vref. Its mean is the follower's level shift, -530 mV at ss_cold to -437 mV at ss_hot, which is common to every column. The column offset at the bus is the spread about that mean: 1.31 to 1.53 mV sigma, 3.9 to 4.6 mV at 3 sigma, over 20 samples at each corner. The held level drifts by 0.0005 to 0.16 mV/us while the amplifier tracks (transfer bench, drift_mv_per_us, the most at ss_hot), with gmin at 1e-15.

The drawn core in `signoff run signoff/core.toml` (extracted leaves): zero DRC errors and an LVS match on each leaf and on the core cell; OTA open-loop gain at 1.25 V out 80.6 dB at worst (ss_hot) against 74 dB; DAC steps 0.474 to 0.514 uA over all 32 codes, monotonic; the DAC's bias filter pole at 4.6 to 6.9 kHz against 10 kHz, its gate bias within 1 mV 1.09 to 1.91 us after pwr_ok with the bypass closed and iref at 5 uA before the supply ramps (the logic opens it at 2.4 us) and a step of -0.59 to -0.31 mV when the bypass opens (trim_dac_bypass bench); feedback release charge -0.71 to +0.03 mV at the output and on-resistance 0.44 to 1.76 kOhm over the corners (reset_switch bench on the leaves with the core's straps, feedback extracted with wire resistance). `make release-robustness` moves the switch and its dummy together by +/-5 nm and the rst and rst_b couplings onto inn together by +/-10%; every case stays within -0.84 to +0.25 mV (doc/crossings.rst). The crossings of the specification's ranges were last run with the assembled core and the sample-and-hold's resistors and are recorded in doc/crossings.rst; every figure there is inside its limit, the reset margin at 1.62 V, 105 C on low MIM (60.8 degrees) the closest.

The unlocked figures of the same run and of `make review` are in doc/design_review.rst. The main waveform below is the channel bench at tt from the last whole run (schematic channel with the extracted core): power-up, bias_fast falling 2.4 us after pwr_ok, five trials in reset, the release after cal_done at 7.05 us, then a dark row, a full-scale row and a second dark row.

![channel at tt](doc/calibration_tt.png)

## Use

The project needs the machine's ngspice 45 with XSPICE, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending, which lists what is not met or not built yet.

Run the whole channel at typical, with its calibration and three rows, and draw its waveform into build/channel_tt.png:

    make channel

Pass the tests (the measurement code's unit tests, the drawn core, the review benches, then `signoff run` whole on signoff/core.toml and signoff/jalcar.toml with their planted faults, and the pending list):

    make test

Both install the Python packages of requirements.txt first. `.ci/run` also installs the system packages and calls `make test`. `make layout` draws the core into build/gds/ (never committed), `make layout-png` redraws its pictures, `make crossings` runs the crossing corners once, and `make release-robustness` runs the release charge under a common process shift once. `make curves` reruns the channel benches at every corner and the logic's flow and redraws the datasheet's curves in doc/, `make datasheet` regenerates the datasheet's table from the last whole runs in build/signoff/, and `make model-records` runs the model's long records into doc/model_records.rst.

## Verification

signoff/jalcar.toml is a configuration of kind models. It includes the locked signoff/jalcar.limits.toml unchanged and names one deck for each bench. The drawn leaves, the core cell and the kit driver cells are [[cell]] entries with their layout, so the channel benches simulate the core's flat extraction, straps included, and the loop-gain, model and reset_switch benches, which open the loop at the OTA's gate, simulate the leaves' own extractions (the feedback leaf with wire resistance) with the straps' extracted capacitance added. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 105 C) and ff_cold (1.98 V, -40 C), with high MIM and resistor models on the slow corners and low on the fast one. Transient benches use gear integration with chgtol of 1e-17, because a charge error on the summing node reaches the output divided by Cf, and every simulation runs with gmin of 1e-15, so that leakage and not the solver's conductance sets every drift. The transfer and linearity benches measure the gain first and rescale their pixel charge to a 0.5 V swing at each corner. The transfer bench then keeps the hold through the converter's 1.5 us window with the amplifier reset one clock behind it and prints the held level's change over it (droop_mv). The noise bench runs the read configuration at trim codes 1, 16 and 30, with a noiseless 1e12 H choke as the dc path across Cf, prints each code's noise and the largest as noise_mv, and splits the worst code's noise into device groups, among them the DAC filter's resistor. The stability bench breaks the loop at the OTA's inverting gate and forms the loop gain there from a voltage and a current injection (measure/loop_gain.py), because the input pair's gate loads the bitline, in both hold states of the reset and read configurations at trim codes 0, 16 and 31, and prints the lowest margin of each configuration. The channel bench keeps the full-scale row's hold through the converter's window, releases a second dark row 1 us after row_sample rises, and prints its level on the bus less the first dark row's (dark_after_full_mv). The calibration bench prints bus_dark_mv, the calibrated dark level at the bus minus vref, for each mismatch sample. The start-up bench times the channel's whole supply current to 1% of its final value, which covers the OTA's bias and everything mirrored from it. The planted fault tests/faults/follower_body_to_vss.patch ties the follower's body to vss and must fail the typical conversion gain.

Three command benches run beside the decks. The model bench (measure/model_bench.py) runs short block runs of the channel core at the corner for the OTA's gm, open-loop gain over the swing, slew current and capacitances, computes the Python model's row time and runs its own transistor transfer deck, and prints their difference (model_agreement) and the model's row time, which a row of the project's own holds to 2 us. The logic bench (rtl/tb/run_logic.py) runs the self-checking Icarus testbench, with a calibration for every final code, both rails with cal_error, a pwr_ok drop in mid search and the hand-over at cal_done, and the reset test that counts unknown outputs. The flow bench (flow/run_flow.sh) takes rtl/jalcar_ctrl.sv through OpenROAD-flow-scripts on sky130hd at 5 MHz with the slow and fast Liberty and a 5% derate, and prints the setup and hold slack and the routing DRC and antenna counts. The planted faults tests/faults/ota_tail_half.patch (the OTA's tail mirror at half its ratio, in the schematic and the drawing together) must fail the row transfer and the model's row time, and tests/faults/rtl_decision_polarity.patch (the search's decision inverted) must fail the logic bench.

signoff/core.toml is a configuration of kind analog for ota, trim_dac, feedback and the core cell that places them. It includes the locked signoff/core.limits.toml, runs DRC, LVS and extraction on build/gds/ (the feedback leaf with wire resistance), and holds the project's rows on each leaf: the OTA's gain at the top of the swing (benches/core_ota.spice), the DAC's step and monotonicity (benches/core_trim_dac.spice), and the feedback block's release charge and on-resistance inside the channel (benches/reset_switch.spice). The planted fault tests/faults/reset_drain_off_inn.patch leaves the reset switch's drain off the summing node in the drawing and must fail LVS.

`signoff` is the project's sign-off command; only a last line of SIGNOFF PASS is signed off. signoff/pending lists what is not met or not built yet: at present the calibrated offset's sigma (offset_sigma, 1.41 mV at worst against 1.0 mV) and the follower's deep n-well junction, which is a linear estimate and not the kit's diode.
