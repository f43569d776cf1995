==============================================
OTA1 extraction: merged netlist and pre_layout
==============================================

Every bench simulates OTA1 from the merged netlist of ``make extract``
(``sd2/extract.py``). Magic extracts the drawing of ``layout/sd2_ota.tcl``
hierarchically, each drawn unit is merged back into its schematic instance,
and Magic's wiring capacitance is kept between the schematic's nets. Every
MOS line carries pre_layout=0. signoff's own extraction of the same drawing
(``signoff extract`` on a configuration without an ``extracted`` entry) is
flat, with one device for each drawn unit, and it writes pre_layout=0 on
every MOS device as well.

1 Netlists
==========

The table compares the two netlists of the drawing on commit 9d0470f, whose
layout and schematic are those of 82cc1c5.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Devices
     - Wiring capacitors
     - Wiring capacitance
     - pre_layout
   * - merged (build/extracted/sd2_ota.merged.spice)
     - 167 instances
     - 808
     - 6,187 fF
     - 0
   * - signoff's own, flat
     - 791 (787 units and 4 dummies)
     - 908
     - 6,275 fF
     - 0

The signal nets agree within 0.5% (outp 563.2 against 564.1 fF, foldp 706.0
against 706.6 fF, inp 134.2 against 134.5 fF). The largest difference is
on vss (1,290 against 1,377 fF), which holds the dummies and the substrate
ring. Magic gives every kept unit the model's default diffusion areas and
perimeters for one finger (as = ad = 0.34 um times w), so the merged
instances, which leave them out, load their nets in the same way.

2 Loop gain at tt
=================

Each netlist was simulated in the ota_ac bench at tt, 1.2 V and 27 C on
commit 9d0470f with ``signoff sim build/ota_extraction/sd2_NAME.toml ota_ac
--corner tt --at vdd=1.2 --at temp=27 --out build/ota_extraction/ac_NAME
-j 1``, where each configuration is a copy of signoff/sd2.toml whose
``extracted`` entry for sd2_ota names the netlist (section 5). The schematic
row is the same command on signoff/sd2.toml with ``--schematic``. The table
gives the unity-gain frequency and phase margin of the differential loop in
both phase states, the common-mode loop's phase margin (the lower of the
two states) and the CPU time of the whole run.

.. list-table::
   :header-rows: 1

   * - Netlist (case, run NAME)
     - UGF, integration (MHz)
     - PM, integration (deg)
     - UGF, hold (MHz)
     - PM, hold (deg)
     - CM loop PM (deg)
     - CPU time (s)
   * - merged, pre_layout=0 (a, pl0)
     - 114.16
     - 73.49
     - 129.30
     - 67.37
     - 95.41
     - 29
   * - merged, pre_layout=1 (b, pl1)
     - 105.44
     - 71.69
     - 118.51
     - 65.77
     - 97.69
     - 35
   * - signoff's own, flat (c, own)
     - 114.25
     - 73.54
     - 129.21
     - 67.34
     - 95.42
     - 265
   * - schematic (schematic)
     - 186.91
     - 65.50
     - 177.32
     - 67.82
     - 98.28
     - 30

signoff reports every row of run (c) as not measured. The bench's margin
probes name schematic instances (``xotag.xm1pd_1`` and others), which the
flat netlist does not hold, so ngspice stops in the DC part of the deck
after the AC part has printed its measures. The figures of (c) are read
from that run's ngspice log (``spec/ota_ac/*/run.log``). Without ``--at``
the bench also runs the row ota_gain_ff_low at 1.08 V, where the flat
netlist's gain sweep found no operating point after 21 CPU minutes, so the
commands hold the bench at one condition.

The drawn wiring takes 39% off the schematic's unity-gain frequency in the
integration state (114 against 187 MHz) and adds 8 degrees of phase
margin there.

3 Choice of pre_layout
======================

The merged netlist keeps pre_layout=0. With it, the merged netlist is
within 0.1% of signoff's own extraction in both unity-gain frequencies and
within 0.06 degrees in both phase margins. With pre_layout=1 the
unity-gain frequency is 7.7% (integration) and 8.3% (hold) lower than
signoff's, and the phase margins 1.9 and 1.6 degrees lower. Both
extractions then carry the same device models and differ only in how the
units and their wiring are lumped. pre_layout=1 adds the model's own
estimate of the gate overlap and fringe capacitance (the larger lov and dlq
of the kit's sg13g2_moslv_parm.lib) on top of the capacitance that Magic
has extracted. sd2/extract.py is unchanged by this choice.

4 Symmetry of the differential nets
===================================

``make extract`` prints a symmetry table of the merged netlist and writes
it to build/extracted/sd2_ota.symmetry.txt. A coupling to a net that has a
partner is set against the other side's coupling to the partner (outp to
c2bp against outn to c2bn), and a coupling to a shared net against the
other side's coupling to the same net. Couplings over 0.5 fF on either side
are listed, and a coupling or a side's total is starred where the two sides
differ by more than 5% of the larger side or by more than 1 fF. A pair with
any starred line is asymmetric.

Every pair of the drawing on commit 9d0470f is asymmetric. The table gives
each side's total and the coupling with the largest difference, side p
first.

