// Real-number model of one Begrise channel around the reset sequencer at the RTL.
`timescale 1ns/1ps

// DISCRIMINATOR
// A trip level and a delay that falls with the input slope, as
// delay = DelayNs + SpreadNs / sqrt(1 + slope / KneeMvPerNs). The mask latch is the
// cell's own: the mask sets it, and it clears once the mask is low and the
// clear input (the lower comparator) is low too.
module discriminator_model #(
  parameter real TripV       = 0.0,
  parameter real DelayNs     = 0.0,
  parameter real SpreadNs    = 0.0,
  parameter real KneeMvPerNs = 0.0
) (
  input  real  sig,
  input  logic mask,
  input  logic clear,
  output logic cmp,
  output logic hit
);

  real  previous_v;
  real  previous_ns;
  logic below = 1'b0;
  logic blocked = 1'b0;

  initial begin
    cmp = 1'b0;
    previous_v = 1.0e3;
    previous_ns = 0.0;
  end

  function automatic real delay_after(real slope_v_per_ns);
    return DelayNs + SpreadNs / $sqrt(1.0 + 1.0e3 * slope_v_per_ns / KneeMvPerNs);
  endfunction

  // The crossing is interpolated inside the step, and the edge is placed
  // after it by the delay of that slope.
  always @(sig) begin : trip
    real step_ns, crossing_ns, edge_ns;
    step_ns = $realtime - previous_ns;
    if (step_ns > 0.0 && (sig < TripV) != below) begin
      crossing_ns = previous_ns + step_ns * (previous_v - TripV) / (previous_v - sig);
      edge_ns = crossing_ns + delay_after(((previous_v > sig) ? previous_v - sig : sig - previous_v) / step_ns);
      below = (sig < TripV);
      if (below) cmp <= #((edge_ns > $realtime) ? edge_ns - $realtime : 0.0) 1'b1;
      else       cmp <= #((edge_ns > $realtime) ? edge_ns - $realtime : 0.0) 1'b0;
    end
    previous_v = sig;
    previous_ns = $realtime;
  end

  // MASK LATCH
  always @* begin
    if (mask)        blocked = 1'b1;
    else if (!clear) blocked = 1'b0;
  end

  assign hit = cmp & !blocked;

endmodule


// CHANNEL
// Parameters come from block runs at one corner (model/characterise.tcl);
// zero means not given, and the run stops.
module channel_model #(
  parameter real CsaGain         = 0.0,  // V/C, CSA step for the charge
  parameter real CsaRiseNs       = 0.0,  // CSA rise pole
  parameter real CsaSlewVPerNs   = 0.0,  // largest rate of the CSA's rise
  parameter real CsaDecayNs      = 0.0,  // Rf*Cf
  parameter real ShaperGain      = 0.0,  // R2/R1 of the CR-RC
  parameter real ShaperCrNs      = 0.0,  // differentiator, C1 with R1
  parameter real ShaperRcNs      = 0.0,  // integrator, C2 with R2
  parameter real ShaperAmpNs     = 0.0,  // lag of the op-amp and the CSA output
  parameter real BaselineV       = 0.0,  // shaper output at rest
  parameter real LowerTripV      = 0.0,
  parameter real LowerDelayNs    = 0.0,  // delay at a fast input
  parameter real LowerSpreadNs   = 0.0,  // added at a slow input
  parameter real LowerKnee       = 0.0,  // mV/ns
  parameter real UpperTripV      = 0.0,
  parameter real UpperDelayNs    = 0.0,
  parameter real UpperSpreadNs   = 0.0,
  parameter real UpperKnee       = 0.0,
  parameter real StepNs          = 0.1,  // step while a pulse can cross a threshold
  parameter real IdleStepNs      = 5.0,  // step elsewhere
  parameter real ActiveNs        = 500.0 // fine steps after each charge
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] delay,
  input  logic [3:0] width,
  output real        shaper,
  output logic       cmp_lower,
  output logic       cmp_upper,
  output logic       hit_lower,
  output logic       hit_upper,
  output logic       rst_amp,
  output logic       rst_shaper,
  output logic       mask
);

  // STATE
  real charge;         // C on Cf, decaying through Rf
  real csa;            // V above the CSA's quiescent level
  real csa_ideal;
  real differentiator; // low-pass part of C1 with R1, the CR output is csa less this
  real integrator;
  real amplifier;
  real cr_output;
  real last_ns;
  real active_until_ns;
  event woken;

  initial begin
    if (CsaGain <= 0.0 || CsaRiseNs <= 0.0 || CsaSlewVPerNs <= 0.0 || CsaDecayNs <= 0.0 || ShaperGain <= 0.0
        || ShaperCrNs <= 0.0 || ShaperRcNs <= 0.0 || ShaperAmpNs <= 0.0 || BaselineV <= 0.0
        || LowerTripV <= 0.0 || UpperTripV <= 0.0 || LowerDelayNs < 0.0 || UpperDelayNs < 0.0
        || LowerSpreadNs < 0.0 || UpperSpreadNs < 0.0 || LowerKnee <= 0.0 || UpperKnee <= 0.0)
      $fatal(1, "channel_model: a parameter is missing or out of range");
    charge = 0.0;
    csa = 0.0;
    csa_ideal = 0.0;
    differentiator = 0.0;
    integrator = 0.0;
    amplifier = 0.0;
    cr_output = 0.0;
    last_ns = 0.0;
    active_until_ns = 0.0;
    shaper = BaselineV;
  end

  // One pole, trapezoidal in its input, exact for a held input
  function automatic real pole(real state, real previous_input, real input_now, real step_ns, real tau_ns);
    real keep;
    keep = $exp(-step_ns / tau_ns);
    return keep * state + (1.0 - keep) * 0.5 * (previous_input + input_now);
  endfunction

  // TIME STEP
  task automatic advance();
    real step_ns, ideal_now, csa_now, cr_now;
    step_ns = $realtime - last_ns;
    if (step_ns <= 0.0) return;

    // Charge amplifier
    charge = rst_amp ? 0.0 : charge * $exp(-step_ns / CsaDecayNs);
    ideal_now = CsaGain * charge;
    csa_now = pole(csa, csa_ideal, ideal_now, step_ns, CsaRiseNs);
    if (csa_now > csa + CsaSlewVPerNs * step_ns) csa_now = csa + CsaSlewVPerNs * step_ns;

    // CR-RC shaper
    if (rst_shaper) begin
      differentiator = csa_now;
      cr_now = 0.0;
      integrator = 0.0;
      amplifier = 0.0;
    end else begin
      differentiator = pole(differentiator, csa, csa_now, step_ns, ShaperCrNs);
      cr_now = ShaperGain * (csa_now - differentiator);
      begin : lag
        real integrator_now;
        integrator_now = pole(integrator, cr_output, cr_now, step_ns, ShaperRcNs);
        amplifier = pole(amplifier, integrator, integrator_now, step_ns, ShaperAmpNs);
        integrator = integrator_now;
      end
    end

    csa_ideal = ideal_now;
    csa = csa_now;
    cr_output = cr_now;
    last_ns = $realtime;
    shaper = BaselineV - amplifier;
  endtask

  // Charge arrives at the moment of the call; positive for the detector's electrons.
  task automatic inject(real coulomb);
    advance();
    if (!rst_amp) charge = charge + coulomb;
    csa_ideal = CsaGain * charge;
    active_until_ns = $realtime + ActiveNs;
    -> woken;
  endtask

  always @(woken)
    while ($realtime < active_until_ns) begin
      #(StepNs);
      advance();
    end

  always begin
    #(IdleStepNs);
    if ($realtime >= active_until_ns) advance();
  end

  // Switch edges take effect at once.
  always @(rst_amp or rst_shaper) advance();

  // DISCRIMINATORS
  // The upper latch is cleared by the lower comparator, as in the cells.
  discriminator_model #(
    .TripV       (LowerTripV),
    .DelayNs     (LowerDelayNs),
    .SpreadNs    (LowerSpreadNs),
    .KneeMvPerNs (LowerKnee)
  ) lower (
    .sig   (shaper),
    .mask  (mask),
    .clear (cmp_lower),
    .cmp   (cmp_lower),
    .hit   (hit_lower)
  );

  discriminator_model #(
    .TripV       (UpperTripV),
    .DelayNs     (UpperDelayNs),
    .SpreadNs    (UpperSpreadNs),
    .KneeMvPerNs (UpperKnee)
  ) upper (
    .sig   (shaper),
    .mask  (mask),
    .clear (cmp_lower),
    .cmp   (cmp_upper),
    .hit   (hit_upper)
  );

  // SEQUENCER
  sequencer reset_sequencer (
    .clk        (clk),
    .rst_n      (rst_n),
    .cmp_upper  (cmp_upper),
    .delay      (delay),
    .width      (width),
    .rst_amp    (rst_amp),
    .rst_shaper (rst_shaper),
    .mask       (mask)
  );

endmodule
