# Begrise

Begrise is a time-variant read-out channel for drift-tube muon detectors in
IHP SG13G2. A charge-sensitive amplifier (CSA) and an active CR-RC shaper feed
two continuous-time discriminators whose taps sit 6 and 16 mV below the
shaper baseline, 30% and 70% of the 5 fC peak at the typical corner. The time
between their rising edges encodes the charge, from about 12.5 ns at 5 fC down
to under 1.5 ns at 100 fC. Once the upper discriminator has fired, a
SystemVerilog sequencer shorts the CSA and shaper capacitors and masks both
discriminators, so the channel is ready again 87 to 117 ns after the charge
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

The charge amplifier and the shaper (`csa_amp`, `csa_feedback`,
`shaper_amp`, `shaper_network`) are simulated as extracted from their layout
(`layout/core.tcl`). The bias, the ladder and the discriminators are not drawn
yet and are simulated from their schematics with estimated wire loads, so
`signoff` labels these figures "on the schematic". They come from
`.ci/run` on a clean clone of commit 9c0bf5c with an empty HOME, read from
`build/signoff/channel/spec/values.csv` (the runs of e7e2e03 and 5007d33
gave the same values). It ended SIGNOFF OPEN on channel, 37 of 39 rows met
with the two supply-step rows of `signoff/pending` open, and SIGNOFF PASS on
core. That `.ci/run` took 23.0 minutes on 8 cores and 142 CPU minutes in
all. Two later clean-clone runs on the same circuits, of d675ccc and
a4f4e4f, took 21.2 minutes with 127 CPU minutes and 30.2 minutes with 191
CPU minutes on the same 8-core host, against the specification's aim of 30
minutes. At the slowest of them we expect about 100 minutes on 2 cores,
inside CI's 120. The datasheet (`doc/datasheet.md`), built by `make
datasheet` from that run, gives every row with its least, typical and
greatest figure.

| Figure | Limit | tt_1v20_27 | ss_1v08_m40 | ss_1v08_125 | ff_1v32_125 |
|---|---|---|---|---|---|
| Recovery after 5 fC, worse of two clock phases (ns) | at most 150 | 104.3 | 116.8 | 114.3 | 104.3 |
| Recovery after 100 fC (ns) | at most 150 | 86.8 | 86.8 | 86.8 | 86.8 |
| Pair width error, 20 fC 200 ns apart (%) | at most 5 | 0.68 | 0.75 | 1.41 | 0.98 |
| Peaking time, 20 fC, no reset (ns) | 36 to 68 | 50.1 | 61.9 | 62.2 | 40.8 |
| Noise charge, .noise estimate (fC rms) | at most 0.25 | 0.153 | 0.144 | 0.184 | 0.188 |
| Lower threshold error, 3 sigma about the mean of 30 samples (fC) | within 1 | -0.79 to 0.72 | | | |
| Upper threshold error, 3 sigma about the mean of 30 samples (fC) | within 1 | -0.54 to 0.63 | | | |
| Falling width steps, 5 to 50 fC | at least 3 | 3 | 3 | 3 | 3 |
| Width at 5 fC (ns) | 11.25 to 13.75 | 12.64 | | | |
| Events encoded of 5 | 5 | 5 | 5 | 5 | 5 |
| Supply power at 1.2 V (mW) | at most 1.8 | 1.56 | | | |
| CSA phase margin (deg) | at least 45 | 90.0 | 91.4 | 91.5 | 104.7 |
| Shaper phase margin (deg) | at least 45 | 57.2 | 61.4 | 67.9 | 57.5 |
| Bias settling after a 10 us ramp (us) | at most 10 | 0 | 0 | 0 | 0 |
| Model 5 fC width against the transistors (%) | at most 5 | 2.73 | 2.27 | 2.41 | 2.24 |
| Failures of the sequencer testbench around the model | 0 | 0 | | | |
| Unknown outputs after reset in Icarus | 0 | 0 | | | |
| Routing and antenna violations, stock flow | 0 | 0 | | | |
| Setup and hold slack, slow Liberty, 5% derate (ns) | at least 0 | 1.67 and 0.12 | | | |
| Setup and hold slack, fast Liberty, 5% derate (ns) | at least 0 | 1.87 and 0.06 | | | |
| Shaper phase margin with S2 and S3 closed (deg) | at least 45 (own row) | 54.5 | 52.6 | 64.0 | 48.3 |
| CSA phase margin with S1 closed and boosted (deg) | at least 45 (own row) | 76.9 | 77.6 | 76.4 | 74.3 |
| CSA output sink, margin to saturation (mV) | at least 10 (own row) | 33.1 | 37.4 | 31.3 | 15.6 |
| Nominal lower threshold error (fC) | within 0.5 (own row) | -0.07 | 0.06 | -0.10 | 0.00 |
| Nominal upper threshold error (fC) | within 0.5 (own row) | 0.01 | 0.36 | 0.25 | 0.16 |
| Model widths at 5 to 100 fC, worst charge (%) | at most 5 (own row) | 3.68 | 3.77 | 3.22 | 2.45 |
| Hits after a 20 mV supply step | 0 (own row, open) | 0 | 0 | 1 | 0 |
| Shaper move after a 20 mV supply step (mV) | at most 4 (own row, open) | 12.0 | 12.6 | 13.0 | 11.4 |
| Sequencer idle power, gate level (uW) | at most 60 (own row) | 45.1 | | | |
| Misencoded events that the rejection rule accepts | 0 (own row) | 0 | | | |
| Recovery after a 100 fC event in the release (ns) | at most 150 (own row) | 87.8 | 87.8 | 87.8 | 92.8 |
| Hits from an event straddling the mask release | 0 (own row) | 0 | 0 | 0 | 0 |
| 5 fC peak beyond the upper tap (%) | at least 10 (own row) | 30.2 | 23.6 | 25.7 | 27.1 |
| Release step after 5 fC (mV) | within 5 (own row) | 0.77 | 2.40 | 1.65 | -0.16 |
| Release step after 100 fC (mV) | within 5 (own row) | 0.70 | 2.70 | 1.61 | -0.23 |
| Recovery after 5 fC, 10 mismatch samples (ns) | at most 150 each (own row) | 101.8 to 106.8 | | | |
| Supply power at every corner (mW) | 1.8 (stretch, printed) | 1.56 | 0.75 | 1.51 | 3.24 |

The threshold rows take 30 fixed-seed mismatch samples at tt_1v20_27, and
no comparator is high at idle in any of them. Power and the 5 fC width are
judged at tt_1v20_27 only, as the specification sets them. The logic and flow
rows have no analog corner and are printed under tt_1v20_27. The routed
sequencer draws 45.1 uW idle and 59.0 uW with an event every microsecond in
gate-level runs, so the channel with its sequencer draws 1.60 and 1.62 mW at
tt. The supply must be sized for 3.24 mW a channel at ff_1v32_125, where the
bias current follows the fast process and the low rppd. The stretch rows are
printed and gate nothing: recovery within 100 ns is met after 100 fC at every
corner and missed after 5 fC at every corner (104 to 117 ns), and the width
falls through 100 fC in all 10 mismatch samples. The core's DRC, LVS and
extraction pass (`SIGNOFF PASS core`). The two supply-step rows stay open after
three attempts. The shaper op-amp's PMOS output device follows vdd near
100 MHz, and the best of them, indirect compensation, still moved the shaper
5.0 to 6.1 mV at the slow corners with that op-amp from its schematic
(`doc/design_failures.rst`).

The reset runs S1 for the width pins' count of 5 ns cycles (7 in the
benches), S2 and S3 3 cycles longer and the mask 3 cycles after them. After
100 fC a width of 6 is the shortest that settles at ss_1v08_m40 and 4 at
ss_1v08_125, the shortest swept there (`doc/reset_sweep.rst`, made by `make
sweep` outside CI). A shorter width opens S1 before the shaper op-amp has
recharged C1 and leaves the CSA stepped: at ss_1v08_m40 width 5 recovers in
about 235 ns and width 4 in about 305 ns. tt_1v20_27 and ff_1v32_125 were
not swept. A time-to-digital converter behind the channel must reject a
lower hit with no upper hit and a pair wider than 20.9 ns; charges that
arrive just before S2 and S3 open come out as such events.

The amplifiers' share of the peaking time is the peak less the RC product of
the passive network alone. The RC products come from a scratch deck that
drives the network from an ideal step into an ideal amplifier, which is not
kept in the repository. The share spreads by about 2 from the fast to the
slow cold corner, against a design aim of 1.5 (see `doc/design_failures.rst`).

## Use

These commands do all the set-up and checking on a machine of this kind:

| Command | What it does |
|---|---|
| `make` | Netlists the xschem leaves into `build/cells/`, builds the sequencer's d_cosim library with `ngspice vlnggen`, and draws the core with Magic into `build/layout/fixed/` |
| `make channel CORNER=tt_1v20_27` | Runs the event, pair and width benches at one corner in one `signoff sim` call and prints their figures |
| `make core CORNER=tt_1v20_27` | Draws the core, renders `doc/core_layout.png`, runs `signoff run signoff/core.toml` (DRC, LVS, extraction, core noise) and the event benches on the extracted core |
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
| `layout/` | Magic script that draws the core (`csa_amp`, `csa_feedback`, `shaper_amp`, `shaper_network`), the GDS fix-up for the resistor layers, and the layout plot |
| `netlist/channel.spice` | The channel above the leaves, in SPICE |
| `rtl/` | The reset sequencer and its d_cosim wrapper |
| `model/` | The real-number model, its testbenches, the characterisation bench and its decks, and the rate record script |
| `flow/` | The stock OpenROAD flow set-up for the sequencer and the script of the `flow` bench |
| `bench/` | ngspice decks: the channel benches of `signoff/channel.toml` and the block benches used while designing |
| `measure/` | Tcl measurements on the decks' waveform tables |
| `tests/` | tcltest suite, sequencer testbench, planted faults |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet and its generator, model notes, rate record, design review table, notes on design failures, the crossings record and the plots |

## Sequencer pins

| Pin | Direction | Meaning |
|---|---|---|
| `clk` | input | 200 MHz |
| `rst_n` | input | Asynchronous reset, active low |
| `cmp_upper` | input | Raw upper comparator, synchronised in two stages |
| `delay[3:0]` | input | Cycles from the synchronised edge to the reset. The benches use 0 |
| `width[3:0]` | input | Cycles for which S1 is closed. 0 disables reset and mask. The benches use 7, one above the shortest that settles at ss_1v08_m40 |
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
