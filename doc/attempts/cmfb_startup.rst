==========================================
Clocked output common mode: attempts
==========================================

The rows int1_cm, int1_cm_release, int2_cm and int2_cm_release hold the
clocked output common mode of each integrator within 25 mV of its OTA's own
target (vcmo, vdd/2) at the end of every phase: int1_step prints cm_mv over
the six cycles between its two steps (clocks 31 to 38) and cm_release_mv
over clocks 26 to 28, where mod_dc releases rst_n at 2 us; int2_coef prints
cm_mv over clocks 58 to 64 and cm_release_mv over clocks 26 to 28. The
specification fixes C1 = 10 C2, and the plan keeps C2 near 15 to 20 fF and
lets rst_n clear only the output flop. Each attempt below names the circuit,
the run and the figures, all at tt on the schematic of OTA2 and the
extracted OTA1.

1 OTA2 with C2 of three units
=============================

The first cut of the biased-as-OTA1 OTA2 used three 14.9 fF units for each
C2 (45 fF) with C1 of ten units, so that the common mode settled within
about 15 clocks of the supply ramp. int2_coef (its run then ending at clock
34) read cm_mv 18.7 mV. It was dropped because C1 is then 3.3 C2, not the
10 C2 that the specification fixes, and the larger C2 loads OTA2's outputs
that the settling budget counts.

2 C2 of one unit, CMFB reference matched to the branch
======================================================

C2 is one 14.9 fF unit in both OTAs. In OTA2 the source of the vbr replica
first had 0.9 times the width of the folding replica, so the replica carried
4.0 uA against the 5.0 uA that one ninth of a sink carries; the common-mode
loop then held cmfb 15 mV above vbr and the output common mode 21 mV above
vcmo after 70 clocks (a copy of the int2_coef deck run to clock 74 with the
waveform written out). With the source an exact copy of the folding replica
the steady error fell to 10 mV (cmfb 5.4 mV above vbr), and int2_coef,
its run then ending at clock 34, read 47.9 mV over its last clocks and
145.6 mV over clocks 15 to 21.

The same copy of the deck gave the decay of the start-up error: 147 mV at
clock 14, 87 mV at 20, 46 mV at 28, 28 mV at 35 and 14 mV at 50, a time
constant of about 10.5 clocks after the steady 10 mV is taken off, as
(C1 + C2)/C2 sets it.

OTA1 (extracted, int1_step at tt): cm_mv 54.9 mV over clocks 31 to 38 and
cm_release_mv 73.2 mV over clocks 26 to 28.

3 Where the start-up error comes from
=====================================

A copy of the int1_step deck at tt wrote x1's common mode, vbr, the CMFB
node and vdd at every clock. Up to clock 10 (0.76 us, vdd 0.91 V on its
1 us ramp) the error stays within 37 mV. At clock 11 the bias starts: vbr
rises from 0.33 to 0.47 V and then 0.55 V within two clocks, and the sinks
need their gate (the CMFB node) as high. C1 holds its charge, so the
outputs rise with the CMFB node: the error reaches 291 mV at clock 12. From
there the switched capacitor removes it at one (C1 + C2)/C2 time constant,
about 10.5 clocks: 180 mV at clock 14, 105 mV at 20, 58 mV at 28 and
43 mV at 40.

So the error at the release of rst_n is about 0.29 V times exp(-16/10.5),
near 60 mV, whatever C2's size is while C1 = 10 C2. Under the plan's 2 us
release a 25 mV bound needs either a bias that reaches its final vbr with
the CMFB capacitors already charged to it (a preset of C1 and C2 while the
bias starts, which needs a start signal that the plan does not give the
OTAs, since rst_n clears only the output flop), or a release near 3.3 us,
which adds 10% to every whole-modulator run in CI. Neither is built; the
rows int1_cm, int1_cm_release and int2_cm_release stay in signoff/pending
with these figures.
