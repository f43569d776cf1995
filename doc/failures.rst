========================
Design failures and fixes
========================

Each entry gives the failure as it was seen in simulation, its cause and
the fix that is now in the design or bench.

1 OTA
=====

1.1 Gain of 38 to 40 dB in the first cut
  The folding and sink TATs sat in triode. A TAT saturates only when its
  drain-source voltage covers the drop Vx across MS as well. The cascode
  bias diodes were resized, an rppd was put in series with the vcn diode,
  and the folding sources and sinks were degenerated.

1.2 Common-mode loop not opened by the AC bench
  Breaking the loop at the output pins leaves C1 closed inside the cell,
  so the first common-mode loop gain read -34 dB. A 330 ohm rppd now sits
  between the CMFB node and the sink gates, and the bench injects across it.

1.3 Common-mode loop gain spoiled at low frequency
  The injection resistance had been taken from a 1 uA operating point,
  which is only as exact as the simulator's voltage tolerance. The bench
  now reads it from an AC run of an identical rppd.

1.4 Folding current of 230 uA against 180 uA
  The head resistance of rppd broke the ratio between a folding resistor
  and its replica. Both are now made of identical unit resistors, in
  parallel for the source and in series for the replica.

1.5 Gain of 49.6 dB at ff_hot
  The I R drop of the vcn resistor grows with the constant-gm current when
  hot and squeezed the NMOS cascode. XRN was cut from 14 kohm to 8.8 kohm.

1.6 Model warnings from rppd
  Resistor bodies tied to vdd gave vmax warnings. Every rppd body now goes
  to vss.

1.7 Offset of 5.71 mV with the small switches
  With the summing-node switches resized, OTA1 itself held most of the
  offset: its pair, folding sources and sinks were TATs with NS = 1 or
  NS = ND/4, so the small source device carried most of the threshold
  mismatch on a fifth to a quarter of the gate area. The TATs now have NS
  close to ND and wider units, with the slices kept; 30 samples give
  1.69 mV (doc/attempts/ota_offset.rst).

1.8 Bias mirrors off after the replica changed
  Widening the folding replica moved vbp, and the 10 uA mirrors taken from
  it gave 13.5 to 14.9 uA. vcn, the CMFB reference and the output common
  mode moved with them, and the offset samples read about 4 mV. The mirrors
  were resized to 10 uA with the new replica.

1.9 Gain of 49.1 dB at ss, 70 C, 1.08 V
  A narrow diode set the PMOS cascode gate, and its Vsg tracked the corners
  unlike the cascode's, leaving 0.16 V across the cascode there and
  starving the folding source at ss, 0 C. The gate now comes from a TAT at
  the cascode's current density under a 28 kohm rppd: 51.6 dB at the
  crossing (row ota_gain_ss_hot).

2 Bias
======

2.1 20% line sensitivity
  A minimum-length TAT PMOS mirror let iota1 move 20% from 1.08 to 1.32 V at
  ss_cold, because vpg follows the supply. The mirror and outputs are now
  L = 1 um PMOS devices (about 10% left).

2.2 No start-up at ss_cold and 1.32 V with a long-L NMOS core
  vng reached only 0.46 V, too weak for the sense device against the
  pull-up, and the current came out at 12 uA. The minimum-length TAT core
  was kept and the sense TAT widened.

3 Comparator
============

3.1 Hysteresis on 1 mV inputs
  Driven straight from the latch nodes, the NAND SR latch loaded them with a
  capacitance that depended on the stored q, and 15 of 36 decisions repeated
  the previous one. Inverters that reset low every cycle now drive a NOR SR
  latch.

3.2 Metastable SR latch in cmp_decide
  The operating point left q = qb = 0.54 V. The bench sets q with .ic and
  does not count the first decision.

4 Switches and phase generator
==============================

4.1 Wide PMOS fingers
  A 20 um sg13_lv_pmos finger conducted no better than a 10 um one. Every
  wide switch device is split into 5 um fingers with ng.

4.2 S3 strength at high supply
  With the refn switch at L = 0.13 um, S3 was only 1.9 to 2.9 times
  stronger than S4 at 1.32 V. refn now has L = 0.3 um, S3's PMOS was
  widened to 480 um, and its NMOS half tracks the supply as refn does.

