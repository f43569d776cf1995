=====================
Design review results
=====================

1 Findings
==========

The plan was reviewed before design work by working concrete failing cases
through it. A second reading of the plan and the specification added cases
R2-1 and R2-2. The table gives each case, its severity, the fix that is in
the design or the reason for none, and the run that covers it. The runs are
benches of ``signoff/sd2.toml``, judged by ``signoff run`` at tt, ss_cold and
ff_hot unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 8 30 12 30 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-1
     - Strong-inversion loads referred about 14 mV of offset to the input
     - blocks ota_offset
     - NMOS pair at gm/ID 19, degenerated PMOS folding sources and NMOS
       sinks, pair and loads split into repeated instances so that the
       kit's per-instance length draw averages out
     - ota_offset, 30 samples (row ota_offset)
   * - DR-2
     - Flicker noise about 11 times the budget, SNDR near 64 dB
     - blocks sndr
     - NMOS pair of about 15 um2 of MS gate in moderate inversion,
       degenerated loads; the estimate from .noise on the extracted OTA1
       is in the README's results table
     - ota_noise (row ota1_noise); sndr through the model, whose noise
       input is that estimate
   * - DR-3
     - Second DAC wired through Cs2 gave b2 of 0.5 to 0.7
     - blocks sndr
     - Cs2 goes to vcm on phi2; Cd2 alone forms the second DAC
     - int2_coef (rows int2_a2_* and int2_b2_*), mod_dc
   * - DR-4
     - Settling counted with typical unity-gain frequency at ss_cold
     - blocks settling
     - OTA sized at ss_cold with wcs passives; switch time constant (R_S3 + R_S4)·Cs1 under 0.4 ns with the reference source
     - int1_step (row settling), sw_ron (row switch_tau), sw_charge (row s3_charge)
   * - DR-5
     - OTA2 margin below 60 deg in its hold phase
     - blocks ota2_pm
     - Both phase states simulated and the lower margin reported; OTA2 at
       half current
     - ota2_ac (row ota2_pm)
   * - DR-6
     - Summing-node kick starves the cascode on full-scale steps
     - costs settling margin
     - S3 closes before S4 and is at least three times stronger
     - int1_step full-scale opposite-bit step (settle_fs_ns); sw_ron (row
       s3_strength); clk_phases (lag_ns)
   * - DR-7
     - Transmission gates with little overdrive at mid-rail
     - minor
     - Gates sized at ss, 0 C, 1.08 V with body effect; wide PMOS split into
       5 um fingers
     - sw_ron, largest on-resistance over 0.3 to 0.9 V at each corner
   * - DR-8
     - Offset bench at the wrong input common mode, on a floating node
     - blocks ota_offset
     - Offset measured from the drift of the clocked first integrator at zero
       input; no bench relies on the transient operating point (transient
       benches start from the zero state with uic, AC benches set floating
       nodes with 1 GH inductors)
     - ota_offset
   * - DR-9
     - Saturation voltages grow from 0 C to 70 C under a constant-gm bias
     - costs margin
     - a1 = 1/6 and pair in moderate inversion; the crossing run of ota_ac at
       ss, 70 C, 1.08 V gave 49.1 dB of gain, so that case is unmet and
       listed
     - ota_ac with ``--at temp=70`` at ss_cold (run outside CI)
   * - DR-10
     - Holding q in reset opened the loop; bias start not bounded
     - costs DC-row margin
     - rst_n clears only the output flop; bias start timed from the start of
       the supply ramp
     - bias_start (row bias_startup), clk_phases (rows output_flop,
       output_reset), mod_dc
   * - DR-11
     - CI CPU time understated
     - costs CI time
     - CPU time of one whole-modulator run measured and written in the
       README
     - README, section 2
   * - R2-1
     - Gain, margin and settling rows are required on the extracted layout,
       but a schematic-only configuration would pass them
     - blocks release
     - sd2_ota is drawn (layout/sd2_ota.tcl). signoff/sd2_ota.toml, of kind
       analog, checks DRC, LVS and the gain row on the extracted cell, and
       every bench of signoff/sd2.toml that holds OTA1 simulates its
       extracted netlist, so ota_gain (now the lowest gain over the
       swing), ota_pm, settling and the common-mode rows are judged on it.
       The cell is drawn by a script written for it, with its halves
       mirrored (R-14, R-15)
     - signoff/sd2_ota.toml (DRC, LVS, rows ota_gain from ota_dc_gain
       and cm_shift from ota_cm_shift); ota_ac and int1_step in
       signoff/sd2.toml
   * - R2-2
     - A final value taken at the end of a 33 ns phi2 hides a slow tail
     - blocks settling
     - int1_step stretches the measured phi2 to 2.5 clock periods (181 ns),
       takes the final value at its end and reports the last time the output
       is outside the 0.1% band
     - int1_step (row settling)

2 Review of the first transistor-level landing
==============================================

The review of the first landing read every netlist, ran the whole
modulator, ota_ac and int1_step, and profiled the modulator transient.
Its cases R-1 to R-9 are below, in the same form. "CI" is ``signoff run
signoff/sd2.toml`` as ``.ci/run`` calls it; the runs outside CI are make
targets whose tables are in doc/.

