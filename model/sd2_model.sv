// ============================================================================
// sd2_model.sv  real-number model of the modulator, ideal phases
// ============================================================================
//
// One loop iteration is one clock. The comparator decides at the start of
// phi1 from x2, both integrators take their charge on phi2, and x2 takes x1
// as it was before that phi2 (Boser-Wooley delaying integrators). Voltages
// are differential. The loop is sd2_model_loop, which the logic testbench
// clocks from the phase generator instead.

`timescale 1ns / 1ps

module sd2_model;

  integer samples = 65536;
  string  out     = "bits.txt";
  string  states  = "";
  integer fd, fd_states, n;

  logic phi1e = 1'b0;
  logic phi1d = 1'b0;
  logic phi2  = 1'b0;
  logic dp    = 1'b0;
  logic dn    = 1'b0;
  logic q;

  sd2_model_loop loop (.*);

  // --------------------------------------------------------------------------
  // Phases, one clock each sample
  // --------------------------------------------------------------------------

  // Time steps are only for order. The bit is written once the comparator
  // has decided, and the DAC select follows it during phi2.
  initial begin
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("out=%s", out));
    fd = $fopen(out, "w");
    if (fd == 0) begin
      $display("error: cannot write %s", out);
      $finish(1);
    end
    fd_states = 0;
    if ($value$plusargs("states=%s", states)) begin
      fd_states = $fopen(states, "w");
      if (fd_states == 0) begin
        $display("error: cannot write %s", states);
        $finish(1);
      end
    end
    #1;
    $fdisplay(fd, "# sd2_model: amp %g V, dc %g V, fin %g Hz, fs %g Hz, seed %0d",
              loop.amp, loop.dc, loop.fin, loop.fs, loop.seed);

    for (n = 0; n < samples; n = n + 1) begin
      phi1e = 1'b1;
      #1 phi1d = 1'b1;
      $fdisplay(fd, "%0d", q);
      #1 phi1e = 1'b0;
      #1 phi1d = 1'b0;
      #1 phi2  = 1'b1;
      #1 dp    = q;
      dn       = ~q;
      #1 phi2  = 1'b0;
      #1 dp    = 1'b0;
      dn       = 1'b0;
      if (fd_states != 0)
        $fdisplay(fd_states, "%.12e %.12e", loop.x1, loop.x2);
    end

    $fclose(fd);
    if (fd_states != 0)
      $fclose(fd_states);
    if (loop.dac_errors != 0) begin
      $display("error: %0d DAC errors", loop.dac_errors);
      $finish(1);
    end
    $finish;
  end

endmodule