4.3 Operating point of clk_phases at ss_cold
  Gmin and source stepping failed and ngspice fell back to a transient
  operating point. A .nodeset on the phase lines starts the bench in phi2.

4.4 Complement skew
  Kit buffers pull up about 1.5 times slower than they pull down, which
  gave 0.126 ns of skew at tt. A split pair with a small keeper and
  tied-input NAND pull-ups hold the skew under 26 ps.

4.5 Gap too short and too spread
  One delay cell gave a 0.58 ns gap at ff_hot, and plain gates spread 2.3
  times over the corners. dlygate4sd3 chains spread only 1.6 times.

4.6 DAC selects late
  dp and dn fell one gate after phi2d, so an S4 could still be on when S1
  closed. The phase-1 gate now also waits for dp and dn, and the selects
  share phi2d's driver chain.

5 Benches
=========

5.1 Final value outside the run
  int1_step read its final value at the last time point, which ngspice
  reported as out of interval. The run now stops at the rising clock edge
  that ends the stretched phase.

5.2 Control-block comparisons
  ``a < b ? a : b`` in a .control block gave wrong results, because ``<``
  and ``>`` are redirections there. Minimum and maximum are written with
  abs(), comparisons with gt and lt.

5.3 Step limits set by the print step
  ngspice limits the internal step to the print step when no maximum is
  given, so 0.1 ns print steps cost 16 CPU minutes for 6 us of the first
  integrator. The transient benches now use a print step of 0.5 to 1 ns,
  and int1_step limits its step to 1 ns for the settling band.

5.4 Time step too small at clock edges
  The whole-modulator runs stopped with "Timestep too small ... trouble with
  node vdd" at rising clock edges (at 0.98, 2.07, 6.56, 8.37, 10.98 and
  11.63 us in different runs), whatever the relative tolerance, integration
  method or shape of the bench clock. The bench supply then had 0.5 ohm of
  source resistance, so the gate charge of the phase drivers moved vdd at
  every edge. With 20 mohm, which stands for a regulated rail with its
  decoupling, a 1.6 us run passed the edge that had failed before.

  This did not hold. With 20 mohm and no capacitance the node was as stiff
  as before, and later runs stopped at other edges. The bench supply is now
  0.5 ohm with 2 nF straight on vdd. A 50 mohm ESR in series with that
  capacitor left vdd stiff again, and a run stopped at 3.37 us.

5.5 Run time of the whole modulator
  About 80% of the time points fall in the 6 ns after each clock edge, where
  the phases switch and the OTAs slew. A run took several times the CPU
  budget while sd2_clkgen held 390 instances for 480 um summing-node
  switches. The switches are now sized to the time-constant and charge
  limits, the phase generator has 122 instances and OTA2 has no slices.
  The step control was then chosen from measured runs
  (doc/attempts/mod_dc_cpu.rst): trapezoidal integration, a 2 ns maximum
  step and a relative tolerance of 1e-3.

5.6 Every transient bench simulated twice
  Under ``ngspice -b``, a deck with a .tran line and a .control block that
  calls run simulates once for run and once more for the batch analysis.
  Every .control block now ends with quit.

5.7 Larger steps stopped the whole-modulator run
  A 4 ns maximum step stopped at 1.2 us, and gear with trtol 20 stopped all
  nine corner and input runs between 0.66 and 4.9 us with a time step too
  small on vdd. A higher iteration limit or gmin did not move the stop.
  Trapezoidal integration with the default truncation tolerance ran to the
  end in the same time.

5.8 False operating point of ota2_ac at ss_cold
  With the smaller DAC switches, gmin and source stepping failed at
  ss_cold for the old OTA2 sizing, and the bench went on from a wrong point
  with 31 to 41 dB of gain and no error. The unsliced sd2_ota2 converges by
  gmin stepping. Any "stepping failed" in a run log must be read as a
  failed bench.