.. list-table::
   :header-rows: 1
   :widths: 8 30 12 30 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R-1
     - A deck with .tran and a .control block that calls run simulated
       twice under ngspice -b
     - costs CI time
     - every .control block that calls run ends with quit
     - the mod_dc CPU time and the CI time in the README
   * - R-2
     - The whole modulator cost about 16 CPU minutes a run; 390 of its 762
       instances were in sd2_clkgen
     - blocks CI
     - sd2_clkgen rebuilt with 122 devices (162 since each phase got its
       own gap line, doc/failures.rst, 9.1); rst_n released at 2 us; step
       control chosen from measured runs (doc/attempts/mod_dc_cpu.rst);
       OTA slices kept where the offset needs them
     - mod_dc CPU time in the README (mod_dc_cpu_time in signoff/pending
       while above 5 minutes); CI time in the README
   * - R-3
     - 480 um summing-node switches put about 0.5 pC each on the summing
       nodes; offset sigma 20.0 mV
     - blocks ota_offset
     - switch time constant under 0.4 ns at ss_cold, S3 three times S4,
       under 30 fC in each summing-node switch in four slices; rows
       switch_tau and s3_charge replace dac_switch_path. The switches then
       left 0.6 mV of a 5.71 mV sigma, and OTA1 was resized from the offset
       (doc/attempts/ota_offset.rst)
     - ota_offset (30 samples), settling, s3_strength, switch_tau,
       s3_charge in CI
   * - R-4
     - OTA1 gain 49.1 dB at ss, 70 C, 1.08 V, with 0.16 V on the PMOS
       cascode
     - blocks ota_gain over the ranges
     - the PMOS cascode bias is a TAT at the cascode's current density under
       a 28 kohm rppd, so the folding source keeps 0.17 to 0.26 V and the
       cascode the rest
     - row ota_gain_ss_hot in CI; ``make crossings`` (doc/crossings.rst)
   * - R-5
     - The planned instance count gave about 7.8 CPU minutes a run
     - blocks CI
     - OTA2 unsliced (sd2_ota2, 56 MOS), unsliced second-integrator
       switches, lean phase generator: 418 MOS in the modulator
     - mod_dc CPU time and CI time in the README
   * - R-6
     - signoff's extraction would write one device per drawn finger
     - blocks the extracted OTA in place
     - layout/sd2_ota.tcl names each drawn slice after its schematic
       instance, and sd2/extract.py merges the units of each slice back
       into that instance with Magic's wiring capacitance kept (166
       instances against the 777 devices of signoff's own extraction)
     - LVS and the capacitance check of signoff/sd2_ota.toml; the mod_dc CPU
       time in the README
   * - R-7
     - A charge limit at ff and a time constant at ss_cold can't both hold
     - blocks the switch rows
     - the charge limit is held at tt (s3_charge, printed at every corner
       as s3_charge_corners) and the time constant at every corner
     - switch_tau, s3_charge, s3_charge_corners in CI
   * - R-8
     - rst_n at 2 us leaves part of the common-mode start-up error at the
       window start
     - risks x1's swing at the headroom crossing
     - mod_dc prints x1 at the window start and its extremes over the
       window
     - mod_dc at ss, 70 C, 1.08 V, dcin 0.8 in ``make crossings``
   * - R-9
     - Whole-modulator runs stopped with a time step too small on vdd
     - blocks dc_mean
     - the supply is 0.5 ohm with 2 nF on vdd; the stops came from the
       phase generator's delay line, not from the supply
       (doc/failures.rst, 5.9). Its trim cell is now an all-130 nm delay
       cell, its nets carry wire loads, and mod_dc runs with gear and 2 fF
       from every net to ground. Three ff_hot points of the sweep stopped
       before that shunt; the whole sweep, rerun on commit f6d9192, met
       dc_mean at all 27 points
     - dc_mean in CI at three inputs a corner; ``make dcsweep`` at nine
       inputs a corner (doc/dc_sweep.rst)

3 Review of the headroom at 1.08 V
==================================

A review of the landed design at 1.08 V found that the rows did not see
the OTAs' output swing, the clocked common mode or the model's clip (R-10
to R-18), and a second reading of the changed plan added R-19 to R-23.
"Open" rows stand in signoff/pending with their figures.