.. list-table::
   :header-rows: 1

   * - Pair
     - Total, side p (fF)
     - Total, side n (fF)
     - Couplings starred
     - Largest difference (fF)
   * - outp / outn
     - 563.2
     - 534.7
     - 19 of 22
     - vbr: 61.0 against 0.1
   * - foldp / foldn
     - 706.0
     - 677.4
     - 19 of 23
     - degn and degp: 29.2 against 79.6
   * - inp / inn
     - 134.2
     - 133.4
     - 3 of 7
     - 1nm and 1pm: 0.86 against 0.09
   * - c2tp / c2tn
     - 137.7
     - 189.4
     - 12 of 13
     - cmfb: 0.2 against 78.7
   * - c2bp / c2bn
     - 184.2
     - 169.6
     - 11 of 12
     - vbr: 62.6 against 1.6
   * - 3pm / 3nm
     - 289.5
     - 275.5
     - 6 of 9
     - foldp and foldn: 114.2 against 108.5
   * - 4pm / 4nm
     - 175.2
     - 175.9
     - 6 of 9
     - outn and outp: 8.5 against 6.8
   * - casp / casn
     - 283.5
     - 287.4
     - 8 of 14
     - vfr: 4.8 against 0.1
   * - 2pm / 2nm
     - 334.9
     - 315.4
     - 7 of 9
     - foldp and foldn: 162.9 against 152.8
   * - 1pm / 1nm
     - 181.1
     - 181.4
     - 4 of 9
     - foldn and foldp: 98.7 against 103.2
   * - 5pm / 5nm
     - 186.8
     - 187.6
     - 4 of 9
     - casp and casn: 92.3 against 96.2
   * - degp / degn
     - 338.7
     - 332.4
     - 11 of 12
     - foldn and foldp: 79.6 against 29.2
   * - sinkp / sinkn
     - 209.2
     - 208.6
     - 4 of 9
     - cmfb: 0.1 against 39.3

The CMFB wiring is one-sided (c2tn and sinkn couple to cmfb, outp and c2bp
to vbr), as the open row ota1_layout_symmetry of signoff/pending states.
The inputs agree within 0.8 fF in total.

5 Rerunning the comparison
==========================

After a redraw, the comparison is rerun from the project's root with the
commands below (about 6 CPU minutes, one simulation at a time).
signoff/sd2.toml holds a single ``extracted`` entry, the one of sd2_ota,
which the ``sed`` line replaces in each copy.

.. code-block:: sh

   make layout extract
   R=build/ota_extraction
   rm -rf $R && mkdir -p $R
   cp build/extracted/sd2_ota.merged.spice $R/merged_pl0.spice
   sed 's/pre_layout=0/pre_layout=1/' $R/merged_pl0.spice > $R/merged_pl1.spice
   grep -v '^extracted' signoff/sd2_ota.toml > $R/sd2_ota_own.toml
   signoff extract $R/sd2_ota_own.toml --to $R/own --out $R/own_log -j 1
   for netlist in pl0:$R/merged_pl0.spice pl1:$R/merged_pl1.spice own:$R/own/sd2_ota.spice; do
       sed "s|^extracted = .*|extracted = \"${netlist#*:}\"|" signoff/sd2.toml > $R/sd2_${netlist%%:*}.toml
   done
   for run in pl0 pl1 own; do
       signoff sim $R/sd2_$run.toml ota_ac --corner tt --at vdd=1.2 --at temp=27 --out $R/ac_$run -j 1 > $R/ac_$run.log
   done
   signoff sim signoff/sd2.toml ota_ac --corner tt --schematic --at vdd=1.2 --at temp=27 \
       --out $R/ac_schematic -j 1 > $R/ac_schematic.log
   for run in pl0 pl1 own schematic; do
       awk -v run=$run '$2 == "=" && $1 ~ /^(fu_int|pm_int_deg|fu_hold|pm_hold_deg|cm_pm_deg)$/ {print run, $1, $3}' \
           $R/ac_$run/spec/ota_ac/*/run.log
   done

Two Magic extractions of the same layout can differ in the last digit of a
wiring capacitor (6.88411 against 6.8841 fF between vdd and degp), so a
rerun of an unchanged drawing may move a figure in its last digit.

6 Redrawn cell
==============

The comparison of sections 1 to 3 was rerun with the commands of section 5
on the drawing of commit cf79f83, the cell written for this OTA with its
halves mirrored (doc/ota.rst, section 6). The merged netlist holds 167
instances and 491 wiring capacitors with 2,279 fF, and signoff's own flat
extraction 567 capacitors with 2,325 fF. The table gives the loop figures
of ota_ac at tt, 1.2 V and 27 C. The schematic row is that of section 2,
whose circuit is unchanged. The rerun was stopped in the flat run, which
again spent its time in the DC part after its AC measures, so the
schematic's command of section 5 was not run again.

.. list-table::
   :header-rows: 1

   * - Netlist (case, run NAME)
     - UGF, integration (MHz)
     - PM, integration (deg)
     - UGF, hold (MHz)
     - PM, hold (deg)
     - CM loop PM (deg)
   * - merged, pre_layout=0 (a, pl0)
     - 189.36
     - 65.46
     - 181.69
     - 67.44
     - 95.95
   * - merged, pre_layout=1 (b, pl1)
     - 168.64
     - 62.99
     - 161.75
     - 64.99
     - 98.28
   * - signoff's own, flat (c, own)
     - 188.87
     - 65.49
     - 181.26
     - 67.47
     - 95.86
   * - schematic (section 2)
     - 186.91
     - 65.50
     - 177.32
     - 67.82
     - 98.28

pre_layout=0 stays: the merged netlist is within 0.3% of signoff's own
extraction in both unity-gain frequencies and within 0.03 degrees in both
phase margins, where pre_layout=1 is 11% low. The redrawn cell's wiring
leaves the loop where the schematic has it (189 against 187 MHz), against
the 39% that the first cut's 6,187 fF took off.
