==================================================
Extracted input OTA in the whole-modulator run
==================================================

1 Netlists
==========

signoff's own extraction of the drawn sd2_ota writes one device for each
drawn unit. The project's merged netlist (``make extract``) puts the units
back into the schematic's instances and keeps Magic's wiring capacitance.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Kit devices
     - Wiring capacitors
     - Wiring capacitance
   * - schematic
     - 166
     - none
     -
   * - signoff's extraction
     - 777
     - 908
     - 3,718 fF
   * - merged (build/extracted/sd2_ota.merged.spice)
     - 166
     - 787
     - 3,656 fF

The two extractions agree net by net within about 1%, apart from vss (581
against 644 fF) and ibias (52 against 55 fF). ota_dc_gain gave 56.11 dB at
tt on the merged netlist and 56.13 dB on signoff's, in 4.1 against 7.4 s of
wall time. The whole modulator keeps 418 kit MOS instances in
sd2_modulator with the merged netlist.

2 Whole-modulator run
=====================

One mod_dc run at tt, dcin 0, with the merged netlist in place of OTA1's
schematic (``time`` around ``signoff sim signoff/sd2.toml mod_dc --corner tt
--at dcin=0 -j 1``, with two to four other simulations on the eight cores)
took 613 CPU s, with an error of 0 and 0.810 mW. The schematic run of the
same bench took 537 CPU s at dcin 0.5 and 598 CPU s at dcin 0 under similar
load (doc/attempts/mod_dc_cpu.rst), so the wiring capacitors add little
beyond the spread that the machine's load gives. The run stays above the
6-minute bound, as on the schematic.
