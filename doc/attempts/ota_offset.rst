=====================================
OTA1 offset: attempts and attribution
=====================================

The row ota_offset asks for an input-referred sigma of at most 3 mV over
30 mismatch samples at tt, read by the ota_offset bench from the drift of
the clocked first integrator at zero input. Each attempt below names the
circuit, the runs and the figure.

1 Step control of the bench
===========================

The landed bench ran with the sign-off defaults (gear, reltol 1e-4, a 1 ns
maximum step) and took 3.4 CPU minutes a sample on a machine with four
other simulations (two samples, 407 CPU s). With trapezoidal integration,
reltol 1e-3 and a 2 ns maximum step, the same two seeds read -5.27 and
+3.87 mV against -5.14 and +3.81 mV, about 2% apart, in 61 and 63 CPU s.

2 Where the offset comes from (landed circuit, 5.71 mV)
=======================================================

Copies of the sample deck were run with the kit's mismatch switched off
(``mm_ok=0``) on every device except one group of sd2_ota, with the fast
step control of section 1 and seeds 1 to 4. Switching mismatch off on some
instances changes the random sequence, so the groups are not paired seed
by seed; the RMS over the seeds is the figure.

.. list-table::
   :header-rows: 1

   * - Mismatch left on
     - Seeds 1 to 4, mV
     - RMS, mV
   * - input pair (XM1)
     - 2.04, -6.51, -0.10, 2.14
     - 3.6
   * - folding sources and their resistors (XM2, XR2)
     - -2.07, -2.75, 2.02, -1.89
     - 2.2
   * - output sinks and their resistors (XM5, XR5)
     - -1.39, 2.79, -1.02, run stopped
     - 1.9
   * - cascodes (XM3, XM4)
     - 0.07, -0.16, -0.01, 0.02
     - 0.1
   * - bias network and CMFB
     - 0.01, 0.01, 0.01, 0.00
     - 0.01
   * - switches of the integrator only (sd2_ota without mismatch), seeds 1 to 3
     - -0.01, -0.88, -0.65
     - 0.6

The sink run at seed 4 stopped at 1.56 us with a time step too small (see
doc/failures.rst, 5.9). The three large groups add to about 4.6 mV, in line
with the 5.71 mV of the 30 samples. The summing-node switches are no
longer the main part; the TAT current sources and the pair are.

In each of these TATs the source device MS has fewer units than the drain
device MD (NS = 1 in the pair and the sinks, NS = 3 of ND = 12 in the
folding sources), so MS sets most of the TAT's current and most of its
threshold mismatch: with a channel resistance in proportion 1/NS against
1/ND, MS carries (1/NS)/(1/NS + 1/ND) of the weight, 0.75 in the pair and
0.8 in the sinks, on a quarter or a fifth of the gate area. The lever is
more units in MS (a lower ND/NS ratio) and wider units, which cost no
device instances (m and w are free in run time), while the number of
slices stays as it is.

3 Attempts
==========

All transient figures below are the ota_offset deck on the schematic at tt
with the kit's mismatch, seeds 1 upwards, run on copies of the sample deck
with the step control of section 1 (trapezoidal, or gear where it says so).
The DC figures come from a deck of the OTA alone, its bias and its
common-mode fixture, with a high-gain loop that drives the input until the
differential output is zero, at tt; they rank the changes quickly but read
differently from the integrator (the landed circuit gave 3.53 mV there over
40 seeds against 5.71 mV in the bench).

Attempt 1, landed circuit: 5.71 mV over the 30 samples of CI.

Attempt 2, more MS area only: the pair as 8 um units in TAT 4/2, the
folding sources as 6 um units in TAT 12/6, the sinks as 2 um units in
TAT 4/2, with the cascode-bias diode and the 10 uA bias mirrors left as
they were. The mirrors then gave 13.5 to 14.9 uA, which moved vcn, the sink
replica and the output common mode. Eight samples: -6.51, -5.88, -1.38,
0.37, -4.22, 0.89, -2.57 and 5.35 mV, a sigma of about 4 mV, though the DC
deck read 1.87 mV. Not kept.

