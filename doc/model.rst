Channel model
=============

``model/channel_model.sv`` is a real-number model of one channel in
SystemVerilog, built around the real sequencer from ``rtl/sequencer.sv``. It
runs in Icarus and serves the rate record (``make rate``) and the logic
testbench (``model/logic_tb.sv``). Every parameter is taken from block runs at
one corner by ``model/characterise.tcl``, the ``model`` bench of
``signoff/channel.toml``, and nothing is kept between runs.

Equations
---------

The charge ``q`` on Cf decays through Rf, and the CSA output ``v`` follows it
through one rise pole, rising at most at the slew rate ``S_c``:

.. math::

   \frac{dq}{dt} = -\frac{q}{\tau_f} + i_{in}, \qquad
   \tau_r \frac{dv}{dt} = G\,q - v, \qquad
   \frac{dv}{dt} \le S_c

The shaper is the CR-RC of C1 with R1 and R2 with C2, followed by one lag that
stands for the op-amp and the CSA's output resistance:

.. math::

   \tau_1 \frac{d\ell}{dt} = v - \ell, \qquad
   \tau_2 \frac{dx}{dt} = A\,(v - \ell) - x, \qquad
   \tau_a \frac{dy}{dt} = x - y, \qquad
   v_{out} = V_b - y

While ``rst_amp`` is high ``q`` is held at zero, and while ``rst_shaper`` is
high ``ell`` follows ``v`` and ``x`` and ``y`` are held at zero, which is how
S1, S2 and S3 clear the channel.

Each discriminator trips where the shaper output crosses its trip level
``V_t`` and its output follows after a delay that falls with the input slope
``S`` (mV/ns) at the crossing:

.. math::

   d(S) = d_{fast} + \frac{d_{spread}}{\sqrt{1 + S / S_{knee}}}

The mask latch is the cell's own. The mask sets it, and it clears once the
mask is low and the lower comparator is low too. The hit is the comparator
output while the latch is clear.

Every pole is stepped as
``y[n] = a y[n-1] + (1 - a) (x[n] + x[n-1]) / 2`` with ``a = exp(-dt / tau)``,
exact for a held input. The step is 0.1 ns for 500 ns after each charge and
5 ns elsewhere, and a crossing is placed inside its step by interpolation.

Characterisation
----------------

The ``model`` bench makes three ngspice runs at the corner that ``signoff``
gives it, on the same cells as the channel benches (the charge amplifier and
the shaper extracted from their layout):

.. list-table::
   :header-rows: 1

   * - Run
     - Parameters
   * - ``model/front_end.spice``: the channel with every switch open and
       5 fC injected
     - ``G``, ``tau_r`` and ``tau_f`` by a least-squares fit of the CSA
       equations to the CSA output over 1.2 us. Then ``A``, ``tau_1``,
       ``tau_2``, ``tau_a`` by a fit of the shaper equations, driven by the
       fitted CSA, to the shaper output over 400 ns, with the rise above 10%
       of the peak weighted 30 times the rest. ``V_b`` is the shaper output
       before the charge
   * - ``model/discriminators.spice``: both discriminators with the bias and
       the ladder
     - ``V_t`` from a 20 mV/us ramp
   * - ``model/channel_widths.spice``: the whole channel with its sequencer
       at 5, 10, 20, 50 and 100 fC
     - The five widths that the model is held to. From each run also the
       delay of each discriminator, from the shaper's crossing of ``V_t`` to
       the hit, with the shaper's slope there. ``d_fast``, ``d_spread`` and
       ``S_knee`` are fitted by least squares to these five crossings

Last, ``tau_r``, ``S_c`` and a scale on ``A`` are fitted to the five widths by
running the model itself, with the fourth power of each width error as the
cost so that the worst charge weighs most. The waveform fit alone sets
``tau_r`` from the 5 fC step, where the CSA rise hardly shows, and left the
widths 13 to 21% long from 10 to 100 fC (``doc/design_failures.rst``). The
scale on ``A`` is there because the 5 fC upper crossing sits near the peak,
where 0.3 mV of height moves it by half a nanosecond.

The delay law was first fitted to six linear ramps from 0.25 to 25 mV/ns.
It missed the channel's 5 fC upper delay by 0.6 ns at ff_1v32_125, because
that crossing sits near the peak, where the input flattens after it, so the
channel's own crossings replaced the ramps.

The fits are Nelder-Mead with a fixed count of iterations, so a run is
repeatable. The bench prints every parameter, the worst error of each delay
law against its points, the undershoot after the pulse on the transistors
and in the model, the model and transistor widths at every charge,
``width_error_pct`` at 5 fC, which the specification's ``model_agreement``
row holds to 5% at every corner, and ``widths_error_pct``, the worst charge,
which the project's ``model_widths`` row holds to 5% at every corner.

Agreement
---------

In the ``.ci/run`` of commit 559386f the ``model`` bench gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - 5 fC width, transistors (ns)
     - 5 fC width, model against transistors (%)
     - Worst of 5 to 100 fC (%)
     - Undershoot after 5 fC, transistors and model (mV)
   * - tt_1v20_27
     - 11.98
     - 0.93
     - 1.64
     - 1.41 and 1.27
   * - ss_1v08_m40
     - 16.89
     - 0.78
     - 1.36
     - 1.00 and 0.82
   * - ss_1v08_125
     - 18.03
     - 1.21
     - 1.57
     - 1.39 and 1.22
   * - ff_1v32_125
     - 8.76
     - 1.73
     - 2.15
     - 2.19 and 2.03

Limits
------

The CSA's rise, its slew limit and the shaper gain are fitted to five widths,
so the model holds the transfer curve at the charges that the bench runs and
between them, but its pulse shape in the first nanoseconds is a fit, not the
transistors' own. The undershoot figures come from the waveform fit, before
the shaper gain is scaled. The delay laws are fitted to the crossings of
single events, so a pulse that rides on the tail of an earlier one is timed
by the same law. The rate record holds every event to the model's own
isolated width and does not depend on that.

We first fitted the delay as ``d_fast + k / sqrt(S)``, which missed the
measured delays by up to 0.35 ns, and the shaper without weighting, which left
the model 3.6% long at ff_1v32_125 (``doc/design_failures.rst``).
