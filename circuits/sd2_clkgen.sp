* ============================================================================
* sd2_clkgen.sp  non-overlapping phase generator, kit standard cells
* ============================================================================

* Each phase and its complement start from one split pair: an inverter and a
* two-inverter path from the same node, held in line by a cross-coupled inv_1
* keeper. Both then leave through buffers sized to their loads.
*
* Kit cells pull up about 1.5 times slower than they pull down, so a buffered
* complement falls early and rises late. Tied-input NAND cells from the
* opposite split node add pull-up only and cancel this (sized in clk_phases
* at ss_cold, skew under 30 ps).

.subckt sd2_clkgen clk rst_n q phi1e phi1eb phi1d phi1db phi2 phi2b phi2d phi2db
+ dp dpb dn dnb bs vdd vss

* ----------------------------------------------------------------------------
* Clock input
* ----------------------------------------------------------------------------

XCLKBUF   clock     clk       vdd vss sg13g2_buf_2    $ squares the bench edge
XCLKINV   clock_n   clock     vdd vss sg13g2_inv_2    $ latch and flop, light load
XTIE      high      vdd vss sg13g2_tiehi

* ----------------------------------------------------------------------------
* Non-overlap latch
* ----------------------------------------------------------------------------

* Phase 1 waits for phi2d and both DAC selects, so S4 has opened before S1 or
* S2 closes. The late inputs sit at the output end of the PMOS stack.
XSTART1   start1    clock_n dn dp phi2d vdd vss sg13g2_nor4_1  $ drives one delay cell
XSTART2   start2    clock phi1d         vdd vss sg13g2_nor2_1  $ drives one delay cell

* ----------------------------------------------------------------------------
* Gap delays
* ----------------------------------------------------------------------------

* Long-channel delay cells spread 1.6 times from ff_hot to ss_cold, against
* 2.3 times for plain logic, which keeps the gap between 1 and 2.5 ns.
XGAP1A    gap1a     start1    vdd vss sg13g2_dlygate4sd3_1  $ gap21 1.25 ns at ff_hot, 2.23 ns at ss_cold
XGAP1B    gap1b     gap1a     vdd vss sg13g2_dlygate4sd3_1
XGAP1C    gap1      gap1b     vdd vss sg13g2_dlygate4sd3_1
XGAP2A    gap2a     start2    vdd vss sg13g2_dlygate4sd3_1  $ gap12 1.21 ns at ff_hot, 2.13 ns at ss_cold
XGAP2B    gap2b     gap2a     vdd vss sg13g2_dlygate4sd3_1
XGAP2C    gap2c     gap2b     vdd vss sg13g2_dlygate4sd3_1
XGAP2D    gap2      gap2c     vdd vss sg13g2_buf_1     $ trim, NOR2 is faster than NOR4

* ----------------------------------------------------------------------------
* phi1e and phi1eb
* ----------------------------------------------------------------------------

XE1N      early1_n  gap1      vdd vss sg13g2_inv_4
XE1I      early1_i  gap1      vdd vss sg13g2_inv_1
XE1P      early1_p  early1_i  vdd vss sg13g2_inv_2
XE1KP     early1_p  early1_n  vdd vss sg13g2_inv_1
XE1KN     early1_n  early1_p  vdd vss sg13g2_inv_1

XPHI1E1   phi1e     early1_p  vdd vss sg13g2_buf_16   $ 4 sum-switch NMOS gates and lat, about 1 pF
XPHI1E2   phi1e     early1_p  vdd vss sg13g2_buf_16
XPHI1EU1  phi1e     early1_n early1_n vdd vss sg13g2_nand2_2  $ pull-up boost, 6 cells
XPHI1EU2  phi1e     early1_n early1_n vdd vss sg13g2_nand2_2
XPHI1EU3  phi1e     early1_n early1_n vdd vss sg13g2_nand2_2
XPHI1EU4  phi1e     early1_n early1_n vdd vss sg13g2_nand2_2
XPHI1EU5  phi1e     early1_n early1_n vdd vss sg13g2_nand2_2
XPHI1EU6  phi1e     early1_n early1_n vdd vss sg13g2_nand2_2

