# Benches

Every deck here is plain ngspice and gets its models, corner, supply and cells from `signoff`. The channel decks instantiate `channel` from `netlist/channel.spice` through the fixture files, with the shared `bias` beside it, and the block decks wire the leaves from `cells/` themselves. Decks marked CI are benches of `signoff/channel.toml` or `signoff/core.toml` and run on every landing. Design-time decks are run by hand while a block is being sized, and no row depends on them.

| File | What it measures | Run |
|---|---|---|
| `event_5fc.spice` | 5 fC event with the reset at two arrival phases 2.5 ns apart against the clock, recovery of each phase and the worse one, and the shaper step at the mask release | CI, `channel.toml` |
| `event_100fc.spice` | 100 fC event with the reset, recovery and the shaper step at the mask release | CI, `channel.toml` |
| `release_mismatch.spice` | 5 fC event with the reset under 10 fixed-seed mismatch samples at tt, recovery of each sample | CI, `channel.toml` |
| `pair_20fc.spice` | Two 20 fC events 200 ns apart, width error of the second against the first | CI, `channel.toml` |
| `widths.spice` | Rising-edge widths at 5, 10, 20, 50 and 100 fC, encoded events, falling steps, and the upper tap's depth against the 5 fC peak (`upper_clearance_pct`) | CI, `channel.toml` |
| `peaking.spice` | Peaking time of a 20 fC event with the reset disabled | CI, `channel.toml` |
| `late_events.spice` | A 100 fC event placed 3 ns before S2 and S3 open, and the recovery after it | CI, `channel.toml` |
| `straddle.spice` | A run that finds the mask release after a 100 fC event, then a 15 fC event placed to straddle it: hits after its arrival, and the lower comparator's lead on the release (fails without one) | CI, `channel.toml` |
| `noise.spice` | Noise charge from `.noise` at the quiescent point of the whole channel | CI, `channel.toml` |
| `core_noise.spice` | Noise charge of the core with both discriminators as load | CI, `core.toml` |
| `bias_ramp.spice` | The drawn bias alone from a 100 ns supply ramp with one channel's diode loads and route estimates, time until every output stays within 1% of its final current, and that current | CI, `core.toml` |
| `thresholds.spice` | Both thresholds against 1.5 and 3.5 fC from a slow current ramp into the summing node, and the comparators that are high before the ramp; nominal at four corners and 30 mismatch samples at tt | CI, `channel.toml` |
| `power.spice` | Supply power over 1 us with one 20 fC event | CI, `channel.toml` |
| `csa_loop.spice` | CSA loop phase margin (Tian probe), open and in reset with S1's gate at its bootstrapped drive, biased from the bias cell, the open-loop gain at 1 MHz with the channel's loads, and the output sink's current and the margin to saturation of both sink devices | CI, `channel.toml` |
| `supply_step.spice` | Idle channel with its sequencer: a 20 mV step on vdd up and then down, and a 20 mV step of the channel's ground with its supply riding on it against the bench's reference and clock, each with a 1 ns edge; hits after each step and the largest move of the shaper (against vbl for the ground step) and of the CSA output | CI, `channel.toml` |
| `shaper_loop.spice` | Shaper op-amp loop phase margin (Tian probe), open and in reset, biased from the bias cell, and the distance of `reset_plate` from the output at the operating point | CI, `channel.toml` |
| `disc_gain.spice` | The lower discriminator's first stage with its pair balanced on the lower tap: its low-frequency differential gain, bandwidth and the smallest margin to saturation of its devices | CI, `channel.toml` |
| `bias_startup.spice` | Bias settling after a 10 us supply ramp, with a diode load and a route estimate on every output | CI, `channel.toml` |
| `power_up.spice` | The whole channel from a 10 us supply ramp, idle with the reset pins and the mask held low, time after the ramp until the shaper stays within 1 mV of its final baseline with both comparators low | CI, `channel.toml` |
| `../model/front_end.spice` | CSA and shaper after 5 fC with every switch open, in the channel's wiring, for the model's CSA and shaper parameters | CI, through the `model` bench |
| `../model/discriminators.spice` | Both discriminators with the bias and the ladder, trip levels from a slow ramp and delays at six input slopes (0.25 to 25 mV/ns) | CI, through the `model` bench |
| `../model/channel_widths.spice` | The whole channel with its sequencer at 5, 10, 20, 50 and 100 fC, the transistor widths that the model is held to and the discriminators' delays in the channel | CI, through the `model` bench |
| `disc_delay.spice` | The discriminator alone, biased from the bias cell, with `sig` stepping in 1 ns from a 0.80 V baseline to 2 mV past a threshold 6 mV under it: delay from the crossing to `cmp` and to `hit` | CI, `core.toml` |
| `channel_event_5fc.spice` | `event_5fc` on the whole channel cell as extracted (`channel` from the layout of `layout/channel.tcl`), recovery at the worse of two phases | CI, `channel_layout.toml` |
| `ladder_taps.spice` | The ladder alone from an ideal 0.80 V reference: distances of `vtl` and `vth` from `vbl`, their ratio and the ladder current | CI, `core.toml` |
| `csa_step.spice` | CSA step response, Rf*Cf decay and the charge left at `in` by the S1 release | Design time, by hand |
| `shaper_step.spice` | Shaper step response and release step from a stand-in CSA source | Design time, by hand |
| `disc_trip.spice` | Discriminator trip points, delays at small overdrive and the mask latch | Design time, by hand |
| `reset_sweep.tcl` | Runs `event_100fc` at both slow corners for S1 widths 2 to 7 and ShaperLag 2 and 3, each lag from its own d_cosim library (`make sweep`, `doc/reset_sweep.rst`) | By hand, when the reset or its counts change |
| `crossings.tcl` | Runs the shortest bench of each block at the crossings of the supply, temperature and passive corners (`make crossings`) | By hand, before the corners are closed |

