* ============================================================================
* sd2_clkgen.sp  non-overlapping phase generator, kit standard cells
* ============================================================================

.subckt sd2_clkgen clk rst_n q phi1e phi1eb phi1d phi1db phi2 phi2b phi2d phi2db
+ dp dpb dn dnb bs vdd vss

* ----------------------------------------------------------------------------
* Clock input
* ----------------------------------------------------------------------------

XCLKINV   clock_n   clk                   vdd vss sg13g2_inv_1    $ flop and phase-2 gate only

* ----------------------------------------------------------------------------
* Non-overlap latch
* ----------------------------------------------------------------------------

* Both gaps share one delay line. It starts once the last line of either
* phase has fallen, and a phase that has started holds itself on until its
* half of clk ends. idle also waits for dp and dn, so no S4 is still on when
* S1 or S2 closes.
XIDLE     idle      phi1d phi2d dp dn     vdd vss sg13g2_nor4_1
XGAP1     gap1      idle                  vdd vss sg13g2_dlygate4sd3_1  $ gaps 1.10 ns at ff_hot, 2.17 ns at ss_cold
XGAP2     gap2      gap1                  vdd vss sg13g2_dlygate4sd3_1
XGAP3     ready     gap2                  vdd vss sg13g2_dlygate4sd1_1  $ trim; sd2 here stopped whole-modulator runs (doc/failures.rst, 5.9)

XSTART1   start1_n  ready hold1 clk       vdd vss sg13g2_o21ai_1
XSTART2   start2_n  ready hold2 clock_n   vdd vss sg13g2_o21ai_1

* ----------------------------------------------------------------------------
* phi1e and phi1eb
* ----------------------------------------------------------------------------

* Line loads quoted below include the wire.
XHOLD1    hold1     start1_n              vdd vss sg13g2_inv_4    $ also drives the phi1eb driver
XPHI1E    phi1e     start1_n              vdd vss sg13g2_inv_4    $ 4 S2 NMOS gates and lat, 90 fF
XPHI1EB   phi1eb    hold1                 vdd vss sg13g2_inv_16   $ 4 S2 PMOS gates, 280 fF; fast to make up its extra stage

* ----------------------------------------------------------------------------
* phi1d and phi1db
* ----------------------------------------------------------------------------

* The delayed phase follows the phi1e line itself, so S2 always opens first.
XLEAD1    lead1     phi1e                 vdd vss sg13g2_dlygate4sd3_1  $ lead 0.50 ns at ff_hot
XLATE1    late1_n   lead1                 vdd vss sg13g2_inv_1
XPHI1D    phi1d     late1_n               vdd vss sg13g2_inv_4    $ 6 signal-gate NMOS and CMFB, 135 fF
XPHI1DB   phi1db    lead1                 vdd vss sg13g2_inv_4    $ 6 signal-gate PMOS and CMFB, 180 fF

* ----------------------------------------------------------------------------
* phi2 and phi2b
* ----------------------------------------------------------------------------

XHOLD2    hold2     start2_n              vdd vss sg13g2_inv_4    $ also drives the phi2b driver
XPHI2     phi2      start2_n              vdd vss sg13g2_inv_4    $ 4 S3 NMOS gates and CMFB, 90 fF
XPHI2B    phi2b     hold2                 vdd vss sg13g2_inv_16   $ 4 S3 PMOS gates and CMFB, 290 fF

* ----------------------------------------------------------------------------
* phi2d and DAC selects
* ----------------------------------------------------------------------------

* These lines are taken from the phi2 and phi2b lines, so S3 closes before
* S4 and S5'. q only moves while phi2 is low.
XPHI2D    phi2d     phi2b                 vdd vss sg13g2_inv_2    $ 2 signal-gate NMOS, 45 fF
XPHI2DB   phi2db    phi2                  vdd vss sg13g2_inv_2    $ 2 signal-gate PMOS, 55 fF
XQINV     q_n       q                     vdd vss sg13g2_inv_1

XDPB      dpb       phi2 q                vdd vss sg13g2_nand2_2  $ 2 refp gates and the dp driver, 45 fF
XDP       dp        dpb                   vdd vss sg13g2_inv_8    $ 2 long refn gates, 105 fF; fast to keep dp near dpb
XDNB      dnb       phi2 q_n              vdd vss sg13g2_nand2_2  $ 2 refp gates and the dn driver, 45 fF
XDN       dn        dnb                   vdd vss sg13g2_inv_8    $ 2 long refn gates, 105 fF; fast to keep dn near dnb

* ----------------------------------------------------------------------------
* Output flop
* ----------------------------------------------------------------------------

XFLOP     bs        clock_n q rst_n       vdd vss sg13g2_dfrbpq_1  $ samples q on the falling clk edge, drives bs directly

* ----------------------------------------------------------------------------
* Wire loads of the internal nets
* ----------------------------------------------------------------------------

* A few microns of metal and the pins between neighbouring cells. They were
* added while chasing runs that stopped in the delay line; alone they did not
* stop that (doc/failures.rst, 5.9), but they stand for the real wiring.
XWIDLE    idle      vss  cparasitic c=3f
XWGAP1    gap1      vss  cparasitic c=3f
XWGAP2    gap2      vss  cparasitic c=3f
XWREADY   ready     vss  cparasitic c=3f
XWST1     start1_n  vss  cparasitic c=3f
XWST2     start2_n  vss  cparasitic c=3f
XWHOLD1   hold1     vss  cparasitic c=3f
XWHOLD2   hold2     vss  cparasitic c=3f
XWLEAD1   lead1     vss  cparasitic c=3f
XWLATE1   late1_n   vss  cparasitic c=3f
XWQN      q_n       vss  cparasitic c=3f
XWCLKN    clock_n   vss  cparasitic c=3f

.ends sd2_clkgen
