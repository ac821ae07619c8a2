Design failures
===============

Each entry is a fault met while building the channel, with its cause and the fix.
Every figure here comes from the bench or run named beside it (``signoff sim``
at the corner given, or a block bench). Entries written before the core was
drawn are from the schematic.

Sequencer armed by a comparator that was high at reset
------------------------------------------------------

The sequencer bench (``tests/sequencer_tb.sv``) held ``cmp_upper`` high while
``rst_n`` was released. The sequencer started a reset sequence four cycles later.

Cause: the synchroniser was reset to zero, so the re-arm state saw a low
comparator on the first clock edge and armed before the real level arrived.

Fix: the synchroniser resets to ones, and the re-arm state waits for a low that
has passed both stages.

d_cosim takes vectors most significant bit first
------------------------------------------------

The first co-simulation run of the sequencer showed no output at all.

Cause: the wrapper's input vector was listed least significant bit first in the
d_cosim instance, so the clock landed on ``width[3]`` and the width read as zero.

Fix: the bridges and the d_cosim instance in ``bench/fixture_sequencer.spice``
list every vector from its most significant bit down.

CSA release transient reached the shaper
----------------------------------------

With S2 and S3 released one cycle after S1, as first planned, the shaper ended
up 9 mV below baseline after a 100 fC event at tt_1v20_27, and the lower
discriminator fired after the mask fell (``event_100fc`` recovery 164 ns).

Cause: the CSA output keeps moving for about 15 ns after S1 opens, by 5 to
7 mV, while ``in`` stays put. What C1 does not absorb while S2 and S3 are
still closed reaches the shaper output multiplied by about C1/C2/e.

Fix, in two steps. The sequencer opens S2 and S3 four cycles (20 ns) after S1
(``ShaperLag`` in ``rtl/sequencer.sv``), which brought recovery at 100 fC to
about 102 ns (``event_100fc``). Then the causes in ``csa_feedback``
were removed: S1 left about 4 fC on the output side, which with C1 hanging on
the output settled with 9 ns; the Rf midpoint held 24 mV after a 100 fC event
and returned it to ``in`` over 75 ns; the bootstrap bottom plate was
discharged while S1 still conducted. A dummy at the S1 and rppd junction, a
small switch that clears the Rf midpoint during the reset, and a later phase
for the bottom-plate discharge bring the release charge under 0.3 fC at every
corner in ``bench/csa_step.spice``.

Reset too short at the slow corner
----------------------------------

At ss_1v08_m40 a 100 fC event with a five-cycle reset left the shaper 34 mV
above baseline, and recovery took 353 ns.

Cause: the reset-mode CSA loop had not yet brought ``in`` back to its
quiescent level when S1 opened. The remaining 4 mV on the 10.6 pF input node
is about 45 fC, which the CSA then moved through Cf (a 100 mV output step).

Fix: the benches use a width of seven cycles (35 ns). Six cycles still fail at
ss_1v08_m40, seven pass, so the width pin must be set to 7 or more.

Shaper peak late against the plan
---------------------------------

The first channel run at tt_1v20_27 peaked at 60.6 ns with RC = 50 ns, and the
5 fC width was 15.3 ns.

Cause: the op-amp's loop bandwidth (the pair's gate capacitance on the summing
node is larger than C2) and the 5 ns CSA rise delay the peak by about 8 ns.

Fix: R1 and R2 segments shortened so that RC is 41 ns. The peak is now
52.2 ns at tt, 67.3 ns at ss and 41.3 ns at ff.

Bias current spreads by a factor of three over corners
------------------------------------------------------

``bias_startup`` gives a 20.1 uA reference at tt_1v20_27, 11.2 uA at
ss_1v08_m40, 21.6 uA at ss_1v08_125 and 37.3 uA at ff_1v32_125.

Cause: the beta multiplier sets a constant gm in its own strong-inversion
devices, so its current follows 1/(mobility times R squared). Cold and the
high rppd corner both lower it.

Status: kept, after three attempts to make the amplifiers' gm flatter,
each simulated at the four corners with scratch decks that were not kept
(operating point of the channel leaves, CSA input gm and op-amp pair gm):

#. Core devices in weak inversion (100 and 400 um at 1 um) so that the
   current is n Ut ln(K)/R. The core became nearly PTAT, but the 1 um
   output mirrors sat at other drain voltages than the diode and their
   DIBL gave back the old spread (outputs 6.1, 11.0, 11.2, 20.5 uA).
#. The same core at a quarter of the current with four-times outputs. The
   start-up device stayed half on at tt and ss_1v08_m40.
#. The core at the current density of the CSA input device and the
   op-amp pair (52 um at 2 um), with a separate strong-inversion branch
   for the outputs and a stronger start-up pull-down. The amplifiers' gm
   then spread by 1.69 from ss_1v08_m40 to ff_1v32_125, against 1.71 with
   the present cell.

The gm of a bias referenced to an rppd resistor moves with 1/R (10% each
way at the resistor corners), and the MIM loads move the other way, so the
amplifiers' delay cannot spread by less than about 1.5 between the slow and
fast corners with any such bias. The remaining spread comes from the
moderate-inversion devices' own temperature behaviour, which none of the
three variants tracked better than the present cell. The amplifiers were
made faster instead (next entry).

Peaking time past 68 ns at slow process, 1.08 V and 125 C
---------------------------------------------------------

