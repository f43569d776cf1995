// ============================================================================
// sd2_logic_reset_tb.sv  unknown outputs after reset release
// ============================================================================

`timescale 1ns / 1ps

module sd2_logic_reset_tb;

  localparam real PERIOD = 1.0e3 / 13.8;    // ns
  localparam int  HOLD   = 8;               // clocks in reset
  localparam int  AFTER  = 64;              // clocks checked after release

  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic phi1e, phi1eb, phi1d, phi1db, phi2, phi2b, phi2d, phi2db;
  logic dp, dpb, dn, dnb, bs, q;
  real  dc    = 0.1;
  string sdf  = "";

  sd2_logic dut (.*);

  sd2_loop loop (
    .phi1e (phi1e),
    .phi1d (phi1d),
    .phi2  (phi2),
    .dp    (dp),
    .dn    (dn),
    .dc    (dc),
    .q     (q)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // Power-up state
  // The non-overlap latch has no reset, and its loop holds X from time zero
  // in an event simulation. idle is forced high for the first 2 ns, inside
  // reset, to give it the state of a real power-up (+no_powerup skips this).
  initial
    if (!$test$plusargs("no_powerup")) begin
      force dut.idle = 1'b1;
      #2.0 release dut.idle;
    end

  // --------------------------------------------------------------------------
  // Outputs at every clock edge
  // --------------------------------------------------------------------------

  localparam int OUTPUTS = 13;

  logic   checking        = 1'b0;
  integer unknown_outputs = 0;
  integer edges           = 0;
  logic [OUTPUTS-1:0] levels;
  string  names [OUTPUTS] = '{"phi1e", "phi1eb", "phi1d", "phi1db", "phi2", "phi2b",
                              "phi2d", "phi2db", "dp", "dpb", "dn", "dnb", "bs"};

  always @(clk) begin
    levels = {phi1e, phi1eb, phi1d, phi1db, phi2, phi2b, phi2d, phi2db, dp, dpb, dn, dnb, bs};
    if (checking) begin
      edges = edges + 1;
      for (int index = 0; index < OUTPUTS; index++)
        if (levels[OUTPUTS - 1 - index] !== 1'b0 && levels[OUTPUTS - 1 - index] !== 1'b1) begin
          unknown_outputs = unknown_outputs + 1;
          if (unknown_outputs <= 5)
            $display("%10.3f ns  %s is %b", $realtime, names[index], levels[OUTPUTS - 1 - index]);
        end
    end
  end

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------

  // Release falls a third of a period after a rising edge, away from both
  // edges of the flop clock.
  initial begin
    if ($value$plusargs("sdf=%s", sdf))
      $sdf_annotate(sdf, dut);
    repeat (HOLD) @(posedge clk);
    #(PERIOD / 3.0) rst_n = 1'b1;
    checking = 1'b1;
    repeat (AFTER) @(posedge clk);
    #1.0 checking = 1'b0;
    $display("edges checked   = %0d", edges);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
