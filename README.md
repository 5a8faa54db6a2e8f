# Jalcar

Jalcar is one column readout channel for a 256-row passive-pixel CMOS image sensor on SKY130 (sky130A, 1.8 V devices). A folded-cascode charge amplifier holds the column bitline at a virtual ground of 0.75 V and turns the charge of the selected pixel into voltage on a 20 fF feedback capacitor, 8 uV for each electron. A sample-and-hold keeps the settled level and a body-tied source follower drives it onto the 2 pF column bus. At every power-up the channel calibrates its own column offset: the amplifier is reset and released with every pixel off, a StrongARM comparator compares the held level with a second hold capacitor that samples the reference, and a 5-bit successive-approximation search in SystemVerilog sets a current trim DAC in the amplifier's folding nodes. The channel works over 1.62 to 1.98 V and -40 to 105 C.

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
                                                                        (rst, sample, cmp_clk, cal_done)
  iref 5 uA, vref 0.75 V, clk 5 MHz and pwr_ok come from the bench.
```

The second sample_hold on the amplifier output (the keeper) connects 2 pF whenever sample is low, so the amplifier sees the same load while a row is held. Without it a reset with the hold open leaves 43 degrees of phase margin.

| File | Contents |
|---|---|
| cells/ota.spice, trim_dac.spice, feedback.spice, sample_hold.spice, comparator.spice, bus_buffer.spice | the six leaf cells |
| cells/channel.spice | the channel, its kit sky130_fd_sc_hd drivers, and channel_core with the amplifier's gate and output as pins for the loop-gain and noise benches |
| rtl/jalcar_ctrl.sv, rtl/jalcar_ctrl_cosim.sv, rtl/jalcar_ctrl.spice | calibration sequencer and SAR, its one-vector wrapper for Verilator, and the d_cosim subcircuit with its bridges |
| benches/ | one ngspice deck for each bench, and the bench pixel and column loads |
| measure/ | row transfer time, INL and noise of each device group, from the records of the transfer, linearity and noise benches |
| doc/ | design review, design failures, the channel waveform and its plot script |

## Results

All figures are from schematic simulation: the last whole run of `signoff run signoff/jalcar.toml`, with 20 fixed-seed mismatch samples at tt for the offset rows, and `make offset-corners` for the same 20 samples at ss_cold, ss_hot and ff_cold. Nothing has been laid out or extracted yet. Transient runs are noiseless, so the offset figures leave out the amplifier noise that each reset release freezes on the bitline (see doc/design_review.rst).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| conversion gain, typical | 7.6 to 8.4 uV/e | 7.80 uV/e | tt | met |
| conversion gain, every corner | 6 to 10 uV/e | 6.57 to 9.29 uV/e | ss_hot, ff_cold | met |
| row transfer to 1/512 of 0.5 V | 2 us | 1.80 us | ss_hot | met (1 us stretch missed) |
| INL over 0.5 V | 0.5% | 0.63% | ss_hot | missed, pending |
| residual offset, mean and 3 sigma | +/-10 mV | -3.7 to 6.1 mV | every corner, 20 samples each | met |
| untrimmed offset, mean and 3 sigma | reported | -1.3 to 12.6 mV | tt | reported |
| calibration time | 10 us | 8.30 us | every corner | met |
| output noise at 105 C (.noise estimate) | 1 mV | 1.11 mV | ff_cold | missed, pending |
| power at 1.8 V, 27 C | 350 uW | 234 uW | ss_cold process | met |
| phase margin, reset | 60 deg | 68.1 deg | ff_cold | met |
| phase margin, read | 60 deg | 101.7 deg | ff_cold | met |
| bias start-up, 1 us and 100 us ramps | 2 us | 0.76 us | ss_hot, 1 us ramp | met |

The unlocked figures of the same run and of `make review` (schematic) are in doc/design_review.rst. The main waveform below is from `make channel` (schematic, tt): power-up, the 10-clock bias wait, five trials, then a dark row and a full-scale row.

![channel at tt](doc/channel_tt.png)

## Use

The project needs the machine's ngspice 45 with XSPICE, Verilator, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending, which lists what is not met or not built yet.

Run the whole channel at typical and redraw its waveform:

    make channel

Pass the tests (the measurement code's unit tests, the review benches, the offset rows under mismatch at the other corners, then `signoff run` on every corner with the planted fault, and the pending list):

    make test

Both install the Python packages of requirements.txt first. `.ci/run` also installs the system packages and calls `make test`.

## Verification

signoff/jalcar.toml is a configuration of kind models. It includes the locked signoff/jalcar.limits.toml unchanged and names one deck for each bench. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 105 C) and ff_cold (1.98 V, -40 C), with high MIM and resistor models on the slow corners and low on the fast one. Transient benches use gear integration with chgtol of 1e-17, because a charge error on the summing node reaches the output divided by Cf. The transfer and linearity benches measure the gain first and rescale their pixel charge to a 0.5 V swing at each corner. The planted fault tests/faults/follower_body_to_vss.patch ties the follower's body to vss and must fail the typical conversion gain.