Attempt 3, the circuit now in circuits/sd2_ota.sp: the pair as eight
slices of TAT 3/2 of 8 um, the folding sources as six slices of TAT 8/6 of
6 um, the sinks as ten slices of TAT 4/2 of 2 um over one 580 ohm rppd of
2 by 4 um a side, the replicas and mirrors rescaled to 10 uA, and the PMOS
cascode bias taken from a TAT at the cascode's current density under a
28 kohm rppd (for the gain at ss, 70 C, 1.08 V). DC deck: 1.63 mV over
100 seeds (pair 1.48, folding sources 0.48, sinks 0.89 mV over 40 seeds
each). Bench, trapezoidal: 13 samples with a sigma of 1.25 mV (-2.03 to
+2.23 mV). Gear with reltol 1e-3 on seeds 1 to 4 gave -0.42, -2.24, 0.55
and -1.51 mV against -0.46, -2.03, 0.47 and -1.46 mV, and the sign-off
default (gear, reltol 1e-4, 1 ns maximum step) gave -0.45 and -2.01 mV on
seeds 1 and 2, in 163 and 169 CPU s against about 77 s.

Fewer slices were tried on the same sizes, to save device instances (four
slices of the pair, three of the folding sources, five of the sinks, the
same m in all). The DC deck moved little (2.03 mV over 60 seeds), but the
bench gave 0.87, -3.44, -2.20 and 6.02 mV on seeds 1 to 4, so the slices
stay where they are.

Result: the 30 samples of the CI run of 2026-12-23 (commit f01ca55, gear,
reltol 1e-3, 2 ns maximum step) give a sigma of 1.69 mV, from -3.32 to
+3.75 mV, against the limit of 3 mV. The row is met.

Extracted OTA1 and the bench's run time
=======================================

With the drawn OTA1 in place (its merged extracted netlist), the CI run of
commit 47d9c01 gave a sigma of 1.67 mV over the 30 samples, but a sample
then took 126 CPU s with eight runs at once, above the 1.5-minute budget
of a sample. Most of a sample's time points come from the phase
generator's edges, so the bench now drives the integrator's phase lines
and DAC selects from pulse sources through 50 ohm, with 0.3 ns edges and
the tt timing of sd2_clkgen under its switch loads (clk_phases: phi1e
1.8 ns after the clock edge, phi1d 0.65 ns after phi1e, phi2 1.5 ns after
phi1d), and keeps the phase lines' wire loads. The same 30 seeds then gave
a sigma of 2.55 mV (-4.12 to +4.96 mV), met against 3 mV, in 29 CPU s a
sample (866 CPU s for the 30, four at once). Seed 1 gave -0.40 mV in the
first bench and +3.13 mV in the second, so the two are not compared
sample by sample. The cause of the larger sigma was not traced; it is the
figure of the bench that CI now runs, and it meets the row.

4 Spread of the two benches
===========================

The figures of this section come from the working tree on top of commit
aec4f18 while the headroom changes were being built, at tt, with OTA1 as
its extracted netlist (build/extracted/sd2_ota.merged.spice) and the
switches, capacitors and bias as their schematics. The pulse-source
figures are the sample decks of ``signoff sim signoff/sd2.toml ota_offset
--corner tt --samples 6``. Every other figure was run with ngspice on
copies of those decks (not kept), changed only as stated. The DC offset is read from the same decks with the phases held
(S2, S3 and the DAC open, the CMFB switches of phi1 closed), an ideal servo
that drives the summing nodes about vcmi until x1p equals x1n, and the CMFB
node driven at vbr plus the output common mode less vcm, which is the
charge balance of the switched CMFB. It is the OTA1 input offset with no
clocking, and its sign is opposite to the bench's.

4.1 Mismatch draws
------------------

The kit draws the mismatch of every device when its instance is expanded,
in netlist order. The first bench placed the phase generator ahead of the
integrator, so its kit cells took the first draws, and once pulse sources
replaced it every device of OTA1 and the switches had new values under the
same seed. With the generator of 47d9c01 placed ahead of the integrator
again, seed 1 reads -0.40 mV, as in the CI run of that commit. With a
generator placed after the integrator, the DC offsets of the 30 seeds
stay within 0.02 mV of those of the pulse-source bench.

The DC offset of the 30 seeds was read in each netlist order.

.. list-table::
   :header-rows: 1

   * - Netlist order
     - DC sigma, mV
     - Bench sigma in CI, mV
   * - generator of 47d9c01 ahead of the integrator
     - 1.09
     - 1.67 (47d9c01)
   * - present generator ahead of the integrator
     - 1.84 (29 seeds, the operating point of seed 15 failed)
     - not run
   * - pulse sources, the present bench
     - 1.83
     - 2.55

