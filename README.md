# Begrise

Begrise is a time-variant read-out channel for drift-tube muon detectors in
IHP SG13G2. A charge-sensitive amplifier (CSA) and an active CR-RC shaper feed
two continuous-time discriminators whose thresholds sit 8 and 19 mV below the
shaper baseline, 30% and 70% of the 5 fC peak at the typical corner. The time
between their rising edges encodes the charge, from about 12.5 ns at 5 fC down
to under 1.5 ns at 100 fC. Once the upper discriminator has fired, a
SystemVerilog sequencer shorts the CSA and shaper capacitors and masks both
discriminators, so the channel is ready again 90 to 125 ns after the charge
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
`signoff run signoff/channel.toml` and `signoff run signoff/core.toml` inside
`.ci/run` on a clean clone of commit d08da99, read from
`build/signoff/channel/spec/values.csv` and the benches' logs (the run of
799b65f gave the same values). The datasheet (`doc/datasheet.md`) was built
by `make datasheet` from that run and gives every row with its least,
typical and greatest figure and where each comes from.

| Figure | Limit | tt_1v20_27 | ss_1v08_m40 | ss_1v08_125 | ff_1v32_125 |
|---|---|---|---|---|---|
| Recovery after 5 fC, worse of two clock phases (ns) | at most 150 | 114.3 | 124.3 | 121.8 | 109.3 |
| Recovery after 100 fC (ns) | at most 150 | 91.8 | 96.8 | 96.8 | 91.8 |
| Pair width error, 20 fC 200 ns apart (%) | at most 5 | 0.08 | 0.44 | 0.29 | 0.02 |
| Peaking time, 20 fC, no reset (ns) | 36 to 68 | 50.4 | 63.0 | 62.4 | 40.4 |
| Noise charge, .noise estimate (fC rms) | at most 0.25 | 0.163 | 0.159 | 0.193 | 0.199 |
| Core noise, `core_noise` (fC rms) | at most 0.25 | 0.163 | 0.159 | 0.193 | 0.199 |
| Lower threshold error, mean less and plus 3 sigma of 30 samples (fC) | within 1 | -0.78 to 0.47 | | | |
| Upper threshold error, mean less and plus 3 sigma of 30 samples (fC) | within 1 | -0.77 to 0.59 | | | |
| Falling width steps, 5 to 50 fC | at least 3 | 3 | 3 | 3 | 3 |
| Width at 5 fC (ns) | 11.25 to 13.75 | 12.40 | | | |
| Events encoded of 5 | 5 | 5 | 5 | 5 | 5 |
| Supply power at 1.2 V (mW) | at most 1.8 | 1.55 | | | |
| CSA phase margin (deg) | at least 45 | 89.8 | 91.8 | 90.4 | 95.2 |
| Shaper phase margin (deg) | at least 45 | 57.0 | 61.1 | 67.7 | 57.1 |
| Bias settling after a 10 us ramp (us) | at most 10 | 0 | 0 | 0 | 0 |
| Model 5 fC width against the transistors (%) | at most 5 | 0.97 | 0.30 | 0.38 | 1.74 |
| Failures of the sequencer testbench around the model | 0 | 0 | | | |
| Unknown outputs after reset in Icarus | 0 | 0 | | | |
| Routing and antenna violations, stock flow | 0 | 0 | | | |
| Setup and hold slack, slow Liberty, 5% derate (ns) | at least 0 | 1.67 and 0.29 | | | |
| Setup and hold slack, fast Liberty, 5% derate (ns) | at least 0 | 1.87 and 0.12 | | | |
| Recovery after a 100 fC event in the release (ns) | at most 150 (own row) | 87.8 | 92.8 | 92.8 | 87.8 |
| Hits from an event straddling the mask release | 0 (own row) | 0 | 0 | 0 | 0 |
| 5 fC peak beyond the upper tap (%) | at least 10 (own row) | 29.9 | 23.1 | 25.6 | 33.0 |
| Release step after 5 fC (mV) | within 5 (own row) | -0.90 | -0.92 | -1.21 | -1.44 |
| Release step after 100 fC (mV) | within 5 (own row) | -0.97 | -0.95 | -1.20 | -1.53 |
| Recovery after 5 fC, 10 mismatch samples (ns) | at most 150 each (own row) | 111.8 to 116.8 | | | |

The threshold rows take 30 fixed-seed mismatch samples at tt_1v20_27 and show
3 sigma about the mean. Power and the 5 fC width are judged at tt_1v20_27 only,
as the specification sets them. The power row covers the channel's
transistors; the routed sequencer adds 194 uW idle or 440 uW at the flow's
default activity (`doc/datasheet.md`). The logic and flow rows have no analog
corner and are printed under tt_1v20_27. The stretch rows are printed and gate nothing:
recovery within 100 ns is met after 100 fC at every corner and missed after
5 fC at every corner (109 to 124 ns), and the width falls through 100 fC in
all 10 mismatch samples. The core's DRC, LVS and extraction pass
(`SIGNOFF PASS core`). That `.ci/run` took 22.8 minutes on 8 cores and 143 CPU
minutes in all, against the specification's aim of 30 minutes.

The amplifiers' share of the peaking time is the peak less the RC product of
the passive network alone. The RC products come from a scratch deck that
drives the network from an ideal step into an ideal amplifier, which is not
kept in the repository. The share spreads by 2.0 from the fast to the slow
cold corner, against a design aim of 1.5 (see `doc/design_failures.rst`).

| | tt_1v20_27 | ss_1v08_m40 | ss_1v08_125 | ff_1v32_125 |
|---|---|---|---|---|
| RC product alone (ns) | 39.2 | 46.9 | 48.3 | 32.4 |
| Peaking time, extracted core (ns) | 50.4 | 63.0 | 62.4 | 40.4 |
| Amplifiers' share (ns) | 11.3 | 16.1 | 14.1 | 8.1 |

## Use

These commands do all the set-up and checking on a machine of this kind:

| Command | What it does |
|---|---|
| `make` | Netlists the xschem leaves into `build/cells/`, builds the sequencer's d_cosim library with `ngspice vlnggen`, and draws the core with Magic into `build/layout/fixed/` |
| `make channel CORNER=tt_1v20_27` | Runs the event, pair and width benches at one corner in one `signoff sim` call and prints their figures |
| `make core CORNER=tt_1v20_27` | Draws the core, renders `doc/core_layout.png`, runs `signoff run signoff/core.toml` (DRC, LVS, extraction, core noise) and the event benches on the extracted core |
| `make crossings` | Runs each block's shortest bench at the crossings of the supply, temperature and passive corners, outside CI (`doc/crossings.rst`) |
| `make model CORNER=tt_1v20_27` | Characterises the real-number model at one corner from block runs and prints its parameters and its 5 fC width against the transistors (`doc/model.rst`) |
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
| `width[3:0]` | input | Cycles for which S1 is closed. 0 disables reset and mask. The benches use 7. A scratch run with 6 still settled after 100 fC at both ss corners on the schematic, so 7 leaves one cycle of margin |
| `rst_amp` | output | Closes S1 |
| `rst_shaper` | output | Closes S2 and S3, four cycles longer than `rst_amp` |
| `mask` | output | Holds both hit outputs low, three cycles longer than `rst_shaper` |

If `cmp_upper` is still high when the mask is due to fall, the reset is
repeated under the same mask. A new event is accepted only after `cmp_upper`
has been seen low.