At ss_1v08_125 the 20 fC peak came at 71.8 ns (``peaking``), and at the same
process and temperature but 1.32 V at 62.5 ns.

Cause: the op-amp's NMOS pair sits at vbl (0.8 V) with diode-connected PMOS
loads. At 1.08 V and 125 C the loads took 0.475 V and the pair's Vgs only
0.26 V, which left the pair 65 mV of Vds against a Vdsat of 151 mV. The
op-amp lost its gain, and the summing node stopped being a virtual ground.
The wide pair (108 um2 each) also put about 0.3 pF on the summing node
against the 200 fF C2, so the op-amp's loop ran at a feedback factor of
about 0.3.

Fix: the pair is 36 um2 each (higher Vgs, a third of the gate load), the
loads are 32/0.5 um (lower Vsg), the second stage is sized to the loads for
zero systematic offset, the Miller capacitor went from 0.54 to 0.36 pF with
a 2.6 kohm nulling resistor, and the op-amp current rose by half. The CSA
folding source went from 54 to 75 times the bias input, which lowers the
CSA's closed-loop output resistance in series with R1. R1 and R2 segments
were lengthened to bring RC to 40.8 ns at tt. The peak is now at 50.7 ns
(tt), 63.3 ns (ss_1v08_m40), 62.8 ns (ss_1v08_125) and 40.6 ns
(ff_1v32_125), from ``signoff sim signoff/channel.toml peaking`` at each
corner on the schematic.

Threshold bench stalled under mismatch
--------------------------------------

The first ``thresholds`` bench swept a DC current into the summing node. One of
the 30 mismatch samples at tt_1v20_27 (sample 14) had not finished after
ten minutes, and at ss_1v08_m40 the sweep's first point settled 10 mV away
from the transient operating point.

Cause: a DC sweep through the comparators' switching point needs many tiny
steps once mismatch is applied, and the sweep's own operating point took a
different path through source stepping.

Fix: the current is ramped in a transient at 12.5 nA/us, slow against the
shaper's 41 ns time constant and the comparators' few ns of delay. A sample
now takes about 15 s, and the baseline agrees with the transient runs at every
corner.

Upper threshold past 1 fC after the op-amp pair was cut
-------------------------------------------------------

With the 36 um2 pair and 16 um2 loads of the peaking fix, ``thresholds`` at
tt_1v20_27 with 30 samples gave an upper error of 1.16 fC at 3 sigma on the
extracted core, and the shaper baseline spread by 1.49 mV (sigma), against
0.62 mV with the first op-amp.

Cause: the loads had been made short (0.5 um) for a low Vsg, so their
threshold mismatch grew, and in weak inversion they reach the offset at
nearly the pair's gm.

Fix: the pair is 54 um2 each and the loads 48/0.75 um (36 um2, the same W/L
of 64, so the same Vsg). Scratch runs of ``thresholds`` with 30 samples at tt
on the schematic gave a baseline sigma of 1.23 mV (36 um2 pair, 16 um2 loads),
0.88 mV (36 um2 pair, 64 um2 loads), 0.64 mV (54 um2 pair, 36 um2 loads) and
0.54 mV (72 um2 pair, 64 um2 loads). The last one cut the shaper's phase
margin in reset to 24 degrees, so the third was taken. On the extracted core
(``signoff sim signoff/channel.toml thresholds --corner tt_1v20_27 --samples
30``) the errors are now -0.75 to 0.53 fC (lower) and -0.68 to 0.72 fC (upper)
at 3 sigma.

Series resistor of S1 below the minimum rppd length
---------------------------------------------------

The first drawn ``csa_feedback`` failed KLayout's Rppd.e, Rppd.a and Sal.a
rules at R3.

Cause: the schematic had R3 at 1 um by 0.4 um, and the kit's shortest rppd
is 0.5 um. Magic's generator would have drawn 0.5 um silently, which LVS
then refuses.

Fix: R3 is 1.25 um by 0.5 um, the same 0.4 square.

Drawing the core
----------------

These were met while ``layout/core.tcl`` was first written, each found by
DRC or LVS of ``signoff run signoff/core.toml``:

- Keeping only the top gate contact of a device broke the implant rules next
  to its guard ring (pSD.i, pSD.j). Both gate contacts are kept.
- The generator's gate strap on Metal2 sat 0.1 um from the drain and source
  stripes (M2.b). It is moved out to 0.45 um.
- The 0.15 um finger of M18 and the bottom gate pads of single-finger devices
  were under the Metal1 and Metal2 minimum areas. Patches are added.
- Magic's ``findlabel`` keeps the previous position when a label is missing,
  which misplaced capacitor terminals and shorted ``in`` to ``out``. The
  position is cleared before each look-up.
- The lower end of the single-segment R3 ran over the via stack of its upper
  end and shorted ``sw`` to ``out``. The lower end now leaves sideways.
- Saving each cell as a ``.mag`` under ``build/`` renamed the GDS top cell to
  that path. The script writes GDS only.

Release charge from the first drawn core
----------------------------------------

With the channel benches on the first extracted core, ``event_100fc`` at
tt_1v20_27 recovered in 294 ns with a release step of -5.8 mV, against 96.8 ns
and -0.01 mV on the schematic. Extracting one part at a time put 255 ns of it
on ``csa_feedback`` (a slow tail after the mask fell) and -6.4 mV on
``shaper_network``.