5.9 Time step too small in the phase generator's delay line
  Whole-modulator runs stopped with "Timestep too small ... trouble with
  node vdd" at ff_hot (dcin -0.5 and +0.5), in one of twenty ota_offset
  samples, and with gear integration at tt (dcin 0.5, at 1.92 us). vdd is
  only the first node in the netlist's order that fails ngspice's
  convergence test. Each stopped run, written out to its stop, showed the
  same event: the second delay cell of the gap line (sg13g2_dlygate4sd3)
  switching, its inner node pushed 80 to 110 mV past the rail, its output
  and the whole next cell (sg13g2_dlygate4sd2, with 180 and 250 nm inner
  devices) moving a full swing within one 0.1 ns step, after which no step
  size converged. Neither gmin, a higher iteration limit, a shunt
  resistance, xmu = 0.3, a charge tolerance of 1e-15 nor gear integration
  cured it (doc/attempts/mod_dc_cpu.rst, section 4), nor did 3 fF of wire
  load on the generator's internal nets. With the trim cell changed to
  sg13g2_dlygate4sd1 (all devices at 130 nm), the three cases that had
  stopped ran past their stops, but trapezoidal runs still stopped at five
  of the nine CI points, and a gap line made of an rppd and a cap_cmim
  between two buffers stopped all nine. With gear integration, the
  all-130 nm trim cell and 3 fF of wire load on the generator's internal
  nets, the nine CI points all run, and ``make dcsweep`` ran 24 of its 27
  points; three ff_hot runs still stopped (doc/dc_sweep.rst). The cause
  inside the long-channel delay cells is not found; with the shunt below,
  the whole sweep, rerun on commit f6d9192, ran and met dc_mean at all 27
  points. The gaps are now 1.10 to 2.17 ns.

  With ngspice's debug output, the stopped runs print "node vdd is nan":
  the whole solution turns NaN once a delay cell's inner nodes, which hold
  about 1 fC against the 10 fC charge tolerance, have crossed within one
  accepted step. A charge tolerance of 1e-15 ran both stopped cases that
  were tried, at 1.7 times gear's CPU time (doc/attempts/mod_dc_cpu.rst,
  section 5), but stopped another with gear. With the extracted OTA1, gear
  stopped three of CI's nine runs. 2 fF from every net to ground
  (ngspice's cshunt), which reaches the delay cells' inner nodes, ran all
  nine and the three stopped ones at no extra cost, and mod_dc now carries
  it (section 6 there). With the redrawn OTA1 the CI run of commit
  f1d4d9e stopped at ff_hot, dcin 0 (2.14 us) all the same, and mod_dc
  now puts 3 fF on every net, with which the nine CI points run (section 8
  there). The cause is traced to the kit PSP103 having no Newton step
  limiting (doc/attempts/sine_record.rst, section 3).

  A side finding: with trapezoidal integration, two delay cells driven
  alone ring between 1.07 and 1.26 V on a 1.2 V rail, one step up and the
  next down, because their nodes hold only transistor charge, below the
  charge tolerance (chgtol, 10 fC) under which ngspice's step control does
  not look. Gear integration damps it.


6 Switch budget
===============

6.1 Summing-node switches of 480 um
  The first switch budget (S3 with S4 under 150 ohm) gave 480 um PMOS
  summing-node switches with about half a picocoulomb of channel charge
  each. The kit's 2 nm length draw per instance turned that into 20 mV of
  offset sigma. The switches now meet a 0.4 ns time constant at ss_cold and
  put 24 fC on a held summing node at tt, in four slices.

6.2 S3 strength at tt with a short refn switch
  An S4 to refn at L = 0.3 um loses more drive from tt to ss_cold than S3,
  whose PMOS gate-source voltage does not depend on vdd. Sized for the time
  constant at ss_cold, it left S3 only 2.7 times stronger at tt. At
  L = 1 um its resistance moves 1.27 times from tt to ss_cold instead of
  1.45, which keeps S3 3.5 times stronger at tt.


7 Layout of the input OTA
=========================

7.1 EXTBlock spacing between resistor units
  The first drawing packed the rppd units 0.6 um apart, which left 0.24 um
  between their EXTBlock shapes and failed EXTB.b (0.31 um) twenty times.
  The resistor bodies are now 0.8 um apart, leaving 0.44 um.

7.2 EXTBlock added to the top cell
  Magic fills the SalBlock gap between close rppd units in the top cell,
  so adding EXTBlock to every cell with SalBlock would have covered the
  whole top cell's pSD. layout/extblock.py adds it to the rppd unit cells
  only.

7.3 A generator call broken by a procedure's name
  A Tcl procedure of the layout script named units hid Magic's own units
  command, which the kit's generators call, and every device failed with
  "wrong # args". The procedures now have other names.

7.4 make layout up to date
  The target layout has the name of the folder layout/, so make found it
  up to date and drew nothing. It is now a phony target.

7.5 Gain read from one output of the extracted OTA
  ota_dc_gain first read the gain at outp alone and gave 55.3 to 56.5 dB on
  the extracted netlist against 52.5 to 54.2 dB on the schematic, with the
  same operating points. The fixture's 1e9 H inductor at the CMFB node
  resonates with that node's wiring capacitance at a few hertz, and the two
  halves are not loaded alike, so one output picked up a common-mode part.
  The bench reads half the differential output, which agrees with the
  schematic to 0.001 dB. ota_ac reads its loop gain differentially and
  gives the schematic's figures within 0.1 dB on the extracted cell.


8 Real-number model
===================

8.1 Swing limit at half the OTA's gain
  The first parameter extraction took the swing as the output range in
  which the OTA's incremental gain stays above half its peak. That put x1's
  limit at 0.17 V at ff_hot and x2's at 0.13 V at ss_cold, and the model's
  peak SNDR fell to 42 and 66 dB, while the transistor modulator runs at
  both corners. Past half gain the integrator only leaks more, so the limit
  is now the range above a tenth of the peak gain (0.49 to 0.62 V for x1),
  and the model gives 70.8 to 71.4 dB.

8.2 Slew rate from the feedthrough kick
  The charge step first kicks the OTA's output the wrong way through the
  integrating capacitor, and the steepest slope of the whole response
  (2 V/ns) came from that kick. The slew rate is now the steepest slope
  between 20% and 80% of the step, 0.12 V/ns for OTA1 at tt.

8.3 Comparator decisions under the default step control
  The comparator deck, run with ngspice's default trapezoidal integration
  and reltol 1e-3, held its latch through four decisions of the wrong
  sign. Under the configuration's own options (gear, reltol 1e-4), which
  signoff's header carries into every command bench, the same deck decides
  every step of the staircase right.

8.4 String case in Icarus
  A case statement on the parameter's name failed in vvp with an operand
  width mismatch. The model compares the names with if and else.

9 Logic
=======

9.1 Phase generator unknown after reset
  In the SystemVerilog of the phase generator, simulated in Icarus with
  the kit's cell models, every phase stayed unknown for the whole run. Both
  phases shared one gap line, which each phase's own lines also fed, and a
  phase held itself on through its start gate. Neither the clock nor rst_n
  could clear an unknown in that loop, because the line always carried the
  state of the half period before. Stopping the phases during reset would
  clear it, but the common-mode loops must run before rst_n is released.
  Each phase now has its own gap line that sees only the other phase's
  lines, as in the usual cross-coupled stage, so every state follows from
  the clock within one period. This costs 40 devices, and the trims became
  two sg13g2_dlygate4sd1 cells a line to keep the gaps at 1.10 to 2.25 ns.

9.2 Clock tree stopped on the kept clock inverter
  TritonCTS took XCLKINV for a sink, tried to put a buffer between clk and
  it, and stopped on the cell's dont_touch (ODB-0370). The block has one
  register, so the flow now builds no tree (flow/hooks/pre_cts.tcl skips
  clk and clock_n).

9.3 Power grid larger than the block
  With the 31 cells in a small core, the platform's grid failed
  (PDN-0185), because its TopMetal straps need a core of at least 53.6 um
  a side. The core is now 55.2 x 56.7 um at 14% use.

9.4 OpenSTA's SDF in Icarus
  Icarus stopped on the min::max values of the SDF header and ignored the
  INTERCONNECT entries, and the three arcs that OpenSTA cuts in the phase
  generator's loop came out with zero delay. sd2/flow.py drops the header
  values, the INTERCONNECT entries (zero inside the block) and the timing
  checks, writes report_dcalc's delays on the cut arcs, and checks in
  Icarus that every delay cell takes its SDF delay.

10 Headroom and common mode at 1.08 V
=====================================

10.1 Gain read at zero swing
  ota_ac printed the gain of one output at zero differential output with an
  ideal common-mode fixture, 6 dB under the differential gain and blind to
  the swing. At ff, 70 C, 1.08 V the cascodes left the saturation region
  within the swing that the loop used. ota_ac, ota2_ac and ota_dc_gain now
  sweep the differential output with a servo on the input and print the
  lowest vod/vid over the swing at the target common mode and 25 mV either
  side (gain_db), the zero-swing figure (gain0_db) and the smallest
  vds - vdsat of the drain-end TATs (vds_margin_mv, vds_margin0_mv).

10.2 Cascode biases from narrow diodes
  vcp and vcn came from narrow diodes (0.25 to 0.3 um units), whose
  narrow-channel shift and a constant I R drop moved the bias by about
  0.13 V over the corners while the devices below them needed a fixed
  margin. Both biases now come from a cascode unit at a higher density
  stacked on a unit of the device below in triode with that device's
  resistor drop (doc/ota.rst, section 3; doc/attempts/ota_headroom.rst).

10.3 CMFB reference carried the wrong current
  The vbr replica was fed a fixed 10 uA, which the design review (R-13)
  counted as 180 uA worth of ratio against a tail of 166 uA, so the clocked
  common mode sat away from its target. The replica now takes the branch current (a folding replica less
  a share of the tail). In OTA2 a source 10% narrower than the folding
  replica, meant for its higher drain voltage, left 21 mV of steady error;
  an exact copy leaves 10 mV (doc/attempts/cmfb_startup.rst).

10.4 Common-mode start-up error at the release
  When the bias starts (about 0.8 us into the 1 us supply ramp) vbr and the
  sink gates rise by about 0.22 V within two clocks while C1 holds its
  charge, so the outputs rise with them: x1's common mode is 0.29 V high at
  clock 12 and decays at (C1 + C2)/C2, about 10.5 clocks, which leaves
  58 mV at the 2 us release at tt. Not mended: the rows int1_cm,
  int1_cm_release and int2_cm_release stay in signoff/pending
  (doc/attempts/cmfb_startup.rst).

10.5 Sine record stopped at 22.75 us
  The first run of ``make sine`` (commit 66ab5c5, at tt, -3 dBFS on
  bin 9 of 4096 clocks) stopped at 22.75 us of its 300 us with "Timestep too
  small ... trouble with node vdd", the stop of section 5.9, after 1,258 CPU
  s (55 CPU s a simulated microsecond, so the whole record needs about
  4.6 CPU hours). Not mended: the record stands in signoff/pending. Two
  earlier starts were stopped by the run's own set-up: a record on bin 5,
  whose window lobe overlaps that of DC, which sd2/sndr.py refuses, and a
  deck whose three nbits lines were not all rewritten.
  Three more runs of the same deck with trapezoidal integration (2 fF or
  3 fF on every net, a 2 ns or 1.9 ns maximum step) stopped at 146.49,
  125.44 and 89.02 us with the same NaN (doc/attempts/sine_record.rst).

11 Drawn OTA1
=============

11.1 One-sided CMFB wiring moved the output common mode
  The first drawing of OTA1 was written by a script that read the netlist,
  gave each net a track and packed the Metal3 trunks in one channel in the
  order they came. Its merged extraction put up to 79 fF of wiring on one
  C2 plate (cmfb to c2tn, vbr to c2bp, outn to c2bn) and under 1 fF on the
  matching plate of the other half, beside a C2 of 14.9 fF. With the
  clocked CMFB the output common mode followed the differential output by
  39.7 mV at tt for +-0.2 V (ota_cm_shift), against 0.14 mV on the
  schematic; the gain benches hid it because they replace the CMFB with an
  ideal fixture. Removing the extracted capacitors of the C2 plates
  brought it to 0.38 mV. Fix: the cell drawn again by a script written for
  it, with the halves mirrored and C1, C2 and the switches in a column
  outside each output; the shift is 0.010 to 0.030 mV, and the cm_shift
  row of signoff/sd2_ota.toml holds it under 10 mV at every corner.

11.2 Turned resistors wired at the wrong ends
  The first build of the new script placed the bias resistors turned by
  90 degrees with their terminals turned counter-clockwise, where Magic's
  getcell turns clockwise, so the ends of XRR and XRN met one track and LVS
  found vbrr and vcnr joined. Fix: the terminal turn follows Magic's sense,
  and XRB and XRR are turned by 270 degrees so that each end faces its own
  vertical.
