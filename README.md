# Begrise

Begrise is a time-variant read-out channel for drift-tube muon detectors in
IHP SG13G2. A charge-sensitive amplifier (CSA) and an active CR-RC shaper feed
two continuous-time discriminators whose taps sit 6 and 16 mV below the
shaper baseline, where they fire at 1.5 and 3.5 fC, 30% and 70% of the 5 fC
peak, at the typical corner. The time
between their rising edges encodes the charge, from about 12.0 ns at 5 fC down
to under 1.5 ns at 100 fC. Once the upper discriminator has fired, a
SystemVerilog sequencer shorts the CSA and shaper capacitors and masks both
discriminators, so the channel is ready again 82 to 117 ns after the charge
instead of waiting for the 380 ns tail of a time-invariant shaper. The
method follows "Time-Variant Front-End Read-Out Electronics for High-Data-Rate
Detectors" (Sharifi et al., Electronics, 2021), Sections 3.1 and 3.2.

```
            Cf 400f, Rf 4.7M rhigh, S1            C2 2x100f, S3
            +----||----/\/\----+                 +---||---+
            |                  |    C1 13x100f R1 |  R2    |       +------------+
 in --+-----+--[csa_amp]-------+--csa--||--/\/\--+--/\/\--+--out--| disc lower |--> hit_lower
 10p  |        NMOS in, folded          S2 across R1     |       +------------+
 Cd   = Cinj   cascode                       [shaper_amp]-+       | disc upper |--> hit_upper
      |                                      vbl (+ input)        +------------+--> cmp_upper
 test step                                                          vtl   vth   mask
                 [bias]  beta multiplier, start-up, four 10 uA sinks   [ladder] rppd off vref
                 [sequencer]  cmp_upper -> delay -> rst_amp (S1), rst_shaper (S2, S3), mask
```

## Results

Every leaf is drawn by `layout/generator.tcl` from its part list
(`layout/core.tcl`, `layout/discriminator.tcl`, `layout/ladder.tcl`,
`layout/bias.tcl`), and `layout/channel.tcl` places one channel's leaves in
the channel cell (`doc/layout.md`). The bias stands outside the channel,
which takes one reference current for each block at its edge. The channel
benches simulate the charge amplifier, the shaper, the ladder and the bias
as extracted from their layout and the discriminator from its schematic
(`signoff/pending`, drawn_discriminator_benches), joined by the route loads
that the channel cell's extraction gives, so `signoff` labels these figures
"on the schematic". `signoff/channel_layout.toml` simulates the whole
channel cell as extracted: recovery after 5 fC is 101.8 to 119.3 ns at the
four corners against 150 ns. The figures come from `.ci/run` on a clean
clone of commit df34bb3 with `../shared` beside it and an empty HOME,
read from `build/signoff/channel/spec/values.csv`; the runs of 2e4fb19,
342c257 and 889e918 gave the same values. It exited 0 with SIGNOFF OPEN on
channel (41 of 42 spec rows met, supply_step_move in `signoff/pending`, 4 of
4 planted faults caught, both limits files equal to the lock), SIGNOFF PASS
on channel_layout and SIGNOFF PASS on core. It took 31.4 minutes on 8 cores
and 186 CPU minutes (2e4fb19: 33.0 and 197; 342c257: 34.4 and 205; 889e918:
28.3 and 168), so we expect 85 to 103 minutes on 2 cores, inside CI's 120.
The datasheet (`doc/datasheet.md`), built by `make datasheet` from the run
of 2e4fb19, whose values.csv files are identical to those of df34bb3,
gives every row with its least, typical and greatest figure.