XPHI1EB1  phi1eb    early1_n  vdd vss sg13g2_buf_16   $ 4 sum-switch PMOS gates, about 2.6 pF
XPHI1EB2  phi1eb    early1_n  vdd vss sg13g2_buf_16
XPHI1EB3  phi1eb    early1_n  vdd vss sg13g2_buf_16
XPHI1EBU1 phi1eb    early1_p early1_p vdd vss sg13g2_nand2_2  $ pull-up boost, 5 cells
XPHI1EBU2 phi1eb    early1_p early1_p vdd vss sg13g2_nand2_2
XPHI1EBU3 phi1eb    early1_p early1_p vdd vss sg13g2_nand2_2
XPHI1EBU4 phi1eb    early1_p early1_p vdd vss sg13g2_nand2_2
XPHI1EBU5 phi1eb    early1_p early1_p vdd vss sg13g2_nand2_2

* ----------------------------------------------------------------------------
* phi1d and phi1db
* ----------------------------------------------------------------------------

* The delayed phase senses the phi1e line itself, so S2 always opens first.
XLEAD1    lead1     phi1e     vdd vss sg13g2_dlygate4sd3_1  $ lead 0.48 ns at ff_hot

XD1N      late1_n   lead1     vdd vss sg13g2_inv_2
XD1I      late1_i   lead1     vdd vss sg13g2_inv_1
XD1P      late1_p   late1_i   vdd vss sg13g2_inv_1
XD1KP     late1_p   late1_n   vdd vss sg13g2_inv_1
XD1KN     late1_n   late1_p   vdd vss sg13g2_inv_1

XPHI1D    phi1d     late1_p   vdd vss sg13g2_buf_4    $ 6 signal-gate NMOS gates and CMFB, about 0.15 pF
XPHI1DU   phi1d     late1_n late1_n vdd vss sg13g2_nand2_1
XPHI1DB   phi1db    late1_n   vdd vss sg13g2_buf_4    $ 6 signal-gate PMOS gates and CMFB, about 0.2 pF
XPHI1DBU  phi1db    late1_p late1_p vdd vss sg13g2_nand2_1

* ----------------------------------------------------------------------------
* phi2 and phi2b
* ----------------------------------------------------------------------------

XE2N      early2_n  gap2      vdd vss sg13g2_inv_4
XE2I      early2_i  gap2      vdd vss sg13g2_inv_1
XE2P      early2_p  early2_i  vdd vss sg13g2_inv_2
XE2KP     early2_p  early2_n  vdd vss sg13g2_inv_1
XE2KN     early2_n  early2_p  vdd vss sg13g2_inv_1

XPHI21    phi2      early2_p  vdd vss sg13g2_buf_16   $ 4 sum-switch NMOS gates and CMFB, about 1 pF
XPHI22    phi2      early2_p  vdd vss sg13g2_buf_16
XPHI2U1   phi2      early2_n early2_n vdd vss sg13g2_nand2_2  $ pull-up boost, 6 cells
XPHI2U2   phi2      early2_n early2_n vdd vss sg13g2_nand2_2
XPHI2U3   phi2      early2_n early2_n vdd vss sg13g2_nand2_2
XPHI2U4   phi2      early2_n early2_n vdd vss sg13g2_nand2_2
XPHI2U5   phi2      early2_n early2_n vdd vss sg13g2_nand2_2
XPHI2U6   phi2      early2_n early2_n vdd vss sg13g2_nand2_2

