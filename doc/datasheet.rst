===================================================
nistat-sd2, second-order delta-sigma modulator
===================================================

1 Description
=============

nistat-sd2 is a fully differential, second-order, one-bit switched-capacitor
delta-sigma modulator for the wide-band sensing channel of a wearable
patch. It is hard IP on IHP SG13G2 with sg13_lv devices, runs from 1.2 V and
is clocked at 13.8 MHz. At an oversampling ratio of 64 the signal band is
107.8 kHz, and full scale is 1.2 V peak to peak differential.

Two delaying integrators in the Boser-Wooley arrangement form the loop
filter. Each is built around a fully differential folded-cascode OTA with
switched-capacitor common-mode feedback (C1 = 10 C2), and every OTA
transistor, bias network included, is a trapezoidal association of
minimum-length transistors (TAT). A track-and-latch comparator with an SR
latch quantizes the second integrator, and a one-bit DAC switches the first
sampling capacitor and the second DAC capacitor between refp and refn. A
phase generator of kit standard cells derives four non-overlapping phases
from the clock, and a constant-gm bias with start-up feeds both OTAs. The
loop runs from power-up, and rst_n clears only the output flop.

.. code-block:: text

    vinp/n --S1(phi1d)--+--S4(phi2d, q)-- refp/refn      x1 --S1'(phi1d)--+--S5'(phi2d)-- vcm
                        Cs1 (4 Cu)                                         Cs2 (6 Cu)
    vcmi --S2(phi1e)----+--S3(phi2)--+                   vcm --S6'(phi1d)--+--S4'(phi2d, q)-- refp/refn
                                     |                                     Cd2 (1 Cu)
                                     +--Ci1 (48 Cu)--+                     (Cs2 and Cd2 share S2', S3')
                                     +--[ OTA1 ]-----+-- x1                +--Ci2 (24 Cu)--+
                                         CMFB C1 = 10 C2                   +--[ OTA2 ]-----+-- x2 --[ comparator ]--[ SR ]-- q --[ flop ]-- bs
    clk --[ clkgen ]-- phi1e phi1d phi2 phi2d, DAC selects      [ bias, start-up ]-- 10 uA to OTA1, 5 uA to OTA2

Cu is a cap_cmim of 7 x 7 um (about 74.6 fF). The coefficients a1 = b1 =
1/12, a2 = 1/4 and b2 = 1/24 keep the noise transfer function at
(1 - z^-1)^2, with x1 within about +-0.165 V and x2 within +-0.13 V
differential at -1 dBFS. Each OTA sets its output common mode at vdd/2.

2 Pins
======

The top cell is ``sd2_modulator``. Every analog input expects a source
impedance of the order of 100 ohm.

=========== ========= ================================ ====================================
Pin         Direction Level                            Function
=========== ========= ================================ ====================================
vinp, vinn  in        0.6 V common mode, +-0.6 V diff. Signal input
refp, refn  in        0.9 V, 0.3 V                     DAC references
vcm         in        0.6 V                            Signal common mode, Cs2 reference
vcmi        in        0.75 V                           OTA input common mode
clk         in        13.8 MHz, 50% duty, 0 to vdd     Clock
rst_n       in        CMOS, low active                 Clears the output flop only
bs          out       CMOS                             Bitstream, 1 for a positive input
vdd, vss    supply    1.08 to 1.32 V                   Supply
=========== ========= ================================ ====================================

bs changes after the falling clock edge and is steady at the rising edge.
The bitstream is valid from the first rising edge after rst_n is released.
At 2 us from the start of the supply ramp the common-mode loops are still
settling: x1's clocked common mode is up to 173 mV from vdd/2 at ss_cold
at clocks 26 to 28, around 2 us (row int1_cm_release), and still 105 mV at
clocks 31 to 38 (row int1_cm), both missed in section 4 and listed in
section 9 (CI run of da408a4). With rst_n released no earlier than 2 us
and the first 16 bits after release discarded, the DC rows of section 4
(dc_mean_typ, dc_mean, model_agreement) are met at the three sign-off
corners in the same run.

3 Operating conditions
======================

Section 4 gives the worst figure of each row over the three sign-off
corners named below the table; a row named for a crossing of supply and
temperature (ota_gain_ss_hot, for one) is judged at that crossing. At some
crossings inside these conditions, rows listed in section 9 miss, among
them OTA1's gain over its swing (46.3 dB at ff, 70 C, 1.08 V against 50 dB,
row ota_gain_ff_low of section 4), the switch time constant (0.405 ns at
ss, 0 C, 1.32 V and 0.451 ns at ss, 70 C, 1.08 V against 0.4 ns) and b2
(0.04300 at ff, 70 C, 1.08 V against 0.042917); the last two come from
``make crossings`` on commit 184e7b7 (doc/crossings.rst).