Areas from the same runs (signoff's CELL.area_um2, GDS bounding boxes, um2): `csa_amp` 52,337,
`csa_feedback` 11,604, `shaper_amp` 17,406, `shaper_network` 7,551,
`discriminator` 16,674, `ladder` 10,262, `bias` 4,917, and the channel cell
190,210 (547.3 by 347.6 um), against an aim of 0.12 mm2 that stands in
`signoff/pending`.

| Figure | Limit | tt_1v20_27 | ss_1v08_m40 | ss_1v08_125 | ff_1v32_125 |
|---|---|---|---|---|---|
| Recovery after 5 fC, worse of two clock phases (ns) | at most 150 | 106.8 | 116.8 | 116.8 | 99.3 |
| Recovery after 100 fC (ns) | at most 150 | 86.8 | 86.8 | 86.8 | 86.8 |
| Pair width error, 20 fC 200 ns apart (%) | at most 5 | 0.63 | 1.11 | 0.56 | 0.06 |
| Peaking time, 20 fC, no reset (ns) | 36 to 68 | 51.6 | 62.5 | 63.7 | 43.2 |
| Noise charge, .noise estimate (fC rms) | at most 0.25 | 0.162 | 0.141 | 0.198 | 0.202 |
| Lower threshold error, 3 sigma about the mean of 30 samples (fC) | within 1 | -0.75 to 0.63 |  |  |  |
| Upper threshold error, 3 sigma about the mean of 30 samples (fC) | within 1 | -0.75 to 0.62 |  |  |  |
| Falling width steps, 5 to 50 fC | at least 3 | 3 | 3 | 3 | 3 |
| Width at 5 fC (ns) | 11.25 to 13.75 | 11.90 |  |  |  |
| Events encoded of 5 | 5 | 5 | 5 | 5 | 5 |
| Supply power at 1.2 V (mW) | at most 1.8 | 1.65 |  |  |  |
| CSA phase margin (deg) | at least 45 | 95.6 | 95.0 | 96.7 | 99.0 |
| Shaper phase margin (deg) | at least 45 | 66.3 | 68.7 | 68.6 | 63.9 |
| Bias settling after a 10 us ramp (us) | at most 10 | 0 | 0 | 0 | 0 |
| Model 5 fC width against the transistors (%) | at most 5 | 0.67 | 0.44 | 1.08 | 2.29 |
| Failures of the sequencer testbench around the model | 0 | 0 |  |  |  |
| Unknown outputs after reset in Icarus | 0 | 0 |  |  |  |
| Routing and antenna violations, stock flow | 0 | 0 |  |  |  |
| Setup and hold slack, slow Liberty, 5% derate (ns) | at least 0 | 1.67 and 0.12 | | | |
| Setup and hold slack, fast Liberty, 5% derate (ns) | at least 0 | 1.87 and 0.06 | | | |
| Shaper phase margin with S2 and S3 closed (deg) | at least 45 (own row) | 63.2 | 60.4 | 68.1 | 54.9 |
| CSA phase margin with S1 closed and boosted (deg) | at least 45 (own row) | 75.8 | 76.0 | 76.4 | 75.2 |
| CSA sink and sink cascode, smaller margin to saturation (mV) | at least 10 (own row) | 36.9 | 46.5 | 27.2 | 22.8 |
| CSA open-loop gain at 1 MHz with its loads | at least 300 (own row) | 627 | 706 | 410 | 423 |
| Discriminator first-stage gain | at least 5 (own row) | 7.62 | 6.82 | 6.11 | 7.03 |
| Nominal lower threshold error (fC) | within 0.5 (own row) | -0.07 | 0.09 | 0.13 | -0.23 |
| Nominal upper threshold error (fC) | within 0.5 (own row) | -0.14 | 0.20 | 0.28 | -0.43 |
| Model widths at 5 to 100 fC, worst charge (%) | at most 5 (own row) | 1.28 | 0.76 | 1.38 | 2.68 |
| Hits after a 20 mV supply step | 0 (own row) | 0 | 0 | 0 | 0 |
| Shaper move after a 20 mV supply step (mV) | at most 4 (own row, OPEN) | 3.39 | 3.04 | 3.15 | 4.39 |
| Baseline settled after a 10 us supply ramp (us) | at most 100 (own row) | 33.6 | 71.2 | 38.8 | 18.9 |
| Sequencer idle power, gate level (uW) | at most 60 (own row) | 45.1 |  |  |  |
| Misencoded events that the rejection rule accepts | 0 (own row) | 0 |  |  |  |
| Recovery after a 100 fC event in the release (ns) | at most 150 (own row) | 92.8 | 92.8 | 92.8 | 92.8 |
| Hits from an event straddling the mask release | 0 (own row) | 0 | 0 | 0 | 0 |
| 5 fC peak beyond the upper tap (%) | at least 10 (own row) | 33.4 | 26.9 | 25.3 | 39.1 |
| Release step after 5 fC (mV) | within 5 (own row) | -1.63 | -1.28 | -1.49 | -2.17 |
| Release step after 100 fC (mV) | within 5 (own row) | -2.00 | -1.43 | -1.75 | -2.73 |
| Recovery after 5 fC, 10 mismatch samples (ns) | at most 150 each (own row) | 101.8 to 111.8 |  |  |  |
| Supply power at every corner (mW) | 1.8 (stretch, printed) | 1.65 | 0.80 | 1.60 | 3.43 |

The threshold rows take 30 fixed-seed mismatch samples at tt_1v20_27, and
no comparator is high at idle in any of them. Power and the 5 fC width are
judged at tt_1v20_27 only, as the specification sets them. The logic and flow
rows have no analog corner and are printed under tt_1v20_27. The routed
sequencer draws 45.1 uW idle and 59.0 uW with an event every microsecond in
gate-level runs, so the channel with its sequencer draws 1.71 and 1.72
mW at tt. The supply must be sized for 3.45 mW a channel at ff_1v32_125,
where the bias current follows the fast process and the low rppd. The stretch
rows are printed and gate nothing: recovery within 100 ns is met after 100 fC
at every corner and after 5 fC at ff_1v32_125 only (99.3 ns; 106.8 to 116.8 ns elsewhere), and the width falls through
100 fC in all 10 mismatch samples. The core's DRC, LVS and extraction pass
(`SIGNOFF PASS core`).

The shaper op-amp folds its NMOS input pair at vbl into an NMOS mirror
referred to vss and drives an NMOS common-source output stage, so its output
no longer follows vdd near crossover, and the CSA's filtered bias gates sit
on the top plates of their MIM capacitors. A 20 mV step on vdd gives no hit
at any corner and moves the shaper 3.04 to 4.39 mV. The row allows 4 mV and stays
open in `signoff/pending` after four attempts, for 4.39 mV at ff_1v32_125:
the op-amp's larger mirror, which holds the locked threshold rows, is slower
than that of the first cut, which moved the shaper 2.6 to 3.2 mV
(`doc/design_failures.rst`). The straddle bench finds the corner's mask
release in a first run and places a 15 fC event to straddle it, and fails
when the lower comparator is not high at the release. `supply_step` also steps the
channel's ground by 20 mV with the supply riding on it, against a reference
left on the bench's ground. The shaper then moves 50.9 to 57.5 mV and both
discriminators fire, because vbl follows the reference, so the reference
must be returned to the channel's vss (datasheet, Grounding). From a 10 us
supply ramp the idle channel's baseline settles 18.9 to 71.2 us after the ramp,
because the input charges through Rf from the 10 pF detector. The row
allows 100 us, and the 20 us aim stands in `signoff/pending`.

The reset runs S1 for the width pins' count of 5 ns cycles, S2 and S3 3
cycles longer and the mask 3 cycles after them. The benches use a width of
7, the only width verified at every corner on this design. A shorter S1 can
open before the shaper op-amp has recharged C1 and leave the CSA stepped:
width 4 fails recovery after 100 fC at ss_1v08_m40 at some arrival phases.
The reset sweep record (`doc/reset_sweep.rst`, made by `make sweep` outside
CI) was made on an earlier design (commit a965df9). A time-to-digital
converter behind the channel must reject a lower hit with no upper hit and a
pair wider than 20.9 ns; charges that arrive just before S2 and S3 open come
out as such events.

The amplifiers' share of the peaking time is the peak less the RC product of
the passive network alone. The RC products come from a scratch deck that
drives the network from an ideal step into an ideal amplifier, which is not
kept in the repository. The share spreads by about 2 from the fast to the
slow cold corner, against a design aim of 1.5 (see `doc/design_failures.rst`).

## Use

These commands do all the set-up and checking on a machine of this kind:

| Command | What it does |
|---|---|
| `make` | Netlists the xschem leaves into `build/cells/`, builds the sequencer's d_cosim library with `ngspice vlnggen`, draws every leaf with Magic into `build/layout/fixed/` and places them in the channel cell (`channel.gds`, `channel.lef`) |
| `make channel CORNER=tt_1v20_27` | Runs the event, pair and width benches at one corner in one `signoff sim` call and prints their figures |
| `make core CORNER=tt_1v20_27` | Draws every leaf and the channel cell, renders `doc/core_layout.png` and `doc/channel_layout.png`, runs `signoff run signoff/core.toml` (DRC, LVS, extraction, the core noise and each drawn block's own row) and `signoff run signoff/channel_layout.toml` (the channel cell with its LEF, and recovery after 5 fC on its extraction at four corners), then the event benches of `channel.toml` at one corner |
| `make sweep` | Runs `event_100fc` at both slow corners for S1 widths 2 to 7 and ShaperLag 2 and 3 and writes `doc/reset_sweep.rst`, outside CI |
| `make crossings` | Runs each block's shortest bench at the crossings of the supply, temperature and passive corners, outside CI (`doc/crossings.rst`) |
| `make model CORNER=tt_1v20_27` | Characterises the real-number model at one corner from block runs and prints its parameters and its widths at 5 to 100 fC against the transistors (`doc/model.rst`) |
| `make rate` | Characterises the model at tt_1v20_27, runs seeded Poisson trains through it with the reset and without, and writes `doc/rate.md`, `doc/rate.png` and `doc/transfer.png`, outside CI |
| `make logic` | Runs the self-checking sequencer testbench around the model, its reset test, and the stock OpenROAD flow on the sequencer |
| `make datasheet` | Builds `doc/datasheet.md` and `doc/event_5fc.png` from the last `signoff run` of each configuration and the rate record |
| `make test` | Runs the tcltest suite of the measurement scripts, the sequencer testbench in Icarus, then `signoff run` on every configuration in `signoff/` |

The project needs the `signoff` command of this machine. It is the project's
sign-off: only `SIGNOFF PASS`, the last line of `signoff run`, is signed off.
While rows stand in `signoff/pending` the run ends `SIGNOFF OPEN`. It also needs
ngspice 45 with OSDI, xschem, Magic, netgen, KLayout with its Python module
(`$PYTHON_EXE`), Verilator, Icarus Verilog, tclsh 8.6 with tcltest and
tcllib, OpenROAD with the stock flow scripts under `$FLOW_HOME`, and the
ihp-sg13g2 kit under `$PDK_ROOT`. `make rate` and `make datasheet` draw their
plots with gnuplot from Debian's packages (`gnuplot-nox`).

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells: `bias`, `csa_amp`, `csa_feedback`, `shaper_amp`, `shaper_network`, `discriminator`, `ladder` |
| `layout/` | The layout generator and the part list of every leaf, the channel cell's placement and routes, the GDS fix-up for the resistor layers, and the layout plot (`doc/layout.md`) |
| `netlist/channel.spice` | The channel above the leaves, in SPICE |
| `rtl/` | The reset sequencer and its d_cosim wrapper |
| `model/` | The real-number model, its testbenches, the characterisation bench and its decks, and the rate record script |
| `flow/` | The stock OpenROAD flow set-up for the sequencer and the script of the `flow` bench |
| `bench/` | ngspice decks: the channel benches of `signoff/channel.toml` and the block benches used while designing |
| `measure/` | Tcl measurements on the decks' waveform tables |
| `tests/` | tcltest suite, sequencer testbench, planted faults |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet and its generator, model notes, rate record, design review table, notes on design failures, the layout notes, the crossings record and the plots |

## Channel ports

The ports of `channel` in `netlist/channel.spice`, in their order:

| Port | Direction | Meaning |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V |
| `in` | input | Detector anode, negative charge, 10 pF |
| `vref` | input | 0.80 V reference of the threshold ladder, returned to the channel's vss |
| `rst_amp` | input | Closes S1, from the sequencer |
| `rst_shaper` | input | Closes S2 and S3, from the sequencer |
| `mask` | input | Holds both hit outputs low, from the sequencer |
| `hit_lower`, `hit_upper` | output | Discriminator outputs after the mask |
| `cmp_upper` | output | Upper comparator before the mask, to the sequencer |
| `ib_csa` | bias input | Reference current of the charge amplifier, 10 uA at tt sunk by the shared `bias` |
| `ib_shaper` | bias input | Reference current of the shaper op-amp, as `ib_csa` |
| `ib_lower` | bias input | Reference current of the lower discriminator, as `ib_csa` |
| `ib_upper` | bias input | Reference current of the upper discriminator, as `ib_csa` |

Each bias input is the diode of a PMOS mirror inside its block and sits
about 0.6 V below vdd. One `bias` cell will serve the eight channels
of the array, and the benches place it beside the channel with a 50 fF route
estimate on each current.

## Sequencer pins

| Pin | Direction | Meaning |
|---|---|---|
| `clk` | input | 200 MHz |
| `rst_n` | input | Asynchronous reset, active low |
| `cmp_upper` | input | Raw upper comparator, synchronised in two stages |
| `delay[3:0]` | input | Cycles from the synchronised edge to the reset. The benches use 0 |
| `width[3:0]` | input | Cycles for which S1 is closed. 0 disables reset and mask. The benches use 7 |
| `rst_amp` | output | Closes S1 |
| `rst_shaper` | output | Closes S2 and S3, three cycles longer than `rst_amp` |
| `mask` | output | Holds both hit outputs low, three cycles longer than `rst_shaper` |

At delay 0 the reset starts on the clock edge after the synchronised crossing.
The state machine is clocked through the kit's gating cell `sg13g2_lgcp_1`,
which is open whenever the sequencer is not armed and quiet; the synchroniser
is clocked always. The counts after S1 are the parameters `ShaperLag` and
`MaskHold` of `rtl/sequencer.sv`.

If `cmp_upper` is still high when the mask is due to fall, the reset is
repeated under the same mask. A new event is accepted only after `cmp_upper`
has been seen low.
