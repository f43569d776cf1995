=====================================
Sine record on transistors: attempts
=====================================

``make sine`` (sd2/sine.py) runs the whole modulator at tt with a -3 dBFS
sine on bin 9 of a 4096-clock record after the release of rst_n and the
16-clock warm-up, 300 us of simulated time in one ngspice process. The deck
is the one that signoff writes for mod_dc, with nbits set to 4096. Every
attempt below stopped with "Timestep too small ... trouble with node vdd",
the NaN that a gap-line delay cell of the phase generator leaves in the
solution (doc/failures.rst, 5.9), so the transistor SNDR is not recorded.
The model alone reads 69.0 dB on the same stimulus at tt.

1 Runs
======

Attempts 2 to 6 ran at once on the deck that attempt 1 wrote (commit
66ab5c5, the first drawing of OTA1), each in its own folder with one
ngspice thread, started at the same time beside up to five other
simulations on the eight cores. The table gives the step control, where
the run stopped and its CPU time.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Step control (all reltol 1e-3)
     - Stopped at
     - CPU time
   * - 1
     - gear, 2 fF on every net (mod_dc's setting), 2 ns maximum step
     - 22.75 us
     - 1,258 s
   * - 2
     - trapezoidal, 2 fF on every net, 2 ns maximum step
     - 146.49 us
     - 6,512 s
   * - 3
     - trapezoidal, 3 fF on every net, 2 ns maximum step
     - 125.44 us
     - 5,684 s
   * - 4
     - trapezoidal, 2 fF on every net, 1.9 ns maximum step
     - 89.02 us
     - 4,023 s
   * - 5
     - trapezoidal, 2 fF on every net, charge tolerance 3 fC
     - ended at 4.3 us after 214 CPU s, slower than attempt 2
     - 
   * - 6
     - gear, 3 fF on every net
     - ended at 1.9 us after 93 s, on gear's rate of about 55 CPU s a
       simulated us the record needs 4.6 CPU hours
     - 

The trapezoidal runs took about 44 CPU s a simulated microsecond, so a
whole record needs about 3.7 CPU hours. They ran four to six times further
than gear did but stopped between 89 and 147 us, so no setting tried gives
one stop-free run of 300 us. The DC runs of CI and of make dcsweep (45 runs
of 12.5 us, gear) ran without a stop, and nothing here says why the sine
record meets the stop sooner.

2 What remains
==============

A record of this length needs either a run that can restart from a stored
state or the stop itself removed. ngspice 45 has ``snsave``, which wrote a
snapshot of a small RC deck at a ``stop when`` point, but ``snload`` and
``resume`` on that snapshot printed no result in a short test, and the
kit's OSDI models were not tried with it. A restart from ``.ic`` of every
node, which the kit's quasi-static models allow because their charges
follow their node voltages, needs every node saved at the restart point.
The stop inside the delay cells is traced in doc/attempts/mod_dc_cpu.rst,
section 5, but its cause in the MOS model's evaluation is not found.

3 The stop traced
=================

A reduced deck stops within two CPU minutes: mod_dc's deck with gear, a
truncation tolerance of 20, no added capacitance and 140 bits stops at
3.082 us, and a deck of the phase generator alone, with the comparator and
the integrators' switches as gate loads, at 12.50 us. Both print "node vdd
is nan" before the stop, at the same time point in every repeat. A local
build of the kit's PSP103 source with print-only checks followed the
divergence: at a clock edge the first Newton update from the accepted
solution sends phase-generator nodes to -12 to +3.7 V, the next iterations
reach 31 V, 5.6 kV and about 1e7 V, and there the JUNCAP2 junction currents
of 223 devices turn NaN while the channel current and charges are still
finite. The kit's PSP103 has no Newton step limiting, and an OSDI device
starts each retry from the previous iterate, so every shorter step
evaluates the NaN again. The sparse solver, a lower iteration limit and the
instance parameters that the kit's subcircuit passes change nothing.

``sim/psp103_limit`` rebuilds the kit's PSP103 source with the usual SPICE
limiting (fetlim on Vgs and Vgd, pnjlim on the bulk and junction voltages,
raw voltages at the initial point) with openvaf-r. A time point is
accepted only when no limiter is active, so converged solutions are those
of the kit's model: a bench of the delay cells and an inverter matches the
kit's binary to 1e-10 V on the same time points in transient and to
1.7e-9 V in DC. With it the reduced deck ran 400 bits to the end (31.2 us,
1,425 CPU s) and the deck of attempt 4 went past its stop at 89.02 us
(89.17 us, 3,883 CPU s, at the end of its shortened run). Gear decks cost
1.3 to 1.5 times more CPU. Neither the record of 300 us nor the CI benches
have been run with it yet.