The two CI figures are therefore two different sets of samples. The draws
of the first bench held a small spread (the DC deck of section 3 read
1.63 mV over 100 seeds).

4.2 What the bench reads
------------------------

A 2 mV source in series with the inp pin of OTA1 moved the bench's figure
by 2.66 mV on seeds 1 and 2 (a factor of 1.33), while a 2 mV differential
input at vinp and vinn moved it by 1.99 mV. The factor Ci1/Cs1 thus refers
the drift to the modulator input correctly, but the OTA1 offset reads 1.33
times larger there. The top-plate nodes tp and tn are reset to vcmi on
phi1e and joined to the summing nodes on phi2, so their parasitic
capacitance (S2, S3, the top plates of Cs1 and the wire) takes charge from
the offset along with Cs1. An extra 100 fF on each top plate raised the
factor to 1.70, which puts that parasitic at about 90 fF.

This factor alone turns the DC sigma into 2.43 mV for the present draws,
against 2.55 mV in CI, and into 1.45 mV for the draws of 47d9c01, against
1.67 mV. The rest is the charge of the summing-node and CMFB switches. On
seeds 1 to 6 the bench's figure less 1.33 times the DC offset (sign
turned) has a standard deviation of 0.35 mV with the pulse-source draws
and 0.78 mV with those of the present generator.

4.3 Phase sources, window and step control
------------------------------------------

The six seeds were run in both netlist orders. The generator columns drive
the integrator from the present sd2_clkgen, and the last column drives it
from the pulse sources with the generator kept ahead of the integrator on
its own loads, so both have the same draws. All runs use gear, a 2 ns
maximum step and reltol 1e-3 unless the column says otherwise.

.. list-table::
   :header-rows: 1

   * - Seed
     - DC, pulse order, mV
     - Pulse sources, mV
     - Pulse sources, reltol 1e-4, mV
     - DC, generator order, mV
     - Generator, mV
     - Pulse sources, generator order, mV
   * - 1
     - -1.91
     - 3.13
     - 3.13
     - -1.49
     - 1.70
     - 1.60
   * - 2
     - 1.65
     - -2.27
     - -2.26
     - -0.65
     - 0.96
     - 0.72
   * - 3
     - 0.43
     - -0.79
     - -0.79
     - -2.73
     - 4.18
     - 4.15
   * - 4
     - 0.26
     - 0.02
     - 0.02
     - -0.06
     - -1.34
     - -0.96
   * - 5
     - 2.53
     - -3.50
     - -3.51
     - 0.39
     - 0.28
     - 0.07
   * - 6
     - -1.76
     - 2.83
     - 2.84
     - 2.33
     - -3.22
     - -3.22

The generator and the pulse sources differ by at most 0.39 mV on the same
draws (0.21 mV RMS), so the edges and timing of the phase lines do not
account for the larger sigma. The other changes were run on the
pulse-source bench at seeds 1 and 2, against 3.13 and -2.27 mV.

.. list-table::
   :header-rows: 1

   * - Change
     - Seed 1, mV
     - Seed 2, mV
   * - phase edges of 0.1 ns
     - 3.25
     - -2.29
   * - phase edges of 1 ns
     - 2.93
     - -2.33
   * - DAC selects 1 ns later
     - 3.08
     - -2.29
   * - maximum step 1 ns
     - 3.12
     - -2.27
   * - window from cycle 50 or 70, span 6 to 24 cycles
     - 3.05 to 3.07
     - -2.27 to -2.29
   * - window from cycle 15, span 6 to 24 cycles
     - 3.05 to 3.12
     - -2.41 to -2.48

None of them moves the figure by more than 0.21 mV, the largest being the
window that starts during the supply ramp. The window of the bench (from
cycle 30, 12 cycles) is within 0.09 mV of the later windows.

4.4 Step control
----------------

Against reltol 1e-4, reltol 1e-3 moved the figure by at most 0.01 mV on
the six seeds. A sample took 24 to 31 CPU s at reltol 1e-3 and 45 to
61 CPU s at reltol 1e-4, with two runs at once. The bench with the
generator of 47d9c01 took 87 CPU s here on seed 1, against 126 CPU s a
sample with eight runs at once in CI, so a sample at reltol 1e-4 would come
close to the 1.5-minute budget there. The
bench keeps gear, reltol 1e-3 and the 2 ns maximum step.

The bench on the circuits of commit 16e9191 read a sigma of 2.42 mV over
its 30 samples in that commit's sign-off run (row ota_offset, 3 mV max).