.. list-table::
   :header-rows: 1
   :widths: 8 30 12 30 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R-10
     - gain_db was half the differential gain at zero swing with an ideal
       common-mode fixture
     - hides R-11 to R-13
     - ota_ac, ota2_ac and ota_dc_gain sweep the differential output with a
       servo and print the lowest vod/vid over the swing at the target
       common mode and 25 mV either side, with gain0_db beside it
       (doc/failures.rst, 10.1)
     - ota_gain, ota_gain_ss_hot, ota_gain_ff_low, ota2_gain and its
       crossing rows in CI; ota_gain in signoff/sd2_ota.toml
   * - R-11
     - OTA1's output swing ran out at ff and at the hot, low-supply crossing
     - blocks SNDR at large inputs
     - loop rescaled (a1 = b1 = 1/12), cascode biases from stacked
       replicas, output common mode at vdd/2. The stack of four TATs and
       two degeneration drops still leaves the ends of the swing short at
       ff_hot and both hot, low-supply crossings (open;
       doc/attempts/ota_headroom.rst)
     - ota_vds_margin, ota_vds_margin_zero, ota_gain_ff_low in CI; the
       sine record (doc/sine_record.rst)
   * - R-12
     - OTA2 had almost no headroom at ss_cold
     - blocks SNDR at large inputs
     - OTA2 biased as OTA1, its tail at the density of OTA1's, lighter
       degeneration, estimated wire loads; x2 scaled by 1/4
     - ota2_gain, ota2_vds_margin, ota2_vds_margin_zero and the crossing
       rows in CI
   * - R-13
     - The clocked CMFB did not hold the output common mode over the
       corners
     - costs the swing of R-11, R-12
     - vbr replica at the branch current and the sink's density; C2 one
       14.9 fF unit with C1 = 10 C2. The start-up error left at the 2 us
       release is not mended (open; doc/attempts/cmfb_startup.rst)
     - int1_cm, int1_cm_release, int2_cm, int2_cm_release in CI
   * - R-14
     - The drawn CMFB puts 23 to 25 fF of wiring beside C2 on one side
     - +103 mV common-mode shift on the extracted OTA
     - the halves mirrored about the centre line, C1, C2 and the switches
       in a column outside each output, the clock lines in a bus under a
       vss track; the C2 plates see 10.3 to 10.7 fF on either side and the
       shift is 0.010 to 0.030 mV (doc/ota.rst, section 6)
     - cm_shift (ota_cm_shift) in signoff/sd2_ota.toml at every corner;
       the symmetry table of make extract
   * - R-15
     - The layout script is a netlist-driven generator with a greedy router
     - against the plan's layout rule
     - layout/sd2_ota.tcl places rows and writes routes for this cell
       (Metal3 verticals chosen per net in a table), with no netlist
       parser or track packing; the cell is 19,026 um2, a third of the
       first cut but above half of 23,608 um2; sd2/extract.py takes only
       the cell's four device kinds
     - DRC, LVS, cm_shift and ota_gain in signoff/sd2_ota.toml; the
       planted fault cascode_gate_on_vcn (LVS)
   * - R-16
     - The model clipped at 10% of the OTA's gain and kept full gain below
       it
     - the ss_cold SNDR row depends on an untested threshold
     - each integrator's leakage follows its OTA's gain against its output
       from a DC sweep at the corner (doc/model.rst); one transistor-level
       sine record checks the model at -3 dBFS
     - model in CI; ``make sine`` (doc/sine_record.rst)
   * - R-17
     - model_dc compared 64 bits, not the specification's 128
     - the agreement figure was mostly window error
     - model_dc compares the 128 clocks after the 16-clock warm-up
     - model_agreement in CI; tests/test_model.py
   * - R-18
     - The SNDR tests missed a signal lobe moved by one bin
     - 2.4 dB error passes
     - a case at the model bench's own record length and input frequency
     - tests/test_sndr.py
   * - R-19
     - The swing budget at 1.08 V did not fit with a1 = 1/8
     - blocks the margins of R-11
     - coefficients a1 = b1 = 1/12, a2 = 1/4, b2 = 1/24 (Ci1 48 Cu, Ci2
       24 Cu, Cd2 1 Cu), swings of +-0.2 V and +-0.16 V
     - int2_coef (rows int2_a2_*, int2_b2_*), the vds_margin rows, the
       fault cd2_two_units
   * - R-20
     - Holding OTA2 to 50 dB buys about 0.05 dB of SNDR
     - costs headroom
     - OTA2 keeps at least 40 dB over +-0.16 V
     - ota2_gain, ota2_gain_ss_hot, ota2_gain_ff_low in CI
   * - R-21
     - A shift row at 0.4 V lies outside the swing budget
     - would measure headroom, not layout
     - cm_shift_mv over +-0.2 V on the extracted cell, at most 10 mV; the
       absolute common mode is held by cm_mv
     - cm_shift in signoff/sd2_ota.toml; int1_cm, int2_cm in CI
   * - R-22
     - Doubling C2 adds 15 to 30% of load that the settling budget does
       not count
     - costs settling
     - C2 stays one 14.9 fF unit in both OTAs with C1 = 10 C2 (a first cut
       of OTA2 with three units was dropped, doc/attempts/cmfb_startup.rst);
       C1 and C2 load the outputs in int1_step and ota_ac
     - settling, the cm rows
   * - R-23
     - ota2_ac printed no gain and no bench printed the clocked common
       mode
     - tables against text
     - ota2_ac prints gain_db, gain0_db, vds_margin_mv and
       vds_margin0_mv; int1_step and int2_coef print cm_mv and
       cm_release_mv
     - the rows above in CI
   * - R-24
     - Documents claimed every figure over the full ranges, a settled
       common mode at 2 us, and a stale OTA table
     - misleads users
     - datasheet sections 2, 3 and doc/ota.rst section 4 state recorded
       runs
     - CI run of da408a4, make crossings