===================== ============= ============= ============= ======
Parameter             Minimum       Typical       Maximum       Unit
===================== ============= ============= ============= ======
Supply, vdd           1.08          1.2           1.32          V
Temperature           0             27            70            C
Clock frequency                     13.8                        MHz
Clock duty cycle                    50                          %
Input, differential   -0.6                        0.6           V
===================== ============= ============= ============= ======

The corners of sign-off are tt (1.2 V, 27 C), ss_cold (ss devices, 1.08 V,
0 C, worst-case passives) and ff_hot (ff devices, 1.32 V, 70 C, best-case
passives).

4 Electrical characteristics
============================

The table gives every row of the specification and of the project's own
sign-off configuration with its limit and the worst figure over the corners
at which it is judged. Its source column says whether the figure comes from
the real-number model, the schematic or the extracted layout of OTA1 (every
bench that holds OTA1 simulates its extracted netlist). The table is
generated from the CI run that it names.

.. include:: datasheet_characteristics.rst

The noise of a clocked circuit is an estimate from ``.noise``, because
ngspice has no periodic noise analysis. The SNDR rows come from the
real-number model with its parameters taken from block simulations at each
corner (doc/model.rst).

5 Power
=======

The table splits the supply power at tt into blocks. It is generated from
the same CI run.

.. include:: datasheet_power.rst

6 Typical characteristics
=========================

Each figure is generated by ``python3 -m sd2.datasheet`` from the CI run
named in its caption.

.. figure:: datasheet_sndr.png

   Peak SNDR against input amplitude, 5 kHz sine, model at each corner.

.. figure:: datasheet_spectrum.png

   Output spectrum at the peak amplitude, model at tt.

.. figure:: datasheet_loop_gain.png

   Loop gain of OTA1 in the first integrator, both phase states, extracted
   layout. Below about 1 MHz the double-injection result of ota_ac reads
   about 17 dB in the integration state and 35 dB in the hold state, well
   under the DC gain of row ota_gain. The cause is not traced. The phase
   margins are read at the crossover.

.. figure:: datasheet_settling.png

   First integrator output after a 0.4 V differential step, extracted
   layout.

7 Layout
========

OTA1 and its common-mode feedback are drawn in Magic by
``layout/sd2_ota.tcl`` with the kit's device generators, its two halves
mirrored about the centre line. The cell measures 96.4 x 197.4 um
(19,026 um2) as ``make layout`` draws it, and its extracted netlist
carries 2,279 fF of wiring capacitance (``make extract``). Its output
common mode moves by at most 0.030 mV over a +-0.2 V differential output
(ota_cm_shift, doc/ota.rst section 6). The other blocks are schematics
simulated with estimated wire loads.

.. figure:: sd2_ota_layout.png

   Drawn OTA1 (``make layout-plot``).

8 Changes from the published design
===================================

The modulator carries the 0.5 um, 3 V second-order modulator of J. H.
Choi, "Mixed-Signal Analog-Digital Circuits Design on the Pre-Diffused
Digital Array Using Trapezoidal Association of Transistors" (doctoral
thesis, UFRGS, 2001, chapter 6), which was clocked at 6.9 MHz with an
oversampling ratio of 64 and measured 75.1 dB SNR on a 5 kHz sine (its
Table 6.12). The changes and their reasons are listed below.

===================================== ===================================================================
Change                                Reason
===================================== ===================================================================
Supply from 3 V to 1.2 V (1.08 V min) A folded cascode of four TATs keeps only a few hundred millivolts
                                      of output swing per side at 1.08 V. The loop coefficients were
                                      chosen so that x1 and x2 stay inside that swing, the OTA
                                      input common mode moved to 0.75 V for the NMOS pair and its tail,
                                      and the switches became transmission gates sized at 1.08 V and
                                      0 C with body effect.
TAT units of L = 0.13 um              The kit's minimum length replaces the 0.6 um units of the
                                      pre-diffused array. Short units match worse (one length draw
                                      per instance), so OTA1's pair and loads are split into repeated
                                      slices and the pair runs in moderate inversion, sized from the
                                      offset first.
Clock from 6.9 MHz to 13.8 MHz        The same oversampling ratio of 64 then covers a 107.8 kHz band.
                                      The OTAs must settle in a phase of about 33 ns, which sets
                                      OTA1's unity-gain frequency, its switch time constants and the
                                      gaps of the phase generator.
===================================== ===================================================================

9 Open items
============

``signoff/pending`` lists every figure that is not met yet, with its reason.
CI prints that list before each sign-off run.
