// ============================================================================
// sd2_loop.sv  real-number loop clocked by the logic
// ============================================================================

`timescale 1ns / 1ps

module sd2_loop #(
  parameter real A1       = 4.0 / 24.0,
  parameter real A2       = 6.0 / 12.0,
  parameter real B2       = 2.0 / 12.0,
  parameter real VREF     = 0.6,
  parameter real GAIN1_DB = 80.0,
  parameter real GAIN2_DB = 80.0,
  parameter real DECIDE   = 0.3      // comparator decision time (ns)
) (
  input  logic phi1e,
  input  logic phi1d,
  input  logic phi2,
  input  logic dp,
  input  logic dn,
  input  real  dc,
  output logic q
);

  real x1 = 0.0;
  real x2 = 0.0;
  real u  = 0.0;
  real v, p1, g1, p2, g2;
  integer dac_errors = 0;

  // Leakage from finite OTA gain, as in the model
  initial begin
    g1 = 1.0 / (1.0 + (1.0 + A1) / (10.0 ** (GAIN1_DB / 20.0)));
    p1 = g1 * (1.0 + 1.0 / (10.0 ** (GAIN1_DB / 20.0)));
    g2 = 1.0 / (1.0 + (1.0 + A2 + B2) / (10.0 ** (GAIN2_DB / 20.0)));
    p2 = g2 * (1.0 + 1.0 / (10.0 ** (GAIN2_DB / 20.0)));
    q  = 1'b0;
  end

  // Comparator at the start of phi1
  always @(posedge phi1e)
    q <= #(DECIDE) (x2 > 0.0);

  // Input sample as S1 opens
  always @(negedge phi1d)
    u = dc;

  // Charge transfer as S3 opens
  // The DAC level is read here because dp and dn fall after phi2. A select
  // that is neither exactly dp nor exactly dn is counted and leaves the
  // integrators untouched.
  always @(negedge phi2) begin
    if (dp === 1'b1 && dn === 1'b0)
      v = VREF;
    else if (dp === 1'b0 && dn === 1'b1)
      v = -VREF;
    else begin
      dac_errors = dac_errors + 1;
      v = 0.0;
    end
    if (dp !== dn) begin
      x2 = p2 * x2 + g2 * (A2 * x1 - B2 * v);
      x1 = p1 * x1 + g1 * A1 * (u - v);
    end
  end

endmodule
