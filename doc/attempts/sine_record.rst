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