Cause: the first routing ran every net to one channel of tracks above the
row. In ``csa_feedback`` the boost capacitor's bottom plate and ``rst_late``
coupled 8.0 and 7.2 fF onto the Rf midpoint ``rf1``, which is cleared only
while the reset is on, so the step they left there leaked into ``in`` over
hundreds of ns. ``rst_b`` coupled 2.3 fF onto ``in``. In ``shaper_network``
``rst_shaper`` coupled 3.1 fF onto ``inner`` (3.7 fC at the release).

Fix: ``in``, ``rf1``, ``sum`` and ``inner`` run in a second channel below the
supply rails, so no control line crosses or runs beside them, and C1 of the
CSA sits beside the ``in`` end of Rf. Every control line now couples under
0.01 fF to ``in`` and ``rf1`` (``rst_b`` 0.16 fF, nearly all inside its own
dummy M2) and under 0.005 fF to ``inner`` and ``sum``, from ``signoff extract
signoff/core.toml``. The sum and out columns of the shaper's capacitor array
moved to its ends, which halved the csa-sum coupling to 1.1 fF. On the
extracted core, ``event_100fc`` then recovered in 96.8 ns with +0.19 mV at
tt and 96.8 ns with -0.77 mV at ff_1v32_125 (``signoff sim`` with the
channel's layout keys, delay pin 1).

S1 gate drive lost to the drawn gate route
------------------------------------------

With the control lines moved off ``in`` and ``rf1``, the extracted core
still failed at ss_1v08_m40: ``event_100fc`` recovered in 259 ns with a
release step of +5.4 mV, against 96.8 ns and +0.24 mV on the schematic.

Cause: the bootstrapped gate of S1 ran through the routing channel and
carried 54.7 fF (16.1 fF to ``rst_b``, 10.3 fF to ``sw``, 10.2 fF to vss).
Against the 150 fF boost capacitor that cut the gate drive during the reset
from 0.97 to 0.68 V at ss_1v08_m40, so the reset loop had not brought ``in``
back when S1 opened (0.43 mV short, about 5 fC). A boost capacitor of 600 fF
restored 0.93 V of drive, but the larger gate swing then pushed its coupled
charge through the gate-to-``sw`` route onto the CSA output, and tt went from
92 to 130 ns. That change was dropped.

Fix: the bootstrap devices stand together in the row, and ``gate`` and
``top`` are joined by short local lines instead of channel tracks. The gate
net now carries 10.4 fF (gate-to-``sw`` 0.63 fF, gate-to-``rst_b`` 0.02 fF),
the drive at ss_1v08_m40 is 0.85 V, and ``event_100fc`` recovers in 96.8 ns
with -0.95 mV there (``signoff sim signoff/channel.toml event_100fc --corner
ss_1v08_m40`` on the extracted core).

Discriminator delay against a square-root law
---------------------------------------------

The model's first delay law was ``d = d_fast + k / sqrt(S)`` in the input slope
``S``. Fitted to the six ramps of ``model/discriminators.spice`` at tt_1v20_27
(lower comparator 3.47 ns at 0.25 mV/ns down to 1.96 ns at 25 mV/ns) it
missed them by up to 0.35 ns, as much as 3% of the 5 fC width, and a law in
``ln S`` still missed by 0.13 ns.

Cause: the delay levels off at slow inputs, where every stage stays linear and
the delay is the sum of the stage lags, and falls only once the input
outruns them.

Fix: ``d = d_fast + d_spread / sqrt(1 + S / S_knee)``, with ``S_knee`` taken on
a log grid and the other two by least squares. The worst point is within
10 ps (lower) and 40 ps (upper) at tt_1v20_27 (``model`` bench, printed as
``lower_law_error_ns`` and ``upper_law_error_ns``).

Model width long at ff_1v32_125
-------------------------------

With the shaper fitted uniformly over its 400 ns pulse, the model's 5 fC width
was 9.71 ns against 9.38 ns on the transistors at ff_1v32_125 (3.6%), and 1.4
to 2.0% long at the other three corners.

Cause: the tail of the pulse holds most of the samples, so the fit traded the
rising edge, where the thresholds are crossed, for the tail. The model then
reached 30% and 70% of the peak about 0.25 ns apart from the transistors.

Fix: the samples on the rise above 10% of the peak are weighted 30 times the
rest. Refitted from the same runs the error was 1.7% at ff_1v32_125, 0.4% at
ss_1v08_125 and -0.3% at ss_1v08_m40, and 0.97% at tt_1v20_27 in a fresh
``model`` run.

Late-event checks that asked for one path
-----------------------------------------

The first logic testbench around the model failed ten checks on the clean
RTL. Two asked that a 100 fC event 3 ns before S2 and S3 open be reset again
under the same mask, and eight held every second charge in the dead time to
no hit or a pair of its isolated width.

Cause: the late 100 fC event crosses the upper threshold 6.6 ns after S2 and
S3 open, after the synchronised decision that ends the mask, so the sequencer
resets it under a new mask. That is as good, since the mask latch holds both
hits while the lower comparator is high. The other cases are charges that
arrive while the shaper is still held, which the reset partly clears.

Fix: the testbench accepts either path to the second reset, keeps the repeat
under the same mask as its own case with a charge that crosses in time, and
counts the partly cleared charges as listed misses (``dead_time_misses``)
instead of failures. Review rows R22 and R23 give the cases.

Lower discriminator tripping early at low supply and hot
--------------------------------------------------------

At fast process, 1.08 V and 125 C the lower discriminator tripped 4.5 mV
below the shaper baseline instead of about 8 mV, 0.66 fC short of 1.5 fC
before any mismatch (``thresholds --samples 0`` at ``ff_1v32_125 --at
vdd=1.08``). A DC sweep of the discriminator alone put 2.3 mV of it in the
discriminator and the rest in the shaper's baseline.

Cause: the output buffer began with a plain inverter, whose threshold sat
below the conversion stage's mirror voltage by an amount that moves with the
supply. Divided by the gain from the input to the conversion stage's output,
which falls to about 60 there (about 210 at tt), that was a systematic
offset of 2.3 mV.

Fix: the first output stage is a PMOS at half the width of the mirror diode
M9 with a sink of half its current, so it switches where the conversion
stage's output meets the mirror voltage at every corner. The DC offset is
now under 0.2 mV at the four corners and at the crossing, and the nominal
lower threshold there is 0.24 fC short. A copy of M9 at its full width and
current tracked as well but added about 24 fF to the conversion stage's
output and lengthened the 5 fC width at tt from 12.40 to 13.03 ns; the half
size gives 12.80 ns.

Model widths long from 10 to 100 fC
-----------------------------------

The model, held to the transistors at 5 fC only, gave widths 13 to 21% long
from 10 to 100 fC at tt (``make rate`` on 799b65f).

Cause: ``tau_r`` came from the CSA's 5 fC step, where the rise hardly shows,
and the delay laws from linear ramps. A large pulse crosses the lower
threshold within a few nanoseconds, where the single pole rises too slowly,
and the 5 fC upper crossing sits near the peak, where the input flattens and
the ramp law gives 0.6 ns too little delay at ff_1v32_125.

Fix: ``model/channel_widths.spice`` runs the whole channel at every charge.
The delay laws are fitted to its crossings, and ``tau_r``, a new slew limit
on the CSA and a scale on the shaper gain to its widths, through the model
itself. On the runs of the first attempts at tt_1v20_27 and ff_1v32_125 the
worst charge is then 2.3% and 1.8% off. Attempts that did not hold:

- ``tau_r`` and the difference of the two delay laws fitted alone: 5 fC came
  out 4 to 6% short at tt, because a faster rise makes the pulse taller and
  moves the 5 fC upper crossing near the peak.
- The shaper fitted again on each new ``tau_r``: the fits moved the lag into
  the op-amp's pole and drifted apart (5 fC 2%, 20 fC 12 to 20% long).
- The width fit with 5 fC weighted ten times: 5 fC still 5.6% short.

Shaper reset loop ringing under the mask
----------------------------------------

After 100 fC at ss_1v08_m40 the shaper overshot 60 mV 10 ns after S2 and S3
closed, undershot to 6.4 mV below its baseline and rang at about 100 MHz for
30 ns under the mask. ``shaper_loop`` gave 28 to 43 degrees in reset.

Cause: the Miller capacitor had been cut to 0.36 pF for the peaking time, and
in reset the op-amp drives C1 through S2 and S3 in unity feedback.

Fix: a second Miller capacitor joins C1 through a PMOS switch at the output,
which rests at 0.8 V and so conducts at ss_1v08_m40, while ``rst_shaper`` is
high. On the way:

- A plate on ``second`` instead of ``zero`` put the zero in the right half
  plane and lost margin.
- 0.72 pF slowed the slewing op-amp at ss_1v08_m40 so far that S1 opened
  while current still flowed, leaving a 12 mV CSA step and 236.6 ns of
  recovery. 0.51 pF gave 54 to 71 degrees, but with the shorter sequence S1
  then needed 7 cycles there (6 gave 202 ns). 0.36 pF gives 48 to 64 degrees
  and settles in 6 cycles (``doc/reset_sweep.rst``).
- A fast driver on the switch kicked the output 20 mV down at the release,
  through the capacitor into the first stage. Half-size dummies brought it to
  16.5 mV, and a weak pull-up (PMOS 0.5/6) to 3.4 mV.
- The weak pull-up at 0.3 um width failed DRC on Metal1 area; it is 0.5 um.

CSA output sink starved at the cold slow corner
-----------------------------------------------

At ss_1v08_m40 the output sink M6 carried 17 uA instead of its 6 to 1 share.

Cause: the sink diode M9 was one 36 um finger, and the kit's model gives a
single wide finger 1.6 to 2.4 times the current per width of 12 um fingers
near threshold. The replica M15 also held the sink node at the edge of
saturation.

Fix: M9 and M10 are drawn in 12 um fingers like M6, and M15 is 0.75/0.5 um,
which lifts the sink node 15 to 37 mV above M6's saturation voltage. The sink
now carries 42 to 167 uA over the corners. At the hot corners the output sits
at 265 to 324 mV, which leaves room for M6 but not for the cascode M5 as
well, so M5 gives way. A current switched on only during the reset was not
added, because its switching off at the S1 release would step the CSA output
by tens of millivolts.

Supply step reaching the CSA output
-----------------------------------

A 30 mV step on vdd with a 1 ns edge moved the idle CSA output by 8.7 mV and
fired the lower discriminator.

Cause: the folding source's gate filter followed vdd only to within 2%, and
that error reaches the output 26 times larger. The cascode bias sources
followed the bias current, which moves with vdd. The two partly cancelled.

Fix: the cascode bias sources take their gates from the filtered ``vbpf``,
the filter capacitor to vdd is 12 pF and its rhigh 0.64 Mohm (with 2 Mohm the
operating point at ss_1v08_m40 did not converge). The CSA output moves 2.5 to
5.0 mV for 20 mV. The shaper still moves 11 to 13 mV, through the shaper
op-amp's own supply response near 100 MHz, which is not mended yet
(``signoff/pending``).

Shaper op-amp hearing vdd through its output device
---------------------------------------------------

The Miller op-amp's PMOS output device M6 follows vdd near 100 MHz, where the
shaper loop has no gain left to hold it: with an AC source on vdd the op-amp
alone carries 0.93 V/V to the shaper output at 89 MHz (schematic op-amp in
the channel's wiring, ss_1v08_125).

We tried compensation that does not tie M6's gate to its drain. NMOS
cascodes (27/0.3 um) above the input pair, their gate held at 0.85 V by an
ideal source, with the Miller capacitor on the source of the output-side
cascode and no nulling resistor. In ``supply_step`` at ss_1v08_125, with this
op-amp from its schematic in place of the drawn one, the shaper moved
6.1 mV, against 12.7 mV for the schematic of the present op-amp and 4 mV
allowed. At ss_1v08_m40 it moved 5.0 mV. Gates of 0.8 and 0.9 V gave 6.0 and
6.8 mV at ss_1v08_125, the first with one lower hit. These variants also
slowed the loop, to a unity-gain frequency of 12 to 26 MHz against 49 MHz,
and a cascode gate from a real bias would only add to the move. The change
was not kept.

Cause: the gate node of M6 is held by the PMOS mirror and M6's own gate
capacitance, which in the cascoded variant followed vdd only to within 5.5%
at 40 MHz. M6's large transconductance turns that error into output current
wherever the compensation capacitor returns. With the op-amp's supply held
ideal, the shaper still moved 2.4 mV at ss_1v08_125, and 2.1 mV with the
CSA's supply ideal as well, which leaves the op-amp about 1.6 mV of the 4 mV.

Fix, not made yet: an output device whose source sits on vss, an NMOS common
source stage with a PMOS current-source load, driven from a first stage
referred to vss. The rows stay open in ``signoff/pending`` after three
attempts.

Sequencer left in an unknown state in d_cosim
---------------------------------------------

With the clock gated, rst_amp rose at 7.3 ns with no event in the channel
benches.

Cause: Verilator starts with rst_n at 0, so no falling edge resets the state,
and the zero-initialised state reads Armed, which keeps the gate closed.

Fix: the clock gate is also open while rst_n is low.

Sequencer idle power read from the wrong activity
-------------------------------------------------

OpenSTA's report with the inputs held gave 228 uW for the gated sequencer,
because it treats the gated clock as free-running. A gate-level run in Icarus
then gave 100 uW, because the clock tree put seven buf_4 cells ahead of the
gate to balance its insertion delay.

Fix: idle and 1 MHz power come from VCD files of gate-level runs of the routed
netlist, and the clock tree is built without insertion delay from buf_1
cells: 45.1 uW idle, of which the two synchroniser flops draw 25.6 uW.

Mask hold of two cycles
-----------------------

With the mask held 2 cycles after S2 and S3, the logic bench passed two
misencoded events that the rejection rule accepts (a 10 fC charge 2.5 ns
before S2 and S3 open as a 10.9 ns pair, 100 fC just after S1 opens as
16.1 ns), and the straddle deck gave 2 hits at both slow corners.

Cause: a charge that arrives as S2 and S3 open reaches the lower threshold
13.7 ns later at ss_1v08_m40, later than a 10 ns hold, so a partly cleared
charge is released as a new event.

Fix: the hold is 3 cycles. The logic bench counts no misencoded event that
the rule accepts, and the straddle event sits 11 ns before the mask release.

Channel ground step against the bench's reference
-------------------------------------------------

We stepped the channel's ground by 20 mV against the bench's ground with a
1 ns edge, the supply riding on it, the detector returned to the channel's
ground and the reference, the clock and the sequencer left on the bench's
ground (``supply_step`` on commit 9525487 at ss_1v08_125). The shaper moved
51.9 mV against vbl, the CSA output 23 mV, and the discriminators gave two
hits. With the reference source returned to the channel's ground as well, the
same step moved the shaper 0.11 mV and gave no hit (a scratch copy of that
deck, same corner, not committed).

Cause: vbl sits one 100 ohm ladder unit below ``vref``, so it stays on the
bench's ground while the channel's ground moves. The shaper network's C1 sees
the step between the CSA output, which moves with the channel's ground, and
the summing node, which the op-amp holds at vbl, and the shaper answers it
as it would a step of the CSA output, about 2.5 times larger.

Fix, not made yet: the reference must be returned to the channel's ground,
or filtered to it inside the channel. The datasheet says how ``vref`` is to
be returned, ``supply_step`` prints the figures (``ground_move_mv``,
``ground_hits``), and the row stands in ``signoff/pending``. The array's
reference, with its output impedance, is modelled with the array.

Slow power-up through the feedback resistor
-------------------------------------------

From a 10 us supply ramp the idle channel's baseline settles within 1 mV
17.5 us (ff_1v32_125) to 61.0 us (ss_1v08_m40) after the ramp ends
(``power_up`` on commit 9525487 with this deck uncommitted). The own row
allows 100 us and the aim is 20 us.

Cause: the input node starts near vss on the 10 pF detector and reaches the
input device's Vgs only through Rf, about 45 us for the whole swing. At
ss_1v08_m40 the CSA output stays low for about 25 us after the ramp while the
filtered gates of its folding source and sink settle (the folding source's
gate falls from 0.95 V at the ramp's end to 0.59 V 30 us later, against
0.53 V final), and then rails at vdd while the input charges (a scratch copy
of the deck that saves those nodes).

Fix, not made yet: a power-on reset that holds S1 closed while the bias
settles would charge the input through the switch in well under a
microsecond. It changes the sequencer's reset state and the release order
after ``rst_n`` rises, so the aim stays open in ``signoff/pending``.

Folded op-amp with its cascode gate referred to vdd
---------------------------------------------------

The first cut of the folded shaper op-amp took the gate of its PMOS
cascodes from a weak PMOS diode referred to vdd. At ff_1v32_125 that gate
followed a vdd step by only 15 to 20%, and the NMOS source under the diode
was in triode. The folding nodes then moved with vdd, the input device's
gate-drain capacitance carried the step into ``sum``, and the shaper dipped
4.5 mV about 3 ns after the edge (schematic runs of ``supply_step``).

Cause: a cascode gate that neither follows its sources' rail nor holds
still turns every supply step into a step on the folding nodes.

Fix: the cascode gate comes from an NMOS diode referred to vss (M19), at the
mirror's current density. The dip fell to about 2 mV and the op-amp now adds
about 0.2 mV to the shaper's move at tt (extracted core, commit 8c7e657).

Peaking time of the faster shaper loop
--------------------------------------

The folded op-amp's loop reached 83 to 101 MHz against 67 MHz before, which
brought the peak at ff_1v32_125 to 39.6 ns, under the 4 ns margin above
the 36 ns limit. With the Miller capacitor at 0.45 pF, ``event_100fc`` at
ss_1v08_m40 stopped with "Too many iterations without convergence".

Fix: C1 is 0.41 pF (cap_cmim 16.5 um), which gives 40.0 ns at ff_1v32_125 and
runs cleanly at every corner (schematic runs of commit 8c7e657).

Discriminator loads that followed the PMOS threshold
----------------------------------------------------

With the cascodes removed, diode-connected PMOS loads whose gates sat at the
midpoint of R1 and R2 left M1 9 mV below saturation at ss_1v08_125 and short
again at fast process, 1.08 V and 125 C. The outputs rest one PMOS Vsg below
vdd, and at the hot corners the PMOS threshold is well above the NMOS one.
A common-mode amplifier referred to ``thr`` instead peaked by about 5 dB, and
a capacitor on the load gates or on the common-mode node made the peaking
worse, because the large load gates put a second pole near the loop's
crossover. With the first stage resting higher, M5 of the second stage fell
below saturation at ff_1v32_125 with R3 and R4 at 25 kohm.

Fix: the load gates sit R5 (rppd, about 1.6 kohm) below the common-mode node
of R1 and R2, pulled by MT4 (two tail units), so the outputs rest about
0.1 V above a diode load and the shift grows at fast process. The loop needs
no compensation. R3 and R4 are 18 kohm (schematic runs of commit 3983659).

Two sink devices under a 0.27 V output at 125 C
-----------------------------------------------

A sink current that does not follow the bias could not mend ff_1v32_125
alone: at 125 C the kit's model gives each device about 4.3 kT/q of
saturation voltage even in weak inversion, so M5 and M6 together need about
0.30 V, against an output that rested at 0.266 V.

Fix: the input device is 100/0.42 um instead of 240/0.42 um, so its larger
Vgs raises ``in`` and with it the output's rest level by 60 to 95 mV at the
hot corners (0.358 V at ff_1v32_125), and M5 and M6 are wide enough for weak
inversion. The smaller input device raised the noise at ff_1v32_125 from
0.184 to 0.215 fC on the schematic. The folding source at 0.6 um instead of
0.3 um lowers its gm/Id and brought it back to 0.190 fC extracted. The
narrower input device lowered the CSA's loop bandwidth from about 61 to
43 MHz at tt and moved the peak at ss_1v08_125 to 64.2 ns (runs of commit
e8bae62 on the extracted core).

Input cascode bias of the narrower CSA input
--------------------------------------------

With the old diode for ``vcn`` the narrower input device went into triode at
ss_1v08_m40 (Vds 93 mV against 121 mV). A replica stack mended it, but its
first version put ``vcn`` at 0.98 V, which pushed M12 into triode, so
``vcn`` followed the supply and the CSA output's move after a 20 mV step
rose from 1.54 to 3.97 mV at ss_1v08_m40. A replica of the sink cascode at
the same length as M5 left only 13 mV of margin at ss_1v08_m40.

Fix: ``vcn`` comes from M13 (8/0.2 um) on a replica of the input device
(M16) lifted by R4 (rppd, 20 kohm), whose drop grows with the bias current.
M12 keeps 59 mV of margin cold and M1 148 mV hot. The sink cascode's
replica is short (1.65/0.25 um), so its threshold falls faster with
temperature than that of M5, and M6 keeps 23 to 47 mV at the four corners
(schematic and extracted runs of commit e8bae62).

Reset drive beside the Miller node in the op-amp's layout
---------------------------------------------------------

On the extracted core the release step after 5 fC grew from 0.06 mV (every
cell from its schematic) to 4.3 mV at tt, and the 5 fC width from 12.2 to
13.5 ns (``event_5fc`` and ``widths`` at tt, commit 42db34f with the earlier
CSA).

Cause: the routing channel of ``shaper_amp`` took its tracks in the order of
first use, which put ``reset_gate`` beside ``zero`` (17.2 fF) and
``cascode`` (11.8 fF). Every release of S2 and S3 swings ``reset_gate`` by
the supply and kicked the Miller node.

Fix: ``rst_shaper`` and ``reset_gate`` run below the rails, and the folding
nodes sit either side of ``tail``. The release step at tt came back to
-0.72 mV (commit 5c94bb2).

CSA filter capacitors with the filtered gate on the bottom plate
----------------------------------------------------------------

Held ideal block by block in hand-run copies of ``supply_step``, the CSA gave
about 2.2 mV of the shaper's 4.75 mV at tt, the op-amp 1.7 mV, the
discriminators' inputs 0.8 to 1.0 mV and the shaper network's switches
0.6 mV (extracted core, with the op-amp's 4 um2 mirror).

Cause: ``vbpf`` and ``vcp`` in ``csa_amp`` were on the bottom plates of C3
and C5, which the extraction gives about 56 fF to the substrate, so ``vbpf``
carried 103 fF to vss and the folding source's gate did not follow vdd.
The kit's MIM model has no bottom-plate capacitance, so only the extracted
core shows it.

Fix: the filtered gates take the top plates (47 fF to vss on ``vbpf``). The
shaper then moved 2.6 to 3.2 mV at the four corners (commit 658b25b).

Offset of the folded op-amp's mirror
------------------------------------

With the first folded op-amp the locked threshold rows missed at tt: 3 sigma
of 1.43 fC (lower) and 1.48 fC (upper), with the shaper's baseline spread at
2.06 mV sigma (``thresholds`` with 30 samples, commit 42db34f).

Cause: the NMOS mirror M16 and M17 was 8/0.5 um (4 um2) at gm/Id 15, and
its mismatch reaches the input at about 0.6 of its gate voltage. It made
about 1.5 of the 1.67 mV that the schematic gave.

Fix: a 36 um2 mirror (12/3 um) brought the baseline to 0.91 mV sigma and the
rows to -0.73 and +0.71 fC on the extracted core. That mirror no longer
matched the output device M6, and its systematic offset put the nominal
thresholds 0.66 and 0.84 fC low at ff_1v32_125 (commit a965df9). M6 at
1.8 um long to match it took the loop to 36.5 degrees open and 20.5 in reset
at ff_1v32_125, and was not kept. The mirror is now 22/1.6 um (35 um2), whose
Vgs at its current matches that of M6, so the baseline sits at vbl within
0.7 mV at every corner and the loop has 64.7 and 53.8 degrees at
ff_1v32_125. The discriminators then tripped 0.13 to 0.56 fC (lower) late,
and the taps moved two units nearer vbl.

Straddle event taken as a new one at the slow corners
-----------------------------------------------------

The clean-clone run of commit 559386f gave two hits in ``straddle`` at
ss_1v08_m40 and ss_1v08_125 and none at the other corners. The bench placed
its 10 fC event at 91 ns for a mask release that its comment put at 102 ns.
Read from the runs' tables: the mask falls at 107.3 ns at tt and at both ss
corners and at 102.3 ns at ff_1v32_125, and S2 and S3 open 15 ns earlier.
At ss_1v08_m40 the lower comparator rose at 107.8 ns, 0.5 ns after the mask
fell, so the event gave a lower and an upper hit at its own crossing times.
Those hits are due: the event is a new one, not a straddling one. At tt and
ff_1v32_125 the lower comparator led the release by only 3.3 and 0.7 ns.

Cause: from a 10 fC charge to the lower hit takes 15.4 ns at ss_1v08_m40
(``widths``), more than the 15 ns from S2 and S3 opening to the mask
falling, so an event that arrives after S2 and S3 open cannot straddle the
release there. The taps moved two units nearer vbl and the discriminators
are 0.3 to 0.8 ns slower, which took away the little lead there was.
Nothing told the measure that its case had gone.

Fix: the measure now fails when the lower comparator is not high at the
mask's fall, and prints its lead as ``straddle_lead_ns``. The event arrives
2.8 ns before S2 and S3 open at tt, at 89.5 ns. A sweep at ss_1v08_m40 gave
a lead of -0.4 ns at 86.5 ns (absorbed in part by the held shaper), 0.78 ns
at 88 ns, 0.80 ns at 89.5 ns and -0.5 ns at 91 ns. At the four corners the
lead is 0.80 to 4.53 ns with no hit (``signoff sim`` of straddle on the
commit that made the change). With the planted upper-latch fault the row
fails at tt (one hit). The lead at ss_1v08_m40 stays under 1 ns at every
placement tried.

The clean-clone run of commit fa02844, with the drawn discriminator and the
route loads of the channel cell, failed the measure at ss_1v08_m40 and
ss_1v08_125. At ss_1v08_m40 the 100 fC crossing was seen one clock later and
the mask fell at 112.3 ns, 5 ns after the fixed event's placement assumed,
and at ss_1v08_125 the slower discriminator rose 0.5 ns after the release.
The deck now finds the release in a first run without the second event and
places that event 17.8 ns before it, and the event is 15 fC, because 10 fC
cannot straddle the release at the slow corners once the discriminator is
slower. On the drawn discriminator 15 fC led the release by 0.68 ns at
ss_1v08_m40 and 2.10 ns at ss_1v08_125, with the upper comparator still
rising after the release, where the planted upper-latch fault shows.

Drawn bias 16% above its schematic
----------------------------------

The first layout of the bias split MN1 into two 2 um fingers and set them
between the four outputs. The extracted bias sank 11.63 uA on each output
against the schematic's 10.04 uA at tt (``bias_ramp`` on ``core.toml``, 1 us
ramp).

Cause: the schematic's MN1 is one 4 um finger, while the outputs are 2 um
and MN2 has four 4 um fingers. Two 2 um halves carry less current per micron
than one 4 um finger, which raised both the output-to-reference ratio and the
effective ratio of MN2 to MN1 in the beta multiplier, so the whole bias rose.

Fix: MN1 is drawn as one 4 um finger, as in the schematic, beside the outputs
in the same orientation. R1 was first drawn as four 11 um segments, whose
extra contact heads left the outputs 2.5% low, and is now two 22 um segments,
0.45 to 0.85% below the schematic at the four corners.

Switching tracks beside the CSA output in the channel cell
----------------------------------------------------------

The first channel cell (commit 6e42a0d) recovered in 235 ns after 5 fC at tt
(``signoff sim`` of ``channel_event_5fc``), against 106.8 ns for the same
drawn leaves joined by the netlist (``event_5fc``), and gave a lower
hit 20 ns after the mask fell. The shaper drifted 10.9 mV below vbl at
160 ns and came back over 80 ns.

Cause: the routing channel put every net on its own vertical metal4 track at
1 um pitch, and rst_amp ran beside csa and rst_shaper beside shaper over the
whole height of the cell. The extraction gave 20.6 fF from rst_amp to csa,
23.8 fF from rst_shaper to shaper (3.2 fF of it inside the leaves) and
0.5 fF from rst_amp to in. Each release of S1 kicked the CSA output, which
C1 passed on to the shaper as a slow pulse.

Fix: a vss shield track stands between every sensitive group of tracks (in,
csa, sum, shaper, the taps) and every switching one, and runs as long as the
longer of its neighbours. rst_amp to csa fell to 0.001 fF, rst_shaper to
shaper to 3.8 fF and rst_amp to in to 0.04 fF, and the extracted channel
recovers in 106.8 ns at tt with a release step of -0.35 mV
(``signoff sim`` of ``channel_event_5fc`` on the layout of b6d800b, before
the columns were stacked from the bottom).

Drawn discriminator slower than its schematic
---------------------------------------------

The first layout of the discriminator put every nmos before every pmos in
one row. ``disc_delay`` gave 14 ns at tt against 5.1 ns on the schematic.

Cause: the slow nodes after the first stage ran on long tracks across the
cell. ``cmp_n``, which the 5 uA sink MI1N discharges, carried 63 fF.

Fix: nmos and pmos alternate along the signal path (10.1 ns), R1 to R4 are
cut into four segments each so that the drops stay short, and the slow nodes
run on the channel below the rails with an empty track between the first
stage's outputs (6.9 ns). The part in two rows gives 7.1 ns at tt and 9.8 ns
at ss_1v08_m40 against the row's 12 ns. What is left is mostly inside the
devices (6.8 fF from ``sig`` to ``stage1_sig``, multiplied by the stage's
gain). With three segments each, R1 and R2 ended on metal3 1.2 um to the
side, on the neighbouring chain, and LVS found the short; an even count ends
at the top.

Ladder and probes on the drawn cells
------------------------------------

- The ladder has no MOS, so its substrate was untied until the generator
  gained a ``tap`` part; the first tap failed the Metal1 end-cap rule M1.c1
  and is now covered in Metal1 whole.
- ``disc_gain`` probed M1 by instance name, which the extracted netlist
  renumbers, and failed there. It now reads probe copies of the devices, as
  ``csa_loop`` does.

Shaper switches below the capacitor rows
----------------------------------------

The first rows of ``shaper_network`` put the switches at the bottom, so the
``sum`` and ``inner`` risers from the capacitor rows crossed the channel of
``switch_gate`` and ``dummy_gate``. ``inner`` to ``dummy_gate`` rose from
0.16 to 3.1 fF, and at tt the release step was -6.8 mV and the 5 fC recovery
172 to 178 ns. With the switch row at the top the coupling is 0.16 fF again
and both rows are met.

Resistor implant lost in a second GDS write
-------------------------------------------

The first channel cell was written from the Magic session that had drawn the
leaves. Its extraction found no resistor at all: the rppd cells had lost
their pSD layer, which the cifin rule for ``pres`` needs, while the same
cells written earlier in the session as part of the ladder had it. Writing
the ladder a second time in that session lost it too.

Fix: ``layout/channel.tcl`` runs in a Magic session of its own, reads the
fixed leaf GDS with ``gds readonly true`` and writes them back unchanged.