XPHI2B1   phi2b     early2_n  vdd vss sg13g2_buf_16   $ 4 sum-switch PMOS gates and CMFB, about 2.6 pF
XPHI2B2   phi2b     early2_n  vdd vss sg13g2_buf_16
XPHI2B3   phi2b     early2_n  vdd vss sg13g2_buf_16
XPHI2BU1  phi2b     early2_p early2_p vdd vss sg13g2_nand2_2  $ pull-up boost, 5 cells
XPHI2BU2  phi2b     early2_p early2_p vdd vss sg13g2_nand2_2
XPHI2BU3  phi2b     early2_p early2_p vdd vss sg13g2_nand2_2
XPHI2BU4  phi2b     early2_p early2_p vdd vss sg13g2_nand2_2
XPHI2BU5  phi2b     early2_p early2_p vdd vss sg13g2_nand2_2

* ----------------------------------------------------------------------------
* phi2d and DAC selects
* ----------------------------------------------------------------------------

* phi2d and both selects pass through the same NAND, split and driver, so
* they rise and fall together. q only moves while lag2 is low.
XLAG2     lag2      phi2      vdd vss sg13g2_dlygate4sd2_1  $ S3 closes 0.35 ns before S4 at ff_hot
XQINV     q_n       q         vdd vss sg13g2_inv_1

XSELD     select_d  lag2 high vdd vss sg13g2_nand2_1
XSELP     select_p  lag2 q    vdd vss sg13g2_nand2_1
XSELN     select_n  lag2 q_n  vdd vss sg13g2_nand2_1

XD2P      late2_p   select_d  vdd vss sg13g2_inv_2
XD2I      late2_i   select_d  vdd vss sg13g2_inv_1
XD2N      late2_n   late2_i   vdd vss sg13g2_inv_2
XD2KP     late2_p   late2_n   vdd vss sg13g2_inv_1
XD2KN     late2_n   late2_p   vdd vss sg13g2_inv_1
XPHI2D    phi2d     late2_p   vdd vss sg13g2_buf_2    $ 2 signal-gate NMOS gates, about 50 fF
XPHI2DB   phi2db    late2_n   vdd vss sg13g2_buf_2    $ 2 signal-gate PMOS gates, about 70 fF
XPHI2DBU  phi2db    late2_p high vdd vss sg13g2_nand2_1  $ one PMOS of boost only

XDPP      dp_p      select_p  vdd vss sg13g2_inv_2
XDPI      dp_i      select_p  vdd vss sg13g2_inv_1
XDPN      dp_n      dp_i      vdd vss sg13g2_inv_2
XDPKP     dp_p      dp_n      vdd vss sg13g2_inv_1
XDPKN     dp_n      dp_p      vdd vss sg13g2_inv_1
XDP       dp        dp_p      vdd vss sg13g2_buf_4    $ 2 refn-switch gates, about 0.12 pF
XDPU      dp        dp_n dp_n vdd vss sg13g2_nand2_1
XDPB      dpb       dp_n      vdd vss sg13g2_buf_4    $ 2 refp-switch gates, about 0.1 pF
XDPBU     dpb       dp_p dp_p vdd vss sg13g2_nand2_1

XDNP      dn_p      select_n  vdd vss sg13g2_inv_2
XDNI      dn_i      select_n  vdd vss sg13g2_inv_1
XDNN      dn_n      dn_i      vdd vss sg13g2_inv_2
XDNKP     dn_p      dn_n      vdd vss sg13g2_inv_1
XDNKN     dn_n      dn_p      vdd vss sg13g2_inv_1
XDN       dn        dn_p      vdd vss sg13g2_buf_4    $ 2 refn-switch gates, about 0.12 pF
XDNU      dn        dn_n dn_n vdd vss sg13g2_nand2_1
XDNB      dnb       dn_n      vdd vss sg13g2_buf_4    $ 2 refp-switch gates, about 0.1 pF
XDNBU     dnb       dn_p dn_p vdd vss sg13g2_nand2_1

* ----------------------------------------------------------------------------
* Output flop
* ----------------------------------------------------------------------------

XFLOP     bit       bit_n clock_n q rst_n vdd vss sg13g2_dfrbp_1  $ samples q on the falling clk edge
XBSBUF    bs        bit       vdd vss sg13g2_buf_2    $ external flop and wiring

.ends sd2_clkgen
