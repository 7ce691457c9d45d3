// Athlix modulator real-number model

`timescale 1ns / 1fs

module athlix_dsm_model #(
  // First integrator: C1 dV1/dt = clip(GM1 (vin + K2 vin^2 + K3 vin^3 + OFFSET + noise), ICLIP1)
  //                   - ID1 D - GOUT1 V1, with abs(V1) <= V1_LIMIT
  parameter real GM1 = 1.36e-6,            // S
  parameter real K2 = 0.0,                 // 1/V
  parameter real K3 = 0.0,                 // 1/V^2
  parameter real OFFSET = 0.0,             // V, referred to the input
  parameter real C1 = 12.0e-12,            // F
  parameter real GOUT1 = 1.37e-9,          // S
  parameter real ID1 = 1.2e-6,             // A
  parameter real ICLIP1 = 1.7e-6,          // A, the core's differential output at full steering
  parameter real V1_LIMIT = 2.0,           // V, differential

  // Second integrator: C2 dV2/dt = GM2 V1 - ID2 D - GOUT2 V2, with abs(V2) <= V2_LIMIT
  parameter real GM2 = 10.0e-6,            // S
  parameter real C2 = 10.0e-12,            // F
  parameter real GOUT2 = 26.0e-9,          // S
  parameter real ID2 = 1.5e-6,             // A
  parameter real V2_LIMIT = 2.5,           // V, differential

  // Comparator: D = sign(V2 + CMP_OFFSET) at the rising clock edge
  parameter real CMP_OFFSET = 0.0,         // V

  // Input noise: white density and flicker corner, an estimate from .noise
  parameter real NOISE_DENSITY = 0.0,      // V/sqrt(Hz), one-sided
  parameter real FLICKER_CORNER = 0.0,     // Hz
  parameter int  SEED = 1,

  // Timing
  parameter real STEP = 30.517578125,      // ns, integration sub-step (T/32 at 1.024 MHz)
  parameter real PRECHARGE = 1800.0,       // ns, integrators held at zero after en rises
  parameter real OUTPUT_DELAY = 3.0,       // ns, clk to dout
  parameter real SHIFT_DELAY = 1.0,        // ns, clk to clk_l and en to en_l

  // Operating range of the supplies and reference
  parameter real VDD_MIN = 2.9,
  parameter real VDDL_MIN = 1.0,
  parameter real IREF_MIN = 4.0e-6,
  parameter real IREF_MAX = 6.0e-6
) (
  input  real  inp,
  input  real  inn,
  input  logic clk,
  input  logic en,
  input  real  iref,
  output logic dout,
  output logic clk_l,
  output logic en_l,
  input  real  vdd,
  input  real  vddl,
  input  real  vss
);

  // Flicker noise as a sum of first-order sources, two a decade from 1 Hz to 100 kHz
  localparam int POLES = 11;
  localparam real POLE_LOW = 1.0;
  localparam real POLE_RATIO = 3.1622776601683795;
  localparam real PI = 3.141592653589793;

  real v1, v2;
  real decision;
  real last_time;
  real release_time;
  real noise;
  real flicker [POLES];
  real period;
  real last_edge;
  integer seed;
  logic powered;

  // Level shifters
  always @(clk) clk_l <= #(SHIFT_DELAY) clk;
  always @(en) en_l <= #(SHIFT_DELAY) en;

  assign powered = (vdd - vss > VDD_MIN) && (vddl - vss > VDDL_MIN)
                   && (iref > IREF_MIN) && (iref < IREF_MAX);

  initial begin
    seed = SEED;
    v1 = 0.0;
    v2 = 0.0;
    decision = -1.0;
    noise = 0.0;
    period = 976.5625e-9;
    last_edge = -1.0;
    last_time = 0.0;
    release_time = 0.0;
    dout = 1'b0;

    // Start each flicker source from its stationary spread, because the slowest take longer
    // than a record to reach it from zero
    for (int pole = 0; pole < POLES; pole++)
      flicker[pole] = NOISE_DENSITY * $sqrt(FLICKER_CORNER * $ln(POLE_RATIO)) * gaussian();
  end

  function automatic real transfer(input real vin);
    return vin + K2 * vin * vin + K3 * vin * vin * vin + OFFSET;
  endfunction

  function automatic real limit(input real value, input real bound);
    if (value > bound) return bound;
    if (value < -bound) return -bound;
    return value;
  endfunction

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) * 1.0e-6;
  endfunction

  // Integrate from the last update, or from the end of the precharge, to now
  task automatic integrate();
    real dt, vin, slope1;
    if (en && $realtime > release_time) begin
      if (last_time < release_time) last_time = release_time;
      dt = ($realtime - last_time) * 1.0e-9;
      vin = inp - inn;
      slope1 = (limit(GM1 * transfer(vin + noise), ICLIP1) - ID1 * decision - GOUT1 * v1) / C1;
      v2 = limit(v2 + (GM2 * (v1 + slope1 * dt / 2.0) - ID2 * decision - GOUT2 * v2) * dt / C2,
                 V2_LIMIT);
      v1 = limit(v1 + slope1 * dt, V1_LIMIT);
    end
    last_time = $realtime;
  endtask

  // Drive dout after the comparator and shifter delay, unless en has fallen meanwhile
  task automatic settle_output(input logic value);
    fork
      begin
        #(OUTPUT_DELAY);
        if (en) dout = value;
      end
    join_none
  endtask

  // Draw the input noise for the next period: white at NOISE_DENSITY, plus first-order sources
  // of equal variance whose sum falls as 1/f below FLICKER_CORNER
  task automatic draw_noise(input real dt);
    real white_sigma, flicker_sigma, decay;
    white_sigma = NOISE_DENSITY / $sqrt(2.0 * dt);
    flicker_sigma = NOISE_DENSITY * $sqrt(FLICKER_CORNER * $ln(POLE_RATIO));
    noise = white_sigma * gaussian();
    for (int pole = 0; pole < POLES; pole++) begin
      decay = $exp(-2.0 * PI * POLE_LOW * (POLE_RATIO ** pole) * dt);
      flicker[pole] = decay * flicker[pole] + $sqrt(1.0 - decay * decay) * flicker_sigma * gaussian();
      noise = noise + flicker[pole];
    end
  endtask

  // Fixed sub-steps
  initial forever begin
    #(STEP);
    integrate();
  end

  // Decide at the rising edge; the period in use sets the noise's sample time
  always @(posedge clk) begin
    integrate();
    if (last_edge >= 0.0) period = ($realtime - last_edge) * 1.0e-9;
    last_edge = $realtime;
    if (en) begin
      decision = (v2 + CMP_OFFSET > 0.0) ? 1.0 : -1.0;
      draw_noise(period);
      settle_output(powered ? decision > 0.0 : 1'bx);
    end
  end

  // Power-down holds the loop reset and dout low; the integrators start after the precharge
  always @(posedge en) begin
    release_time = $realtime + PRECHARGE;
    last_time = $realtime;
  end

  always @(negedge en) begin
    v1 = 0.0;
    v2 = 0.0;
    decision = -1.0;
    dout = 1'b0;
  end

endmodule