The `model` bench (`model/characterise.tcl`) writes its three decks into its run folder with the corner's models and cells that `signoff` gives it, fits the model's parameters to their waveforms (`measure/fit.tcl`) and runs the model at 5 fC. The `logic` bench (`model/logic.tcl`) and the `flow` bench (`flow/run.tcl`) run no ngspice and have no corner.

The files `fixture.spice`, `fixture_channel.spice`, `fixture_dut.spice`, `fixture_sequencer.spice`, `bias_routes.spice` and `event_runs.spice` are included by the channel decks and are not run alone. `fixture_dut.spice` places the channel with its loads and the shared bias; `fixture_channel.spice` adds `netlist/channel.spice` to it, and `channel_event_5fc` takes `channel` from the extraction instead. `bias_routes.spice` holds the estimated routes from the shared bias to the channel's edge, which every deck with a bias cell places. The fixture injects the test charge through a cap_cmim from a step with a 1 ns edge, scaled by the corner's MIM capacitance so that the charge is exact, and co-simulates the sequencer through d_cosim with a 200 MHz clock whose first edge is at 2 ns. The reset pins are set once in `fixture_sequencer.spice` (delay 0, width 7), and the other counts of the sequencer are the defaults of `rtl/sequencer.sv` (ShaperLag 3, MaskHold 3), and a deck that runs without the reset sets its own width of 0.

## Notes

- Recovery moves in 5 ns steps with the clock edge that first sees `cmp_upper`, so the two phases of `event_5fc` bound the worst phase to within 2.5 ns.
- The operating point cannot charge S1's boost capacitor, so `csa_loop` holds S1's gate at 0.8 vdd above `sw` in its reset runs, close to the 0.85 V that the event transients reach at ss_1v08_m40. Each run prints the gate drive (`reset_switch_vgs_op`) and the bias current (`bias_ua`) that it used.
- `csa_loop` reads the output sink's current and the margins to saturation of the sink M6 and its cascode M5 (`sink_ua`, `sink_device_margin_mv`, `sink_cascode_margin_mv`, drain-source voltage less the model's saturation voltage, and `sink_margin_mv`, the smaller) from probe copies whose terminals follow the extracted nodes, because extracted devices are renumbered and give no operating-point figures by name. The open-loop gain is -v(amp_out)/v(in) in the run with the voltage injection at the output.
- `disc_gain` reads the first stage's margins and tail current from probe copies of M1, M2, MT1, M3, M4 and MT4 in the same way, since the discriminator is extracted as well.
- `widths` takes the 5 fC peak from a run with the reset disabled, because closing S2 and S3 can cut the peak short or dip below it.
