===================================
OTA1 headroom at 1.08 V: attempts
===================================

The project's rows ota_vds_margin (at least 0 mV at the ends of a +-0.2 V
differential output) and ota_vds_margin_zero (at least 50 mV at zero
output) ask every drain-end TAT of OTA1 (pair, folding sources, cascodes,
sinks, tail) to keep vds - vdsat above those figures; ota_gain_ff_low and
ota_gain_ss_hot ask for 50 dB of differential gain over the same swing at
ff, 70 C, 1.08 V and ss, 70 C, 1.08 V. ota_ac prints gain_db (lowest over
the swing, at the clocked common mode's target and 25 mV either side),
gain0_db, vds_margin_mv and vds_margin0_mv.

1 The stack per side
====================

From vdd to the output a side holds the degeneration resistor (about 50 mV
at 180 uA), the folding source and the PMOS cascode; from the output to vss
the NMOS cascode, the sink and its resistor (about 58 mV). A TAT's vdsat
is that of its MD unit, about 0.155 V at the current densities of this OTA
at ff, 70 C, and the MS unit below it drops about 0.06 V more, so each TAT
needs about 0.2 V, and 0.25 V with the 50 mV margin. Four TATs and 108 mV
of degeneration need 0.9 V at zero swing and 1.1 V with +-0.1 V on each
output, plus the margin at zero swing: at 1.08 V the margins at the ends
of the swing can't all be positive at the hot, low-supply crossings,
whatever the cascode biases do. With the outputs at vdd/2 the shortfall is
split between the two stacks; at vcm (0.6 V) the NMOS stack would keep
60 mV more and the PMOS stack 60 mV less at 1.08 V.

2 Attempts
==========

2.1 Landed bias (narrow cascode diodes and an I R drop)
-------------------------------------------------------

The landed OTA1 took vcn from a narrow NMOS diode over an rppd drop and vcp
from a narrow PMOS diode. The review (R-11) measured XM4PD 16 mV under
saturation at ff_hot and XM3PD at 0.149 V against a vdsat of 0.155 V at
ff, 70 C, 1.08 V, with 50 dB of differential gain held only for |vod| up to
0.134 V there.

2.2 Wide-swing cascode bias with a triode replica
-------------------------------------------------

Copies of sd2_ota with Sooch-type cascode biases (a replica of the device
below in triode under the cascode diode, in six width ratios of the two
units) were swept with the servo fixture of ota_ac. Each moved the margins
of one stack against the other but left the ends of the swing negative at
ff, 70 C, 1.08 V; their figures were not kept apart from that verdict.

2.3 Stacked replicas at the devices' own density (the design)
-------------------------------------------------------------

Both cascode biases come from replicas at their device's current density
stacked on a replica of the device below with its resistor (XMB9 and XMB4
for vcp, XMB10 and XMB6 for vcn), and the output common mode is vdd/2.
The schematic OTA1 in the servo fixture of ota_ac, at the target common
mode and 25 mV either side, gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain over +-0.2 V, dB
     - Gain at zero, dB
     - Margin at zero, mV
     - Margin at the ends, mV
   * - tt
     - 59.0
     - 59.7
     - 52
     - 24
   * - ss_cold
     - 60.8
     - 61.4
     - 41
     - 30
   * - ff_hot
     - 57.6
     - 58.6
     - not kept
     - -15
   * - ss, 70 C, 1.08 V
     - 55.8
     - 58.1
     - not kept
     - -32
   * - ff, 70 C, 1.08 V
     - 48.7
     - 54.4
     - not kept
     - -78

The margin at zero output is short at ss_cold (41 mV, the sink) and the
margin at the ends of the swing is negative at ff_hot and at both hot,
low-supply crossings, where the gain over the swing falls to 48.7 dB at
ff, 70 C, 1.08 V. The figures of the signed-off run are in the README; the
rows that miss stay in signoff/pending with them.

2.4 OTA2 at ss_cold
-------------------

In the sign-off run of commit 16e9191 OTA2's smallest margin at zero
output is 46.5 mV at ss_cold (row ota2_vds_margin_zero, 50 min), on its
tail XMTD; the folding sources have 56.5 mV and XMB5, which feeds the vcn
stack, 58.0 mV (a copy of that run's ota2_ac deck with each device's
margin printed). A copy with every NMOS mirror of OTA2's bias at twice its
unit width (the tail, the ibias diode and the legs at half their current
density, the same currents) raised the tail to 59.9 mV but took XMB5 to
45.5 mV, moved the supply current from 226 to 240 uA, and its gain sweep
read 0 dB at one of the three common modes. It was not kept; the row
stands in signoff/pending.

3 What would close it
=====================

The stack of section 1 is the limit: four TATs of two units each and two
degeneration resistors between the rails. Closing the ends of the swing at
ff, 70 C, 1.08 V needs about 0.15 V more than the supply gives, which means
either lower current density in the cascodes (wider TATs, more capacitance
on the folding nodes and so less phase margin), less degeneration (more
offset and flicker noise from the folding sources and sinks, which rows
ota_offset and ota1_noise hold), or a smaller swing, which the loop's
coefficients already cut to 0.165 V at -1 dBFS.
