// Real-number model of stillwake.
// The analog part is the biquad's two state equations in differential voltages. Each transconductor is a current
// G (v - A3 v^3 - TAU dv/dt) into the integrating capacitance of its output node, where TAU gives it the phase lag of
// its folded cascode, and the two equations are integrated by fourth-order Runge-Kutta at a fixed step. Its
// parameters are those of one corner and trim code, taken from block simulations by the model bench. The bias lines
// approach their level exponentially after EN, fast while FC is high, and scale every G on the way. The tuning loop
// holds G at G_START, the constant-gm point, until the clamps open, and then takes it to G exponentially.

`timescale 1ns / 1ps

module stillwake_analog_model #(
  parameter real G           = 42e-6,   // one transconductor, small-signal, S
  parameter real A3          = 0.0,     // cubic coefficient of its DC transfer, 1/V^2
  parameter real GO          = 5e-8,    // its output conductance, S
  parameter real TAU         = 0.4e-9,  // its excess phase as a time constant, s
  parameter real CX          = 2.2e-12, // node X with every load on it, F
  parameter real CY          = 4.5e-12, // node Y with the output load, F
  parameter real GCLAMP_X    = 5.7e-3,  // clamp on X while CLAMP is high, S
  parameter real GCLAMP_Y    = 5.7e-3,  // clamp on Y, S
  parameter real T_BIAS_OK   = 60e-9,   // EN to BIAS_OK, s
  parameter real T_BIAS      = 0.3e-6,  // EN to bias lines within 1%, FC high throughout, s
  parameter real T_BIAS_SLOW = 0.9e-6,  // the same with FC low, s
  parameter real G_START     = 42e-6,   // G with the tuning loop held at its start, S
  parameter real T_LOOP      = 0.8e-6,  // CLAMP fall to G within about 2% (VBN within 2 mV), s
  parameter real STEP_NS     = 1.0      // integration step, ns
) (
  input  logic en,
  input  logic fc,
  input  logic clamp,
  input  real  vin,      // INP - INN, V
  output real  vx,       // XP - XN, V
  output real  vout,     // OUTP - OUTN, V
  output logic bias_ok
);

  localparam real PI = 3.141592653589793;
  localparam real DT = STEP_NS * 1e-9;

  // Node conductances: G1, G2 and G4 drive X, G3 drives Y
  localparam real GX = 3.0 * GO;
  localparam real GY = GO;

  // Cutoff and Q of the linear biquad, from its characteristic polynomial
  //   s^2 ((CX - G TAU) CY + G^2 TAU^2) + s ((CX - G TAU) GY + (G + GX) CY - 2 G^2 TAU) + G^2 + (G + GX) GY
  localparam real A2 = (CX - G * TAU) * CY + G * G * TAU * TAU;
  localparam real A1 = (CX - G * TAU) * GY + (G + GX) * CY - 2.0 * G * G * TAU;
  localparam real A0 = G * G + (G + GX) * GY;
  localparam real W0 = $sqrt(A0 / A2);
  localparam real F0 = W0 / (2.0 * PI);
  localparam real Q = W0 * A2 / A1;

  real bias;
  real loop;
  real t_enable;

  function automatic real cubic(input real v);
    return v - A3 * v * v * v;
  endfunction

  // State equations
  //   CX dx/dt = G1 u - G (y - TAU dy/dt) - G (x - TAU dx/dt) - GX x
  //   CY dy/dt = G (x - TAU dx/dt) - GY y
  // solved for dx/dt and dy/dt. G1's own lag only delays the response, so it is left out.
  task automatic derivatives(input real x, input real y, input real u, input real gain,
                             output real dx, output real dy);
    real rx, ry, determinant;
    rx = gain * (cubic(u) - cubic(y) - cubic(x)) - GX * x;
    ry = gain * cubic(x) - GY * y;
    determinant = (CX - gain * TAU) * CY + gain * gain * TAU * TAU;
    dx = (CY * rx + gain * TAU * ry) / determinant;
    dy = ((CX - gain * TAU) * ry - gain * TAU * rx) / determinant;
  endtask

  always @(posedge en) t_enable = $realtime;

  initial begin
    real gain, tau;
    real kx1, ky1, kx2, ky2, kx3, ky3, kx4, ky4;

    vx = 0.0;
    vout = 0.0;
    bias = 0.0;
    loop = G_START / G;
    t_enable = 0.0;
    bias_ok = 1'b0;

    forever begin
      #(STEP_NS);

      // Bias lines
      // Power-down discharges them at once; the start-up circuit restarts them from zero.
      if (en !== 1'b1) begin
        bias = 0.0;
        bias_ok = 1'b0;
      end else begin
        tau = ((fc === 1'b0) ? T_BIAS_SLOW : T_BIAS) / $ln(100.0);
        bias = bias + (1.0 - bias) * (1.0 - $exp(-DT / tau));
        bias_ok = (($realtime - t_enable) * 1e-9 >= T_BIAS_OK);
      end

      // Tuning loop
      if (en !== 1'b1 || clamp !== 1'b0)
        loop = G_START / G;
      else
        loop = loop + (1.0 - loop) * (1.0 - $exp(-DT * $ln(50.0) / T_LOOP));

      // Biquad, one Runge-Kutta step with the input held
      gain = G * bias * loop;
      derivatives(vx, vout, vin, gain, kx1, ky1);
      derivatives(vx + 0.5 * DT * kx1, vout + 0.5 * DT * ky1, vin, gain, kx2, ky2);
      derivatives(vx + 0.5 * DT * kx2, vout + 0.5 * DT * ky2, vin, gain, kx3, ky3);
      derivatives(vx + DT * kx3, vout + DT * ky3, vin, gain, kx4, ky4);
      vx = vx + DT / 6.0 * (kx1 + 2.0 * kx2 + 2.0 * kx3 + kx4);
      vout = vout + DT / 6.0 * (ky1 + 2.0 * ky2 + 2.0 * ky3 + ky4);

      // Clamps
      // Their time constant, under half a nanosecond, is shorter than the step, so they are
      // applied exactly after the rest.
      if (clamp !== 1'b0) begin
        vx = vx * $exp(-GCLAMP_X * DT / CX);
        vout = vout * $exp(-GCLAMP_Y * DT / CY);
      end
    end
  end

endmodule

// The macro: analog model and the wake-up sequencer
module stillwake #(
  parameter real G           = 42e-6,
  parameter real A3          = 0.0,
  parameter real GO          = 5e-8,
  parameter real TAU         = 0.4e-9,
  parameter real CX          = 2.2e-12,
  parameter real CY          = 4.5e-12,
  parameter real GCLAMP_X    = 5.7e-3,
  parameter real GCLAMP_Y    = 5.7e-3,
  parameter real T_BIAS_OK   = 60e-9,
  parameter real T_BIAS      = 0.3e-6,
  parameter real T_BIAS_SLOW = 0.9e-6,
  parameter real G_START     = 42e-6,
  parameter real T_LOOP      = 0.8e-6,
  parameter real STEP_NS     = 1.0
) (
  input  logic       en,
  input  logic       clk,
  input  logic [4:0] hold,
  input  real        vin,
  output real        vout,
  output logic       ready
);

  logic bias_ok;
  logic fc;
  logic clamp;
  logic chop;
  logic smp;
  real  vx;

  stillwake_analog_model #(
    .G(G), .A3(A3), .GO(GO), .TAU(TAU), .CX(CX), .CY(CY), .GCLAMP_X(GCLAMP_X), .GCLAMP_Y(GCLAMP_Y),
    .T_BIAS_OK(T_BIAS_OK), .T_BIAS(T_BIAS), .T_BIAS_SLOW(T_BIAS_SLOW), .G_START(G_START), .T_LOOP(T_LOOP),
    .STEP_NS(STEP_NS)
  ) analog (
    .en(en), .fc(fc), .clamp(clamp), .vin(vin), .vx(vx), .vout(vout), .bias_ok(bias_ok)
  );

  stillwake_seq sequencer (
    .clk(clk), .en(en), .bias_ok(bias_ok), .hold(hold), .fc(fc), .clamp(clamp), .ready(ready),
    .chop(chop), .smp(smp)
  );

endmodule
