// ============================================================================
// sd2_logic.sv  phase generator, DAC selects and output flop
// ============================================================================

module sd2_logic (
  input  logic clk,
  input  logic rst_n,
  input  logic q,
  output logic phi1e,
  output logic phi1eb,
  output logic phi1d,
  output logic phi1db,
  output logic phi2,
  output logic phi2b,
  output logic phi2d,
  output logic phi2db,
  output logic dp,
  output logic dpb,
  output logic dn,
  output logic dnb,
  output logic bs
);

  logic clock_n;
  logic idle, gap1, gap2, ready;
  logic start1_n, start2_n, hold1, hold2;
  logic lead1, late1_n;
  logic q_n;

  // --------------------------------------------------------------------------
  // Clock input
  // --------------------------------------------------------------------------

  (* keep *) sg13g2_inv_1 XCLKINV (.Y(clock_n), .A(clk));

  // --------------------------------------------------------------------------
  // Non-overlap latch
  // --------------------------------------------------------------------------

  // The latch is an asynchronous loop through hold1 and hold2, and its gap
  // is the delay line alone. Every cell is kept by name so that synthesis
  // neither breaks the loop nor shortens the line.
  (* keep *) sg13g2_nor4_1        XIDLE  (.Y(idle), .A(phi1d), .B(phi2d), .C(dp), .D(dn));
  (* keep *) sg13g2_dlygate4sd3_1 XGAP1  (.X(gap1), .A(idle));
  (* keep *) sg13g2_dlygate4sd3_1 XGAP2  (.X(gap2), .A(gap1));
  (* keep *) sg13g2_dlygate4sd1_1 XGAP3  (.X(ready), .A(gap2));

  (* keep *) sg13g2_o21ai_1 XSTART1 (.Y(start1_n), .A1(ready), .A2(hold1), .B1(clk));
  (* keep *) sg13g2_o21ai_1 XSTART2 (.Y(start2_n), .A1(ready), .A2(hold2), .B1(clock_n));

  // --------------------------------------------------------------------------
  // phi1e and phi1eb
  // --------------------------------------------------------------------------

  (* keep *) sg13g2_inv_4  XHOLD1  (.Y(hold1),  .A(start1_n));
  (* keep *) sg13g2_inv_4  XPHI1E  (.Y(phi1e),  .A(start1_n));
  (* keep *) sg13g2_inv_16 XPHI1EB (.Y(phi1eb), .A(hold1));

  // --------------------------------------------------------------------------
  // phi1d and phi1db
  // --------------------------------------------------------------------------

  (* keep *) sg13g2_dlygate4sd3_1 XLEAD1  (.X(lead1),   .A(phi1e));
  (* keep *) sg13g2_inv_1         XLATE1  (.Y(late1_n), .A(lead1));
  (* keep *) sg13g2_inv_4         XPHI1D  (.Y(phi1d),   .A(late1_n));
  (* keep *) sg13g2_inv_4         XPHI1DB (.Y(phi1db),  .A(lead1));

  // --------------------------------------------------------------------------
  // phi2 and phi2b
  // --------------------------------------------------------------------------

  (* keep *) sg13g2_inv_4  XHOLD2 (.Y(hold2), .A(start2_n));
  (* keep *) sg13g2_inv_4  XPHI2  (.Y(phi2),  .A(start2_n));
  (* keep *) sg13g2_inv_16 XPHI2B (.Y(phi2b), .A(hold2));

  // --------------------------------------------------------------------------
  // phi2d and DAC selects
  // --------------------------------------------------------------------------

  // Drive strengths follow the switch loads, so these stay kit cells too.
  (* keep *) sg13g2_inv_2 XPHI2D  (.Y(phi2d),  .A(phi2b));
  (* keep *) sg13g2_inv_2 XPHI2DB (.Y(phi2db), .A(phi2));
  (* keep *) sg13g2_inv_1 XQINV   (.Y(q_n),    .A(q));

  (* keep *) sg13g2_nand2_2 XDPB (.Y(dpb), .A(phi2), .B(q));
  (* keep *) sg13g2_inv_8   XDP  (.Y(dp),  .A(dpb));
  (* keep *) sg13g2_nand2_2 XDNB (.Y(dnb), .A(phi2), .B(q_n));
  (* keep *) sg13g2_inv_8   XDN  (.Y(dn),  .A(dnb));

  // --------------------------------------------------------------------------
  // Output flop
  // --------------------------------------------------------------------------

  always_ff @(posedge clock_n or negedge rst_n)
    if (!rst_n)
      bs <= 1'b0;
    else
      bs <= q;

endmodule
